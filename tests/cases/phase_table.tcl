# Writes a phases table: eight gates, each high over its own taps with linear
# edges, for the tests of scripts/phases.tcl

namespace eval phase_table {
    variable tap [expr {1.0 / (4.0 * 433.92e6)}]
}

# Level of a gate at time: high from on to off with edges of rise_s, centred
# on those instants, between 0 and vdd
proc phase_table::level {time on off rise_s vdd} {
    set half [expr {0.5 * $rise_s}]
    if {$time <= $on - $half || $time >= $off + $half} {
        return 0.0
    }
    if {$time < $on + $half} {
        return [expr {$vdd * ($time - $on + $half) / $rise_s}]
    }
    if {$time > $off - $half} {
        return [expr {$vdd * ($off + $half - $time) / $rise_s}]
    }
    return $vdd
}

# options: -gap (s between a phase's end and the next one's start, at half
# swing), -late {gate seconds} delays one gate's pulses, -stop, -threshold,
# and -low and -high, the thresholds with the switch's source at iout's
# lowest and highest points (-threshold unless given)
proc phase_table::write {path args} {
    variable tap
    array set option {-gap 20e-12 -late {} -stop 70e-9 -threshold 0.9 -step 5e-12 -rise 80e-12 -vdd 1.8}
    array set option $args
    foreach point {-low -high} {
        if {![info exists option($point)]} {
            set option($point) $option(-threshold)
        }
    }
    set gates {g_a0 g_a1 g_a2 g_a3 g_b0 g_b1 g_b2 g_b3}

    # pulses of each gate: tap n of 16 belongs to bank a for n < 8
    set first [expr {15e-9 + 2.0 * $tap}]
    set count [expr {int(($option(-stop) - $first) / $tap)}]
    foreach gate $gates {
        set pulses($gate) {}
    }
    for {set n 0} {$n < $count} {incr n} {
        set bank [expr {($n % 16) < 8 ? "a" : "b"}]
        set gate g_${bank}[expr {$n % 4}]
        set on [expr {$first + $n * $tap + 0.5 * $option(-gap)}]
        set off [expr {$first + ($n + 1) * $tap - 0.5 * $option(-gap)}]
        if {[dict exists $option(-late) $gate]} {
            set delay [dict get $option(-late) $gate]
            set on [expr {$on + $delay}]
            set off [expr {$off + $delay}]
        }
        lappend pulses($gate) [list $on $off]
    }

    set channel [open $path w]
    puts $channel "time threshold threshold_low threshold_high [join [lmap gate $gates {string cat v( $gate )}] { }]"
    set steps [expr {int($option(-stop) / $option(-step))}]
    for {set index 0} {$index <= $steps} {incr index} {
        set time [expr {$index * $option(-step)}]
        set row [list $time $option(-threshold) $option(-low) $option(-high)]
        foreach gate $gates {
            set value 0.0
            foreach pulse $pulses($gate) {
                lassign $pulse on off
                if {$time > $on - $option(-rise) && $time < $off + $option(-rise)} {
                    set value [level $time $on $off $option(-rise) $option(-vdd)]
                    break
                }
            }
            lappend row $value
        }
        puts $channel [join [lmap value $row {format %.9e $value}] " "]
    }
    close $channel
}
