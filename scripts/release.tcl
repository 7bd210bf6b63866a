#!/usr/bin/env tclsh
# Figures of the release bench: how the clock generator starts after each release of clear

source [file join [file dirname [info script]] phases.tcl]

namespace eval release {
    variable tap [expr {1.0 / (4.0 * 433.92e6)}]

    # A start is the first five integration pulses of bank A in phase order,
    # 0 to 3 and 0 again, each at least three quarters of a tap wide at half
    # swing, and a bank edge before clear is asserted again.
    variable first_pulses {v(g_a0) v(g_a1) v(g_a2) v(g_a3) v(g_a0)}
    variable width_min_taps 0.75
    variable releases 64
    variable fine_releases 16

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

# One table's release windows, each from a fall of clear to its next rise:
# the failed starts, and for each window the delay from clear to the
# divider's release, its lag after the fall of clock_p before it and its
# lead on the rise that ends that low phase, the edge on which the A pair
# leaves clear. A release after that rise has a negative lead.
proc release::windows {table count} {
    variable report
    set times [waveform::column $table time]
    set threshold [expr {0.5 * [lindex [waveform::column $table v(vdd)] 0]}]
    set all [phases::intervals $table $threshold [lindex $times 0]]
    set clear [waveform::column $table v(clear)]
    set bank [waveform::column $table v(bank)]
    set hold [waveform::column $table v(xclock.release)]
    set clock [waveform::column $table v(xclock.clock_p)]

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

    set failed 0
    set delays {}
    set leads {}
    set lags {}
    foreach fall $falls {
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
        if {$reason ne ""} {
            incr failed
            puts $report [format "release at %.4f ns: %s" [expr {1e9 * $fall}] $reason]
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
        set low ""
        foreach instant [lreverse $clock_falls] {
            if {$instant < $release} {
                set low $instant
                break
            }
        }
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
    return [dict create failed $failed delays $delays leads $leads lags $lags]
}

# Figures over the 64 releases across one period and the 16 fine ones
# around the synchroniser's decision point. The fine ones must straddle it:
# between two of them the divider's release moves more than half a clock
# period, one tap, later.
proc release::analyse {coarse fine} {
    variable releases
    variable fine_releases
    variable tap
    set across [windows $coarse $releases]
    set around [windows $fine $fine_releases]
    set straddled 0
    foreach earlier [lrange [dict get $around delays] 0 end-1] later [lrange [dict get $around delays] 1 end] {
        if {$later - $earlier > $tap} {
            set straddled 1
        }
    }
    if {!$straddled} {
        error "the fine releases do not straddle the synchroniser's decision point"
    }
    set leads [concat [dict get $across leads] [dict get $around leads]]
    set lags [concat [dict get $across lags] [dict get $around lags]]
    return [dict create \
        releases_read [expr {$releases + $fine_releases}] \
        failed_starts [expr {[dict get $across failed] + [dict get $around failed]}] \
        release_lead_min_ps [expr {1e12 * [tcl::mathfunc::min {*}$leads]}] \
        release_lag_min_ps [expr {1e12 * [tcl::mathfunc::min {*}$lags]}]]
}

# release.tcl ?COARSE FINE?; without them, release.dat and release_fine.dat in SIGNOFF_DIR
proc release::main {arguments} {
    if {[llength $arguments] == 2} {
        lassign $arguments coarse fine
    } elseif {[llength $arguments] == 0 && [info exists ::env(SIGNOFF_DIR)]} {
        set coarse [file join $::env(SIGNOFF_DIR) release.dat]
        set fine [file join $::env(SIGNOFF_DIR) release_fine.dat]
    } else {
        error "usage: release.tcl COARSE FINE (or SIGNOFF_DIR set)"
    }
    dict for {name value} [analyse [waveform::read_table $coarse] [waveform::read_table $fine]] {
        puts [format "%s = %.4g" $name $value]
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {release::main $argv} message]} {
        puts stderr "release: $message"
        exit 1
    }
}
