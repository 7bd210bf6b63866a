# Signals with known answers for the model bench's measurements

namespace eval model_signals {
    variable pi [expr {acos(-1)}]
}

# A table {names rows} with one column per signal, time points given
proc model_signals::table {names times columns} {
    set rows {}
    foreach time $times {
        set row [list $time]
        foreach column $columns {
            lappend row [apply $column $time]
        }
        lappend rows $row
    }
    return [dict create names [list time {*}$names] rows $rows]
}

# Uneven time points from start to stop, about step apart
proc model_signals::uneven_times {start stop step} {
    set times {}
    set time $start
    set index 0
    while {$time <= $stop} {
        lappend times $time
        set time [expr {$time + $step * (0.6 + 0.8 * (($index * 7919) % 13) / 12.0)}]
        incr index
    }
    return $times
}

# The LNTA's two-tone table: pin tones of amplitude a at f1 and f2, current
# g*(v - a3*v^3) delayed by delay seconds
proc model_signals::cubic_table {amplitude g a3 delay} {
    variable pi
    set w1 [expr {2.0 * $pi * 440e6}]
    set w2 [expr {2.0 * $pi * 445e6}]
    set pin [list t [list expr "$amplitude * (sin($w1 * \$t) + sin($w2 * \$t))"]]
    set current [list t "set v \[expr {$amplitude * (sin($w1 * (\$t - $delay)) + sin($w2 * (\$t - $delay)))}\]
        expr {$g * (\$v - $a3 * \$v * \$v * \$v)}"]
    return [table {v(pin) i(vshort)} [uneven_times 18e-9 222e-9 4e-12] [list $pin $current]]
}

# Read instants of a record: {time i q bank}, I - jQ = amplitude * exp(j w t)
# at baseband frequency, plus an offset per bank and a drift
proc model_signals::record {count amplitude frequency {offsets {0.01 -0.02}} {drift 0.0}} {
    variable pi
    set window [expr {8.0 / (4.0 * 433.92e6)}]
    set samples {}
    for {set k 0} {$k < $count} {incr k} {
        set time [expr {1e-6 + $k * $window}]
        set bank [expr {$k % 2 ? "b" : "a"}]
        set offset [lindex $offsets [expr {$k % 2}]]
        set phase [expr {2.0 * $pi * $frequency * $time + 0.3}]
        set i [expr {$amplitude * cos($phase) + $offset + $drift * $k}]
        set q [expr {-$amplitude * sin($phase) + $offset + $drift * $k}]
        lappend samples [list $time $i $q $bank]
    }
    return $samples
}

# Two tones and their third-order products at the model's outputs, written
# as the testbench writes its samples file
proc model_signals::write_two_tone {path count tone product} {
    variable pi
    set window [expr {8.0 / (4.0 * 433.92e6)}]
    set channel [open $path w]
    puts $channel "time bank out_ia_p out_ia_n out_qa_p out_qa_n out_ib_p out_ib_n out_qb_p out_qb_n"
    for {set k 0} {$k < $count} {incr k} {
        set time [expr {1e-6 + $k * $window}]
        set bank [expr {$k % 2}]
        set real 0.0
        set imaginary 0.0
        foreach frequency {6.08e6 11.08e6 1.08e6 16.08e6} level [list $tone $tone $product $product] {
            set phase [expr {2.0 * $pi * $frequency * $time}]
            set real [expr {$real + $level * cos($phase)}]
            set imaginary [expr {$imaginary + $level * sin($phase)}]
        }
        # I - jQ = real + j imaginary
        set i $real
        set q [expr {-$imaginary}]
        set row [list $time $bank]
        foreach side {a b} {
            if {($side eq "a") == ($bank == 0)} {
                lappend row [expr {0.5 + 0.5 * $i}] [expr {0.5 - 0.5 * $i}] [expr {0.5 + 0.5 * $q}] [expr {0.5 - 0.5 * $q}]
            } else {
                lappend row 0.0 0.0 0.0 0.0
            }
        }
        puts $channel [join [lmap value $row {format %.12e $value}] " "]
    }
    close $channel
}
