# Writes the table an ideal charge sampler would give on the frontend bench:
# Gm into eight taps of Tf with the complex sinc coefficients, two banks,
# held outputs, the bank port and the pin voltage. The tests read it back
# through the measurement scripts.

namespace eval ideal_sampler {
    variable tap [expr {1.0 / (4.0 * 433.92e6)}]
    variable gm 25e-3
    variable cs 2.3e-12
    variable vcm 0.55
    variable shift 0.5
    variable vdd 1.8
}

# Pin voltage: sine segments {start frequency dBm stop}
proc ideal_sampler::pin {segments time} {
    foreach segment $segments {
        lassign $segment start frequency level stop
        if {$time >= $start && $time < $stop} {
            set amplitude [expr {sqrt(2.0 * 50.0 * 1e-3 * pow(10.0, $level / 10.0))}]
            return [expr {$amplitude * sin(2.0 * acos(-1) * $frequency * ($time - $start))}]
        }
    }
    return 0.0
}

# Charge that Gm delivers from a to b, exactly, segment by segment
proc ideal_sampler::charge {segments a b} {
    variable gm
    set total 0.0
    foreach segment $segments {
        lassign $segment start frequency level stop
        set from [expr {max($a, $start)}]
        set to [expr {min($b, $stop)}]
        if {$to <= $from} continue
        set amplitude [expr {sqrt(2.0 * 50.0 * 1e-3 * pow(10.0, $level / 10.0))}]
        set omega [expr {2.0 * acos(-1) * $frequency}]
        set total [expr {$total + $gm * $amplitude / $omega * (cos($omega * ($from - $start)) - cos($omega * ($to - $start)))}]
    }
    return $total
}

# options: -conjugate 1 swaps the Q sign, -scale multiplies every held signal,
# -low_output lowers one output by 0.2 V while it is held, -vdsat gives one
# output's sink its own Vdsat {out_ia_p 0.3}, -drift {from to slope} moves
# every held node by slope (V/s) from its value at from, until to, -cp puts
# a capacitance on iout (a fraction of Cs) whose charge at the end of each
# tap moves into the next tap's capacitor
proc ideal_sampler::write {path segments stop args} {
    variable tap
    variable cs
    variable vcm
    variable shift
    variable vdd
    array set option {-conjugate 0 -scale 1.0 -step 40e-12 -low_output {} -vdsat {} -drift {} -cp 0.0}
    array set option $args
    set q_sign [expr {$option(-conjugate) ? -1.0 : 1.0}]

    # held value of each capacitor after each window; window w starts at 8 w taps
    set cycles [expr {int(ceil($stop / (16.0 * $tap))) + 1}]
    set updates {}
    set iout 0.0
    for {set window 0} {$window < 2 * $cycles} {incr window} {
        set bank [expr {$window % 2 ? "b" : "a"}]
        set base [expr {8.0 * $window * $tap}]
        foreach name {ip qp in qn} {
            set stored($name) 0.0
        }
        for {set k 0} {$k < 8} {incr k} {
            set a [expr {$base + $k * $tap}]
            set charge [ideal_sampler::charge $segments $a [expr {$a + $tap}]]
            set name [lindex {ip qp in qn} [expr {$k % 4}]]
            set total [expr {$stored($name) * $cs + $iout * $option(-cp) * $cs + $charge}]
            set stored($name) [expr {$total / ($cs * (1.0 + $option(-cp)))}]
            set iout $stored($name)
        }
        set stored(qp) [expr {$q_sign * $stored(qp)}]
        set stored(qn) [expr {$q_sign * $stored(qn)}]
        # new values appear when the lift starts, one tap after integration ends
        lappend updates [list [expr {$base + 9.0 * $tap}] $bank [array get stored]]
    }

    set columns {time v(bank) v(emf) v(rf_in) v(xcore.lift_a) v(xcore.lift_b)}
    set vdsat_row {}
    foreach bank {a b} {
        foreach name {i q} {
            foreach side {p n} {
                lappend columns "sink_vdsat_${name}${bank}_${side}"
                set vdsat 0.12
                if {[dict exists $option(-vdsat) "out_${name}${bank}_${side}"]} {
                    set vdsat [dict get $option(-vdsat) "out_${name}${bank}_${side}"]
                }
                lappend vdsat_row $vdsat
            }
        }
    }
    foreach prefix {v(out_ v(xcore.top_} {
        foreach bank {a b} {
            foreach name {i q} {
                foreach side {p n} {
                    lappend columns "${prefix}${name}${bank}_${side})"
                }
            }
        }
    }
    set channel [open $path w]
    puts $channel [join $columns " "]
    foreach bank {a b} {
        foreach name {ip qp in qn} {
            set held($bank,$name) 0.0
        }
    }
    set next 0
    set steps [expr {int($stop / $option(-step))}]
    for {set n 0} {$n <= $steps} {incr n} {
        set time [expr {$n * $option(-step)}]
        while {$next < [llength $updates] && [lindex $updates $next 0] <= $time} {
            lassign [lindex $updates $next] when bank values
            foreach {name value} $values {
                set held($bank,$name) $value
            }
            incr next
        }
        # bank is high over taps 4 to 12 of each 16, lift_a over 9 to 13, lift_b over 1 to 5
        set position [expr {fmod($time / $tap, 16.0)}]
        set bank_level [expr {($position >= 4.0 && $position < 12.0) ? $vdd : 0.0}]
        set lift_a [expr {($position >= 9.0 && $position < 13.0) ? $vdd : 0.0}]
        set lift_b [expr {($position >= 1.0 && $position < 5.0) ? $vdd : 0.0}]
        set pin [ideal_sampler::pin $segments $time]
        set row [list $time $bank_level [expr {2.0 * $pin}] $pin $lift_a $lift_b {*}$vdsat_row]
        set common 0.0
        if {[llength $option(-drift)] == 3} {
            lassign $option(-drift) from to slope
            set common [expr {$slope * (min(max($time, $from), $to) - $from)}]
        }
        foreach offset [list [expr {-$shift}] 0.0] {
            foreach bank {a b} {
                # outside its hold a bank's plates are down at vcm and its
                # followers nearly off, as on the chip
                set holding [expr {$bank eq "a" ? $lift_a > 0.0 : $lift_b > 0.0}]
                foreach name {i q} {
                    foreach side {p n} {
                        set key $name[string index $side 0]
                        if {!$holding} {
                            lappend row [expr {$vcm + $offset + $common + 0.3 * $option(-scale) * $held($bank,$key)}]
                            continue
                        }
                        set value [expr {2.0 * $vcm + $offset + $common + $option(-scale) * $held($bank,$key)}]
                        if {$offset != 0.0 && $option(-low_output) eq "out_${name}${bank}_${side}"} {
                            set value [expr {$value - 0.2}]
                        }
                        lappend row $value
                    }
                }
            }
        }
        puts $channel [join [lmap value $row {format %.9e $value}] " "]
    }
    close $channel
}
