# Writes a release table: clear released once a window, the divider's hold
# falling a fixed delay after a fall of clock_p, sync_2 40 ps before it,
# sync_clock the inverse of clock_p, and the integration pulses
# and bank from the next rise of clock_p, for the tests of scripts/release.tcl

namespace eval release_table {
    variable period [expr {1.0 / 867.84e6}]
    variable gates {g_a0 g_a1 g_a2 g_a3 g_b0 g_b1 g_b2 g_b3}
}

# Piecewise-linear level of a list of high intervals {on off}, with edges of
# rise_s centred on each instant
proc release_table::level {time intervals rise_s vdd} {
    set half [expr {0.5 * $rise_s}]
    foreach interval $intervals {
        lassign $interval on off
        if {$time <= $on - $half || $time >= $off + $half} continue
        if {$time < $on + $half} {
            return [expr {$vdd * ($time - $on + $half) / $rise_s}]
        }
        if {$time > $off - $half} {
            return [expr {$vdd * ($off + $half - $time) / $rise_s}]
        }
        return $vdd
    }
    return 0.0
}

# options: -releases, -first (s, the first fall of clear), -phase_step (s
# added to each window of nine periods), both also written as the columns
# release_first and release_step, -hold_delay (s from a fall of
# clock_p to the hold's fall), -stuck, -narrow, -shifted and -no_bank (lists
# of 0-based windows with that fault), -late (windows whose hold falls just
# after the rise of clock_p), -extra_fall (one more fall of clear at the end)
proc release_table::write {path args} {
    variable period
    variable gates
    array set option {-releases 4 -first 5e-9 -phase_step 18e-12 -hold_delay 300e-12
        -stuck {} -narrow {} -shifted {} -no_bank {} -late {} -extra_fall 0
        -step 20e-12 -rise 80e-12 -vdd 1.8 -gap 20e-12}
    array set option $args
    set tap [expr {0.5 * $period}]
    set cycle [expr {9.0 * $period + $option(-phase_step)}]
    set stop [expr {$option(-first) + ($option(-releases) - 1) * $cycle + 7.0 * $period + 1e-9}]

    set falls {}
    set releases {}
    set bank_high {}
    foreach gate $gates {
        set pulses($gate) {}
    }
    for {set window 0} {$window < $option(-releases)} {incr window} {
        set fall [expr {$option(-first) + $window * $cycle}]
        set rise [expr {$fall + 7.0 * $period}]
        lappend falls $fall

        # the hold falls after the second fall of clock_p past clear's fall
        set low [expr {(floor(($fall - 0.5 * $period) / $period) + 2.5) * $period}]
        set release [expr {$low + $option(-hold_delay)}]
        if {$window in $option(-late)} {
            set release [expr {$low + $tap + 30e-12}]
        }
        lappend releases $release
        set start [expr {$low + $tap}]
        if {$start < $release} {
            set start [expr {$start + $period}]
        }

        set taps [expr {int(($rise - $start) / $tap)}]
        if {$window in $option(-stuck)} {
            set taps 1
        }
        set offset [expr {$window in $option(-shifted) ? 1 : 0}]
        for {set n 0} {$n < $taps} {incr n} {
            set index [expr {$n + $offset}]
            set bank [expr {($index % 16) < 8 ? "a" : "b"}]
            set gate g_${bank}[expr {$index % 4}]
            set on [expr {$start + $n * $tap + 0.5 * $option(-gap)}]
            set off [expr {$start + ($n + 1) * $tap - 0.5 * $option(-gap)}]
            if {$n == 0 && $window in $option(-narrow)} {
                set off [expr {$on + 200e-12}]
            }
            lappend pulses($gate) [list $on $off]
        }
        if {$taps > 4 && $window ni $option(-no_bank)} {
            lappend bank_high [list [expr {$start + 4.0 * $tap}] [expr {$start + 12.0 * $tap}]]
        }
    }

    # clear and the hold are high between windows
    set clear_high [list [list -1.0 [lindex $falls 0]]]
    set hold_high [list [list -1.0 [lindex $releases 0]]]
    foreach fall $falls next_fall [lrange $falls 1 end] next_release [lrange $releases 1 end] {
        set rise [expr {$fall + 7.0 * $period}]
        if {$next_fall eq ""} {
            set next_fall [expr {$option(-extra_fall) ? $stop - 0.3e-9 : $stop + 1.0}]
            set next_release [expr {$stop + 1.0}]
        }
        lappend clear_high [list $rise $next_fall]
        lappend hold_high [list [expr {$rise + 200e-12}] $next_release]
    }

    # sync_2 falls 40 ps before the hold, and sync_clock is high while clock_p is low
    set sync_high [lmap interval $hold_high {
        list [lindex $interval 0] [expr {[lindex $interval 1] - 40e-12}]
    }]
    set clock_high {}
    set sync_clock_high {}
    for {set n 0} {$n * $period < $stop + $period} {incr n} {
        lappend clock_high [list [expr {$n * $period}] [expr {($n + 0.5) * $period}]]
        lappend sync_clock_high [list [expr {($n + 0.5) * $period}] [expr {($n + 1) * $period}]]
    }

    set channel [open $path w]
    puts $channel "time v(vdd) v(clear) [join [lmap gate $gates {string cat v( $gate )}] { }] v(bank) v(xclock.release) v(xclock.clock_p) v(xclock.sync_2) v(xclock.sync_clock) release_first release_step"
    set steps [expr {int($stop / $option(-step))}]
    for {set i 0} {$i <= $steps} {incr i} {
        set time [expr {$i * $option(-step)}]
        set row [list $time $option(-vdd) [level $time $clear_high $option(-rise) $option(-vdd)]]
        foreach gate $gates {
            lappend row [level $time $pulses($gate) $option(-rise) $option(-vdd)]
        }
        lappend row [level $time $bank_high $option(-rise) $option(-vdd)] \
            [level $time $hold_high $option(-rise) $option(-vdd)] \
            [level $time $clock_high $option(-rise) $option(-vdd)] \
            [level $time $sync_high $option(-rise) $option(-vdd)] \
            [level $time $sync_clock_high $option(-rise) $option(-vdd)] \
            $option(-first) $option(-phase_step)
        puts $channel [join [lmap value $row {format %.12g $value}] " "]
    }
    close $channel
}
