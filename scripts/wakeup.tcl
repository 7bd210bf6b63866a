#!/usr/bin/env tclsh
# Figures of the wake-up bench, from the table that its deck writes

source [file join [file dirname [info script]] iq.tcl]

namespace eval wakeup {
    # Every average spans whole bank cycles (9.219 ns), which hold whole
    # periods of every clock but clk16, so the clocks' ripple drops out.
    variable cycle_s [expr {16.0 / (4.0 * 433.92e6)}]

    # Final values are the means over the run's last six cycles, and the six
    # before them show whether they are still moving.
    variable final_window_s [expr {6.0 * $cycle_s}]

    variable band 0.01
}

# Time-weighted mean over [from, to], by the trapezoid rule on the table's points
proc wakeup::mean {times values from to} {
    if {$to <= $from || [lindex $times 0] > $from || [lindex $times end] < $to} {
        error "wakeup: no data over [format %.4g $from] to [format %.4g $to] s"
    }
    set area 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$t1 <= $from || $t1 == $t0} continue
        if {$t0 >= $to} break
        set start [expr {max($t0, $from)}]
        set end [expr {min($t1, $to)}]
        set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
        set start_value [expr {$v0 + $slope * ($start - $t0)}]
        set end_value [expr {$v0 + $slope * ($end - $t0)}]
        set area [expr {$area + 0.5 * ($end - $start) * ($start_value + $end_value)}]
    }
    return [expr {$area / ($to - $from)}]
}

# Running mean over the span that ends at each point, from a running trapezoid
# integral; points less than one span into the table keep their own value
proc wakeup::running_mean {times values span} {
    set integral [list 0.0]
    set total 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set total [expr {$total + 0.5 * ($t1 - $t0) * ($v0 + $v1)}]
        lappend integral $total
    }
    set result {}
    set back 0
    foreach time $times value $values now $integral {
        set from [expr {$time - $span}]
        if {$from < [lindex $times 0]} {
            lappend result $value
            continue
        }
        while {[lindex $times [expr {$back + 1}]] <= $from} {
            incr back
        }
        set t0 [lindex $times $back]
        set t1 [lindex $times [expr {$back + 1}]]
        set v0 [lindex $values $back]
        set v1 [lindex $values [expr {$back + 1}]]
        set value_from [expr {$v0 + ($v1 - $v0) * ($from - $t0) / ($t1 - $t0)}]
        set before [expr {[lindex $integral $back] + 0.5 * ($from - $t0) * ($v0 + $value_from)}]
        lappend result [expr {($now - $before) / $span}]
    }
    return $result
}

# Last instant at which values lie outside band of final, or start when none does
proc wakeup::last_outside {times values final band start} {
    if {$final == 0} {
        error "wakeup: a final value of zero has no relative band"
    }
    set last $start
    foreach time $times value $values {
        if {abs($value / $final - 1.0) > $band} {
            set last $time
        }
    }
    return $last
}

# Held common mode at every read instant from start to stop: the mean of the
# four outputs of the bank being read, 0.35 ns after its bank edge. Returns a
# list of {time level}.
proc wakeup::held_common_mode {table instants start stop} {
    set times [waveform::column $table time]
    foreach bank {a b} {
        foreach name {i q} {
            foreach side {p n} {
                set column "v(out_${name}${bank}_${side})"
                lappend outputs($bank) [waveform::column $table $column]
            }
        }
    }
    set levels {}
    foreach instant $instants {
        lassign $instant time bank
        if {$time < $start || $time > $stop} continue
        set sum 0.0
        foreach values $outputs($bank) {
            set sum [expr {$sum + [waveform::value_at $times $values $time]}]
        }
        lappend levels [list $time [expr {$sum / 4.0}]]
    }
    if {[llength $levels] == 0} {
        error "wakeup: no read instant between [format %.4g $start] and [format %.4g $stop] s"
    }
    return $levels
}

proc wakeup::mean_level {levels} {
    set sum 0.0
    foreach level $levels {
        set sum [expr {$sum + [lindex $level 1]}]
    }
    return [expr {$sum / [llength $levels]}]
}

