#!/usr/bin/env tclsh
# Figures of the phases bench: gaps and overlaps of the integration phases

source [file join [file dirname [info script]] waveform.tcl]

namespace eval phases {
    variable gates {v(g_a0) v(g_a1) v(g_a2) v(g_a3) v(g_b0) v(g_b1) v(g_b2) v(g_b3)}

    # Reads start two bank cycles after clear falls at 15 ns, once the
    # dividers run in their steady pattern.
    variable start_s 35e-9
}

# Conducting intervals {on off gate} of every gate above threshold, inside
# [start, end of table]; an interval cut by either end is dropped
proc phases::intervals {table threshold start} {
    variable gates
    set times [waveform::column $table time]
    set result {}
    foreach gate $gates {
        set values [waveform::column $table $gate]
        set rises [waveform::crossings $times $values $threshold rise]
        set falls [waveform::crossings $times $values $threshold fall]
        foreach on $rises {
            if {$on < $start} continue
            foreach off $falls {
                if {$off > $on} {
                    lappend result [list $on $off $gate]
                    break
                }
            }
        }
    }
    return [lsort -real -index 0 $result]
}

# Gaps and widths of the conducting intervals above one threshold
proc phases::gaps {table threshold} {
    variable start_s
    set found [intervals $table $threshold $start_s]
    if {[llength $found] < 16} {
        error "phases: only [llength $found] integration phases above [format %.3f $threshold] V after [format %.3g $start_s] s, two bank cycles need 16"
    }

    # each phase hands iout to the next one in time
    set gaps {}
    set widths {}
    foreach current [lrange $found 0 end-1] next [lrange $found 1 end] {
        lassign $current on off gate
        lassign $next next_on next_off next_gate
        if {$gate eq $next_gate} {
            error "phases: $gate conducts twice in a row at [format %.4g $on] s"
        }
        lappend gaps [expr {$next_on - $off}]
        lappend widths [expr {$off - $on}]
    }
    set gap_min [tcl::mathfunc::min {*}$gaps]
    return [dict create \
        threshold_v $threshold \
        gap_min_ps [expr {1e12 * $gap_min}] \
        gap_max_ps [expr {1e12 * [tcl::mathfunc::max {*}$gaps]}] \
        overlap_max_ps [expr {1e12 * max(0.0, -$gap_min)}] \
        width_min_ps [expr {1e12 * [tcl::mathfunc::min {*}$widths]}] \
        width_max_ps [expr {1e12 * [tcl::mathfunc::max {*}$widths]}] \
        phases_read [llength $found]]
}

# Figures at vcm plus the switch's threshold, and the least gap with the
# switch's source at iout's lowest and highest points under the -28 dBm
# beat. A lower source lowers the threshold and narrows the gap, so the
# lowest point is where an overlap would come first.
proc phases::analyse {table} {
    set figures [gaps $table [lindex [waveform::column $table threshold] 0]]
    foreach point {low high} {
        set swing [gaps $table [lindex [waveform::column $table threshold_$point] 0]]
        dict set figures threshold_${point}_v [dict get $swing threshold_v]
        dict set figures gap_${point}_ps [dict get $swing gap_min_ps]
    }
    dict set figures gap_swing_min_ps [expr {min([dict get $figures gap_low_ps], [dict get $figures gap_high_ps])}]
    return $figures
}

# phases.tcl ?TABLE?; without TABLE, phases.dat in SIGNOFF_DIR
proc phases::main {arguments} {
    if {[llength $arguments] == 1} {
        set path [lindex $arguments 0]
    } elseif {[llength $arguments] == 0 && [info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) phases.dat]
    } else {
        error "usage: phases.tcl TABLE (or SIGNOFF_DIR set)"
    }
    dict for {name value} [analyse [waveform::read_table $path]] {
        puts [format "%s = %.4f" $name $value]
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {phases::main $argv} message]} {
        puts stderr "phases: $message"
        exit 1
    }
}
