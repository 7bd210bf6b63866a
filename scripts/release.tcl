#!/usr/bin/env tclsh
# Figures of the release bench: how the clock generator starts after each release of clear

source [file join [file dirname [info script]] phases.tcl]

namespace eval release {
    variable period [expr {1.0 / 867.84e6}]
    variable tap [expr {1.0 / (4.0 * 433.92e6)}]

    # A start is the first five integration pulses of bank A in phase order,
    # 0 to 3 and 0 again, each at least three quarters of a tap wide at half
    # swing, and a bank edge before clear is asserted again.
    variable first_pulses {v(g_a0) v(g_a1) v(g_a2) v(g_a3) v(g_a0)}
    variable width_min_taps 0.75

    # 64 releases in one run across one period, then 58 runs of a single
    # release each, which close in on the synchroniser's decision point to
    # 0.03 fs or finer
    variable releases 64
    variable single_releases 58
    variable resolution_ps 3e-5

    # where each failed start is reported
    variable report stderr
}

# Pulses {on off gate} that start and end between two instants, from a
# time-ordered list of every pulse
proc release::pulses {all from to} {
    set result {}
    foreach pulse $all {
        lassign $pulse on off
        if {$on >= $from && $off <= $to} {
            lappend result $pulse
        }
    }
    return $result
}

# Why the clock generator did not start in one release window, or "" when it did
proc release::fault {pulses bank_edges} {
    variable first_pulses
    variable width_min_taps
    variable tap
    set found [lmap pulse [lrange $pulses 0 [expr {[llength $first_pulses] - 1}]] {lindex $pulse 2}]
    if {$found ne $first_pulses} {
        return "first pulses [list $found], expected [list $first_pulses]"
    }
    foreach pulse [lrange $pulses 0 [expr {[llength $first_pulses] - 1}]] {
        lassign $pulse on off gate
        if {$off - $on < $width_min_taps * $tap} {
            return [format "%s is %.0f ps wide" $gate [expr {1e12 * ($off - $on)}]]
        }
    }
    if {$bank_edges == 0} {
        return "no bank edge"
    }
    return ""
}

# The last of a time-ordered list of instants before limit, or "" for none
proc release::last_before {instants limit} {
    foreach instant [lreverse $instants] {
        if {$instant < $limit} {
            return $instant
        }
    }
    return ""
}

# One table's release windows, each from a fall of clear to its next rise.
# The table's columns release_first and release_step give the source
# instant of its first release and the step added to each window, so that
# the k-th release (from 0) has the phase release_first + k release_step,
# modulo the clock period. For each window: whether it failed to start,
# its phase, the delay from clear to the divider's release, its lag after
# the fall of clock_p before it and its lead on the rise that ends that low
# phase, the edge on which the A pair leaves clear. A release after that
# rise has a negative lead. Also how late the second synchroniser flop
# falls after the rise of sync_clock that clocks it.
proc release::windows {table count} {
    variable report
    variable period
    set times [waveform::column $table time]
    set first [lindex [waveform::column $table release_first] 0]
    set step [lindex [waveform::column $table release_step] 0]
    set threshold [expr {0.5 * [lindex [waveform::column $table v(vdd)] 0]}]
    set all [phases::intervals $table $threshold [lindex $times 0]]
    set clear [waveform::column $table v(clear)]
    set bank [waveform::column $table v(bank)]
    set hold [waveform::column $table v(xclock.release)]
    set clock [waveform::column $table v(xclock.clock_p)]
    set sync [waveform::column $table v(xclock.sync_2)]
    set sync_clock [waveform::column $table v(xclock.sync_clock)]

    set falls [waveform::crossings $times $clear $threshold fall]
    set rises [waveform::crossings $times $clear $threshold rise]
    if {[llength $falls] != $count} {
        error "clear falls [llength $falls] times, the bench releases it $count times"
    }
    set bank_edges [concat [waveform::crossings $times $bank $threshold rise] \
        [waveform::crossings $times $bank $threshold fall]]
    set hold_falls [waveform::crossings $times $hold $threshold fall]
    set clock_rises [waveform::crossings $times $clock $threshold rise]
    set clock_falls [waveform::crossings $times $clock $threshold fall]
    set sync_falls [waveform::crossings $times $sync $threshold fall]
    set sync_clock_rises [waveform::crossings $times $sync_clock $threshold rise]

    set faults {}
    set phases {}
    set delays {}
    set leads {}
    set lags {}
    set sync_lates {}
    set index 0
    foreach fall $falls {
        set phase [expr {fmod($first + $index * $step, $period)}]
        lappend phases $phase
        incr index
        set end [lindex $times end]
        foreach rise $rises {
            if {$rise > $fall} {
                set end $rise
                break
            }
        }
        set edges 0
        foreach edge $bank_edges {
            if {$edge > $fall && $edge < $end} {
                incr edges
            }
        }
        set reason [fault [pulses $all $fall $end] $edges]
        lappend faults [expr {$reason ne ""}]
        if {$reason ne ""} {
            puts $report [format "release at %.4f ns, %.4f ps into the period: %s" \
                [expr {1e9 * $fall}] [expr {1e12 * $phase}] $reason]
        }

        set release ""
        foreach instant $hold_falls {
            if {$instant > $fall && $instant < $end} {
                set release $instant
                break
            }
        }
        if {$release eq ""} {
            error [format "the divider's hold does not fall after clear falls at %.4f ns" [expr {1e9 * $fall}]]
        }
        lappend delays [expr {$release - $fall}]
        set sync_fall ""
        foreach instant $sync_falls {
            if {$instant > $fall && $instant <= $release} {
                set sync_fall $instant
                break
            }
        }
        if {$sync_fall eq ""} {
            error [format "sync_2 does not fall between clear's fall at %.4f ns and the hold's" [expr {1e9 * $fall}]]
        }
        set edge [last_before $sync_clock_rises $sync_fall]
        if {$edge eq ""} {
            error [format "no rise of sync_clock before sync_2 falls at %.4f ns" [expr {1e9 * $sync_fall}]]
        }
        lappend sync_lates [expr {$sync_fall - $edge}]
        set low [last_before $clock_falls $release]
        if {$low eq ""} {
            error [format "no fall of clock_p before the release at %.4f ns" [expr {1e9 * $release}]]
        }
        lappend lags [expr {$release - $low}]
        foreach instant $clock_rises {
            if {$instant > $low} {
                lappend leads [expr {$instant - $release}]
                break
            }
        }
    }
    return [dict create faults $faults phases $phases delays $delays leads $leads lags $lags \
        sync_lates $sync_lates]
}