# First crossing of a digital column through half its swing
proc wakeup::edge {times values direction what} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    set crossings [waveform::crossings $times $values [expr {0.5 * ($low + $high)}] $direction]
    if {$high - $low < 0.5 || [llength $crossings] == 0} {
        error "wakeup: $what never goes [expr {$direction eq "rise" ? "high" : "low"}]"
    }
    return [lindex $crossings 0]
}

proc wakeup::analyse {table} {
    variable final_window_s
    variable cycle_s
    variable band
    set times [waveform::column $table time]
    set stop [lindex $times end]
    set tpd [edge $times [waveform::column $table v(pd)] fall "pd"]
    set tready [edge $times [waveform::column $table v(ready)] rise "ready"]

    set last_from [expr {$stop - $final_window_s}]
    set before_from [expr {$stop - 2.0 * $final_window_s}]
    if {$before_from <= $tready} {
        error "wakeup: the run ends [format %.0f [expr {1e9 * ($stop - $tready)}]] ns after ready, too soon for two final windows"
    }

    # Settling of bias, LNTA and vcm to 1% of their final values. Each is
    # averaged over the two bank cycles before every instant first, because
    # the clocks put a ripple of up to 20% on the bias device's current.
    set figures [dict create]
    set wakeup [expr {$tready - $tpd}]
    set shift 0.0
    foreach {column name} {ibias bias ilnta lnta vcm vcm} {
        set values [waveform::column $table $column]
        set final [mean $times $values $last_from $stop]
        set before [mean $times $values $before_from $last_from]
        set smooth [running_mean $times $values [expr {2.0 * $cycle_s}]]
        set settled [expr {[last_outside $times $smooth $final $band $tpd] - $tpd}]
        dict set figures ${name}_us [expr {1e6 * $settled}]
        set wakeup [expr {max($wakeup, $settled)}]
        set shift [expr {max($shift, abs($final / $before - 1.0))}]
    }
    dict set figures ready_us [expr {1e6 * ($tready - $tpd)}]
    dict set figures wakeup_us [expr {1e6 * $wakeup}]
    dict set figures final_shift_pct [expr {100.0 * $shift}]

    # the sampler's DC current from ready on, and whether it has come to rest
    set current [waveform::column $table isampler]
    dict set figures sampler_dc_ua [expr {1e6 * [mean $times $current $tready $stop]}]
    set current_final [mean $times $current $last_from $stop]
    dict set figures sampler_dc_final_ua [expr {1e6 * $current_final}]
    dict set figures sampler_dc_shift_ua [expr {1e6 * ($current_final - [mean $times $current $before_from $last_from])}]

    # Held common mode at ready against its final value, read as the ADC
    # reads it: a bank's outputs are followers near their cut-off outside its
    # hold, so only the bank being read counts.
    set instants [iq::read_instants $times [waveform::column $table v(bank)]]
    set held_final [mean_level [held_common_mode $table $instants $last_from $stop]]
    set held_before [mean_level [held_common_mode $table $instants $before_from $last_from]]
    set held_ready [mean_level [held_common_mode $table $instants $tready [expr {$tready + 2.0 * $cycle_s}]]]
    dict set figures held_cm_final_v $held_final
    dict set figures held_cm_ready_mv [expr {1e3 * ($held_ready - $held_final)}]
    dict set figures held_cm_shift_mv [expr {1e3 * ($held_final - $held_before)}]
    return $figures
}

# wakeup.tcl ?TABLE?; without TABLE, wakeup.dat in SIGNOFF_DIR
proc wakeup::main {arguments} {
    if {[llength $arguments] == 1} {
        set path [lindex $arguments 0]
    } elseif {[llength $arguments] == 0 && [info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) wakeup.dat]
    } else {
        error "usage: wakeup.tcl TABLE (or SIGNOFF_DIR set)"
    }
    dict for {name value} [analyse [waveform::read_table $path]] {
        puts [format "%s = %.5g" $name $value]
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {wakeup::main $argv} message]} {
        puts stderr "wakeup: $message"
        exit 1
    }
}