# Circular span of a list of phases within one period: the period less the
# largest gap between neighbours, 0 for one phase or none
proc release::span {phases} {
    variable period
    if {[llength $phases] < 2} {
        return 0.0
    }
    set sorted [lsort -real $phases]
    set gap [expr {[lindex $sorted 0] + $period - [lindex $sorted end]}]
    foreach earlier [lrange $sorted 0 end-1] later [lrange $sorted 1 end] {
        if {$later - $earlier > $gap} {
            set gap [expr {$later - $earlier}]
        }
    }
    return [expr {$period - $gap}]
}

# The closest two releases, neighbours in phase order around the period,
# between which the delay from clear to the divider's hold grows by more
# than a tenth of a tap: how finely the bench has found the synchroniser's
# decision point. Away from it a later release has a shorter delay; at it
# the delay grows by a period, and over the few femtoseconds before it an
# undecided flop makes it grow in steps, none of which need be a tap. An
# error when no two do.
proc release::decision_step {phases delays} {
    variable period
    variable tap
    set pairs [lsort -real -index 0 [lmap phase $phases delay $delays {list $phase $delay}]]
    lappend pairs [list [expr {[lindex $pairs 0 0] + $period}] [lindex $pairs 0 1]]
    set closest ""
    foreach earlier [lrange $pairs 0 end-1] later [lrange $pairs 1 end] {
        if {[lindex $later 1] - [lindex $earlier 1] > 0.1 * $tap} {
            set step [expr {[lindex $later 0] - [lindex $earlier 0]}]
            if {$closest eq "" || $step < $closest} {
                set closest $step
            }
        }
    }
    if {$closest eq ""} {
        error "no release's hold falls a tenth of a tap later than its neighbour's"
    }
    return $closest
}

# Figures over the releases across one period and the single releases
# around the synchroniser's decision point, which must find it to
# resolution_ps: the failed starts, the span of their phases, the hold's
# least lead and lag, and the latest fall of sync_2 after its edge
proc release::analyse {coarse singles} {
    variable releases
    variable single_releases
    variable resolution_ps
    if {[llength $singles] != $single_releases} {
        error "[llength $singles] single releases, the bench makes $single_releases"
    }
    set results [list [windows $coarse $releases]]
    foreach single $singles {
        lappend results [windows $single 1]
    }
    foreach key {faults phases delays leads lags sync_lates} {
        set all($key) [concat {*}[lmap result $results {dict get $result $key}]]
    }
    set step_ps [expr {1e12 * [decision_step $all(phases) $all(delays)]}]
    if {$step_ps > $resolution_ps} {
        error [format "the releases find the synchroniser's decision point to %.4g ps, not %.4g ps" \
            $step_ps $resolution_ps]
    }
    set failed_phases {}
    foreach fault $all(faults) phase $all(phases) {
        if {$fault} {
            lappend failed_phases $phase
        }
    }
    return [dict create \
        releases_read [llength $all(faults)] \
        failed_starts [llength $failed_phases] \
        failed_span_ps [expr {1e12 * [span $failed_phases]}] \
        decision_step_ps $step_ps \
        release_lead_min_ps [expr {1e12 * [tcl::mathfunc::min {*}$all(leads)]}] \
        release_lag_min_ps [expr {1e12 * [tcl::mathfunc::min {*}$all(lags)]}] \
        sync_late_max_ps [expr {1e12 * [tcl::mathfunc::max {*}$all(sync_lates)]}]]
}

# release.tcl ?COARSE SINGLE...?; without them, release.dat and
# release_single_1.dat to release_single_58.dat in SIGNOFF_DIR
proc release::main {arguments} {
    variable single_releases
    if {[llength $arguments] >= 2} {
        set coarse [lindex $arguments 0]
        set singles [lrange $arguments 1 end]
    } elseif {[llength $arguments] == 0 && [info exists ::env(SIGNOFF_DIR)]} {
        set coarse [file join $::env(SIGNOFF_DIR) release.dat]
        set singles {}
        for {set run 1} {$run <= $single_releases} {incr run} {
            lappend singles [file join $::env(SIGNOFF_DIR) release_single_$run.dat]
        }
    } else {
        error "usage: release.tcl COARSE SINGLE... (or SIGNOFF_DIR set)"
    }
    set tables [lmap single $singles {waveform::read_table $single}]
    dict for {name value} [analyse [waveform::read_table $coarse] $tables] {
        puts [format "%s = %.4g" $name $value]
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {release::main $argv} message]} {
        puts stderr "release: $message"
        exit 1
    }
}
