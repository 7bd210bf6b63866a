#!/usr/bin/env tclsh
# Model bench: block characterisation, the real-number model in Icarus, one transistor beat

source [file join [file dirname [info script]] iq.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pi [expr {acos(-1)}]
    variable lo_hz 433.92e6
    variable beat_hz 437.31e6
    variable source_ohm 50.0

    # Transistor beat: clear falls at 15 ns and the tone starts at beat_start.
    # The record is read from record_start for record_samples read instants.
    variable beat_start 20e-9
    variable record_start 100e-9
    variable record_samples 40

    # The model's gain beat starts after ready, on the same tap phase as the
    # transistor beat (a whole number of 16-tap cycles later).
    variable model_shift [expr {112 * 16.0 / (4.0 * 433.92e6)}]

    # Two tones at 440 and 445 MHz: the cubic characterisation on the LNTA
    # and the IIP3 record on the model
    variable two_tone_hz {440e6 445e6}
    variable cubic_amplitude 0.006
    variable cubic_window {20e-9 220e-9}
    variable iip3_level_dbm -40.0
    variable iip3_samples 1024

    # Icarus sources of the model
    variable kit_verilog [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
}

# Available power (dBm) to the EMF amplitude of a 50 ohm source
proc model::emf_amplitude {dbm} {
    variable source_ohm
    return [expr {2.0 * sqrt(2.0 * $source_ohm * 1e-3 * pow(10.0, $dbm / 10.0))}]
}

# Pin amplitude for an available power into the pin impedance {re im}
proc model::pin_amplitude {dbm impedance} {
    variable source_ohm
    lassign $impedance re im
    set ratio [expr {hypot($re, $im) / hypot($source_ohm + $re, $im)}]
    return [expr {[emf_amplitude $dbm] * $ratio}]
}

# Figures printed as "name = value" in a log; the last value of a name wins
proc model::read_figures {path} {
    if {![file readable $path]} {
        error "model: no log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach {line name value} [regexp -all -inline -line {^(\w+)\s*=\s*(\S*)\s*$} $text] {
        dict set figures $name $value
    }
    return $figures
}

# One figure of a log's dict, which must be a number
proc model::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "model: no figure $name"
    }
    set value [dict get $figures $name]
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
        error "model: figure $name is '$value', not a number"
    }
    return $value
}

# Complex amplitude X of a signal Re{X exp(j w t)} over [start, stop], by the
# trapezoid rule on the table's own time points. Returns {re im}.
proc model::phasor {times values frequency start stop} {
    variable pi
    set omega [expr {2.0 * $pi * $frequency}]
    set real 0.0
    set imaginary 0.0
    set previous {}
    foreach time $times value $values {
        if {$time < $start || $time > $stop} continue
        set c [expr {$value * cos($omega * $time)}]
        set s [expr {-$value * sin($omega * $time)}]
        if {$previous ne ""} {
            lassign $previous previous_time previous_c previous_s
            set step [expr {$time - $previous_time}]
            set real [expr {$real + 0.5 * $step * ($c + $previous_c)}]
            set imaginary [expr {$imaginary + 0.5 * $step * ($s + $previous_s)}]
        }
        set previous [list $time $c $s]
    }
    if {$previous eq "" || [lindex $previous 0] - $start < 0.99 * ($stop - $start)} {
        error "model: the table does not cover [format %.4g $start] to [format %.4g $stop] s"
    }
    set scale [expr {2.0 / ($stop - $start)}]
    return [list [expr {$scale * $real}] [expr {$scale * $imaginary}]]
}

proc model::complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc model::complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0.0} {
        error "model: division by a zero phasor"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc model::conjugate {a} {
    lassign $a re im
    return [list $re [expr {-$im}]]
}

proc model::magnitude {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# Cubic term a3 of i = G*(v - a3*v^3) from two tones on the pin. The tone at
# f1 gains G*a3*(3/4*A1^2 + 3/2*A2^2) of compression, and the product at
# 2*f1 - f2 is -3/4*G*a3*P1^2*conj(P2), so with s = (I3/I1) / (P1*conj(P2)),
# a3 = s / (s*K - 3/4). The two sides are averaged. Returns a dict.
proc model::cubic_term {table frequencies window} {
    lassign $frequencies f1 f2
    lassign $window start stop
    set times [waveform::column $table time]
    set pin [waveform::column $table v(pin)]
    set current [waveform::column $table i(vshort)]
    set p1 [phasor $times $pin $f1 $start $stop]
    set p2 [phasor $times $pin $f2 $start $stop]
    set i1 [phasor $times $current $f1 $start $stop]
    set i2 [phasor $times $current $f2 $start $stop]
    set i_low [phasor $times $current [expr {2.0 * $f1 - $f2}] $start $stop]
    set i_high [phasor $times $current [expr {2.0 * $f2 - $f1}] $start $stop]
    set a1 [magnitude $p1]
    set a2 [magnitude $p2]
    if {$a1 == 0.0 || $a2 == 0.0} {
        error "model: no tone on the pin"
    }

    set result [dict create]
    foreach side {low high} fundamental [list $i1 $i2] product [list $i_low $i_high] \
            main [list $p1 $p2] other [list $p2 $p1] {
        set main_amplitude [magnitude $main]
        set other_amplitude [magnitude $other]
        set ratio [complex_divide $product $fundamental]
        set s [complex_divide $ratio [complex_multiply $main [conjugate $other]]]
        set k [expr {0.75 * $main_amplitude ** 2 + 1.5 * $other_amplitude ** 2}]
        set sr [lindex $s 0]
        dict set result a3_$side [expr {$sr / ($sr * $k - 0.75)}]
        dict set result im3_${side}_dbc [iq::db [expr {[magnitude $product] / [magnitude $fundamental]}]]
    }
    dict set result a3 [expr {0.5 * ([dict get $result a3_low] + [dict get $result a3_high])}]
    dict set result gm_two_tone_ms [expr {1e3 * [magnitude $i1] / $a1}]
    return $result
}

# Amplitude of a tone over [start, stop] that need not hold whole periods.
# The clock's feedthrough at the LO and twice the LO is fitted beside it,
# because over a short record it leaks into the tone's phasor. The table is
# resampled on an even grid first, so that the simulator's crowded time points
# around the clock edges do not weigh more than the rest.
proc model::tone_fit {times values frequency start stop} {
    variable pi
    variable lo_hz
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "model: the table does not cover [format %.4g $start] to [format %.4g $stop] s"
    }
    set step [expr {1.0 / (16.0 * max($frequency, 2.0 * $lo_hz))}]
    set omegas [list [expr {2.0 * $pi * $frequency}] [expr {2.0 * $pi * $lo_hz}] [expr {4.0 * $pi * $lo_hz}]]
    set rows {}
    set samples {}
    set index 0
    set last [expr {[llength $times] - 2}]
    for {set time $start} {$time <= $stop} {set time [expr {$time + $step}]} {
        while {$index < $last && [lindex $times $index+1] <= $time} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]
        set v0 [lindex $values $index]
        set v1 [lindex $values $index+1]
        lappend samples [expr {$t1 == $t0 ? $v0 : $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        set row [list 1.0]
        foreach omega $omegas {
            lappend row [expr {cos($omega * $time)}] [expr {sin($omega * $time)}]
        }
        lappend rows $row
    }
    lassign [least_squares $rows $samples] offset c s
    return [expr {hypot($c, $s)}]
}

# Least squares by the normal equations; rows are lists of regressors
proc model::least_squares {rows values} {
    set count [llength [lindex $rows 0]]
    if {[llength $rows] < $count} {
        error "model: [llength $rows] points cannot fit $count terms"
    }
    for {set i 0} {$i < $count} {incr i} {
        set b($i) 0.0
        for {set j 0} {$j < $count} {incr j} {
            set a($i,$j) 0.0
        }
    }
    foreach row $rows value $values {
        for {set i 0} {$i < $count} {incr i} {
            set ri [lindex $row $i]
            set b($i) [expr {$b($i) + $ri * $value}]
            for {set j 0} {$j < $count} {incr j} {
                set a($i,$j) [expr {$a($i,$j) + $ri * [lindex $row $j]}]
            }
        }
    }

    # Gaussian elimination with partial pivoting
    for {set k 0} {$k < $count} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            if {abs($a($i,$k)) > abs($a($pivot,$k))} {
                set pivot $i
            }
        }
        if {abs($a($pivot,$k)) < 1e-300} {
            error "model: the fit is singular"
        }
        if {$pivot != $k} {
            for {set j 0} {$j < $count} {incr j} {
                set swap $a($k,$j)
                set a($k,$j) $a($pivot,$j)
                set a($pivot,$j) $swap
            }
            set swap $b($k)
            set b($k) $b($pivot)
            set b($pivot) $swap
        }
        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            set factor [expr {$a($i,$k) / $a($k,$k)}]
            for {set j $k} {$j < $count} {incr j} {
                set a($i,$j) [expr {$a($i,$j) - $factor * $a($k,$j)}]
            }
            set b($i) [expr {$b($i) - $factor * $b($k)}]
        }
    }
    set solution {}
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        set sum $b($i)
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set sum [expr {$sum - $a($i,$j) * $x($j)}]
        }
        set x($i) [expr {$sum / $a($i,$i)}]
        set solution [linsert $solution 0 $x($i)]
    }
    return $solution
}

# I/Q magnitude of a tone in a record that need not hold whole beat cycles.
# samples are {time i q bank}. I and Q are fitted apart, each with an offset
# per bank, a common drift and the tone at frequency. Returns the RMS of the
# fitted I - jQ magnitude, which is what iq::magnitude_rms reads from a whole
# beat.
proc model::fit_magnitude {samples frequency} {
    variable pi
    if {[llength $samples] < 8} {
        error "model: [llength $samples] samples are too few for a fit"
    }
    set origin [lindex $samples 0 0]
    set span [expr {[lindex $samples end 0] - $origin}]
    set omega [expr {2.0 * $pi * $frequency}]
    set rows {}
    set i_values {}
    set q_values {}
    foreach sample $samples {
        lassign $sample time i q bank
        set x [expr {$time - $origin}]
        lappend rows [list [expr {$bank eq "a" ? 1.0 : 0.0}] [expr {$bank eq "b" ? 1.0 : 0.0}] \
            [expr {$x / $span}] [expr {cos($omega * $x)}] [expr {sin($omega * $x)}]]
        lappend i_values $i
        lappend q_values $q
    }
    set sum 0.0
    foreach values [list $i_values $q_values] {
        lassign [least_squares $rows $values] offset_a offset_b drift c s
        set sum [expr {$sum + $c * $c + $s * $s}]
    }
    return [expr {sqrt($sum / 2.0)}]
}

# Pin-referred gain (dB) of a record in a table of the frontend's format:
# count read instants from start, read as iq.tcl reads them, the tone fitted,
# and the pin amplitude over whole periods from one window before the first
# read to the last.
proc model::record_gain {table start count frequency {prefix "v(out_"}} {
    variable lo_hz
    set times [waveform::column $table time]
    set instants [iq::read_instants $times [waveform::column $table v(bank)]]
    set saved $iq::samples_per_beat
    set iq::samples_per_beat $count
    try {
        set chosen [iq::beat_instants $instants $start]
        set samples [iq::beat_samples $table $instants $start $prefix]
    } finally {
        set iq::samples_per_beat $saved
    }
    set record {}
    foreach sample $samples instant $chosen {
        lappend record [list {*}$sample [lindex $instant 1]]
    }
    set magnitude [fit_magnitude $record [expr {$frequency - $lo_hz}]]

    set first [expr {[lindex $chosen 0 0] - $iq::window_s}]
    set pin [tone_fit $times [waveform::column $table v(rf_in)] $frequency $first [lindex $chosen end 0]]
    return [dict create gain_db [iq::db [expr {$magnitude / $pin}]] pin_v $pin \
        first_s [lindex $chosen 0 0] last_s [lindex $chosen end 0]]
}

# Samples written by the model's testbench: {time i q bank} of the bank read at
# each instant, from start on, count of them
proc model::read_samples {path start count} {
    set table [waveform::read_table $path]
    set names [dict get $table names]
    set result {}
    foreach row [dict get $table rows] {
        foreach name $names value $row {
            set value_of($name) $value
        }
        if {$value_of(time) < $start} continue
        set bank [expr {$value_of(bank) < 0.5 ? "a" : "b"}]
        set i [expr {$value_of(out_i${bank}_p) - $value_of(out_i${bank}_n)}]
        set q [expr {$value_of(out_q${bank}_p) - $value_of(out_q${bank}_n)}]
        lappend result [list $value_of(time) $i $q $bank]
        if {[llength $result] == $count} break
    }
    if {[llength $result] < $count} {
        error "model: $path holds [llength $result] samples after [format %.4g $start] s, $count are needed"
    }
    return $result
}

# Amplitudes of I - jQ at each frequency (Hz, of the complex baseband),
# through a 4-term Blackman-Harris window, each bank's mean removed first
proc model::windowed_amplitudes {samples frequencies} {
    variable pi
    set count [llength $samples]
    foreach bank {a b} {
        set sum_i($bank) 0.0
        set sum_q($bank) 0.0
        set number($bank) 0
    }
    foreach sample $samples {
        lassign $sample time i q bank
        set sum_i($bank) [expr {$sum_i($bank) + $i}]
        set sum_q($bank) [expr {$sum_q($bank) + $q}]
        incr number($bank)
    }
    foreach bank {a b} {
        if {$number($bank) == 0} {
            error "model: no samples of bank $bank"
        }
        set mean_i($bank) [expr {$sum_i($bank) / $number($bank)}]
        set mean_q($bank) [expr {$sum_q($bank) / $number($bank)}]
    }
    set result {}
    foreach frequency $frequencies {
        set omega [expr {2.0 * $pi * $frequency}]
        set real 0.0
        set imaginary 0.0
        set weight_sum 0.0
        set index 0
        foreach sample $samples {
            lassign $sample time i q bank
            set x [expr {2.0 * $pi * $index / ($count - 1)}]
            set weight [expr {0.35875 - 0.48829 * cos($x) + 0.14128 * cos(2.0 * $x) - 0.01168 * cos(3.0 * $x)}]
            set i [expr {$i - $mean_i($bank)}]
            set q [expr {$q - $mean_q($bank)}]
            # (i - jq) * exp(-j omega t)
            set c [expr {cos($omega * $time)}]
            set s [expr {sin($omega * $time)}]
            set real [expr {$real + $weight * ($i * $c - $q * $s)}]
            set imaginary [expr {$imaginary + $weight * (-$i * $s - $q * $c)}]
            set weight_sum [expr {$weight_sum + $weight}]
            incr index
        }
        lappend result [expr {hypot($real, $imaginary) / $weight_sum}]
    }
    return $result
}

# IIP3 (dBm) from a two-tone record at level_dbm of available power per tone:
# each side's product against its own tone. Returns a dict.
proc model::iip3 {samples frequencies level_dbm} {
    variable lo_hz
    lassign $frequencies f1 f2
    set baseband {}
    foreach frequency [list $f1 $f2 [expr {2.0 * $f1 - $f2}] [expr {2.0 * $f2 - $f1}]] {
        lappend baseband [expr {$frequency - $lo_hz}]
    }
    lassign [windowed_amplitudes $samples $baseband] tone1 tone2 product_low product_high
    set low [expr {$level_dbm + 0.5 * [iq::db [expr {$tone1 / $product_low}]]}]
    set high [expr {$level_dbm + 0.5 * [iq::db [expr {$tone2 / $product_high}]]}]
    return [dict create iip3_dbm [expr {min($low, $high)}] iip3_low_dbm $low iip3_high_dbm $high \
        im3_low_dbc [iq::db [expr {$product_low / $tone1}]] im3_high_dbc [iq::db [expr {$product_high / $tone2}]]]
}

# The LNTA's output admittance as G0 + jwC0 beside a branch Rx in series with
# Cx (the fold node seen through the cascode), from the conductance at three
# frequencies and the capacitance at the second. The branch's conductance
# rises as h(x) = x^2/(1 + x^2)/Rx with x = w*Rx*Cx, so the ratio of the rises
# from f1 to f3 and from f1 to f2 fixes Rx*Cx alone, which is found by
# bisection. Returns {G0 C0 Rx Cx}.
proc model::fold_branch {frequencies conductances capacitance} {
    variable pi
    lassign $frequencies f1 f2 f3
    lassign $conductances g1 g2 g3
    if {!($g3 > $g2 && $g2 > $g1)} {
        error "model: the LNTA's output conductance does not rise with frequency ($g1, $g2, $g3 S)"
    }
    set target [expr {($g3 - $g1) / ($g2 - $g1)}]
    set low [expr {log(1e-15)}]
    set high [expr {log(1e-6)}]
    for {set i 0} {$i < 200} {incr i} {
        set tau [expr {exp(0.5 * ($low + $high))}]
        foreach name {h1 h2 h3} frequency [list $f1 $f2 $f3] {
            set x [expr {2.0 * $pi * $frequency * $tau}]
            set $name [expr {$x * $x / (1.0 + $x * $x)}]
        }
        # the ratio falls as tau grows
        if {($h3 - $h1) / ($h2 - $h1) > $target} {
            set low [expr {log($tau)}]
        } else {
            set high [expr {log($tau)}]
        }
    }
    if {abs(($h3 - $h1) / ($h2 - $h1) - $target) > 1e-6 * $target} {
        error "model: no fold branch fits the conductances $g1, $g2, $g3 S"
    }
    set rx [expr {($h2 - $h1) / ($g2 - $g1)}]
    set cx [expr {$tau / $rx}]
    set g0 [expr {$g1 - $h1 / $rx}]
    set x2 [expr {2.0 * $pi * $f2 * $tau}]
    set c0 [expr {$capacitance - $cx / (1.0 + $x2 * $x2)}]
    if {$g0 <= 0.0 || $c0 <= 0.0} {
        error "model: the fold branch leaves G0 [format %.3g $g0] S and C0 [format %.3g $c0] F"
    }
    return [list $g0 $c0 $rx $cx]
}

# Model parameters from the characterised figures
proc model::parameters {figures a3} {
    set vcm [figure $figures vcm_v]
    lassign [fold_branch {108.48e6 433.92e6 3.47136e9} \
        [list [expr {1e-3 / [figure $figures rout_kohm]}] [expr {1e-3 / [figure $figures rout_rf_kohm]}] \
            [expr {1e-3 / [figure $figures rout_high_kohm]}]] \
        [expr {1e-15 * [figure $figures cout_ff]}]] g0 c0 rx cx
    set cout [expr {1e-15 * [figure $figures cout_ff]}]
    return [dict create \
        GM [expr {1e-3 * [figure $figures gm_ms]}] \
        A3 $a3 \
        ROUT [expr {1.0 / $g0}] \
        CP [expr {1e-15 * [figure $figures cp_ff] - $cout + $c0}] \
        RFOLD $rx \
        CFOLD $cx \
        CS [expr {1e-12 * [figure $figures cs_pf]}] \
        CS_HOLD [expr {1e-12 * [figure $figures cs_hold_pf]}] \
        RON [figure $figures ron_ohm] \
        READOUT_GAIN [figure $figures readout_gain] \
        READOUT_LEVEL [figure $figures readout_level_v] \
        HOLD_SHIFT [expr {[figure $figures hold_v] - $vcm}]]
}

# Compile the model's testbench with one set of parameters
proc model::compile {parameters path} {
    variable root
    variable kit_verilog
    set command [list iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $path -s notchrx_tb]
    dict for {name value} $parameters {
        if {![string is double -strict $value]} {
            error "model: parameter $name is '$value', not a number"
        }
        lappend command -P notchrx_tb.$name=$value
    }
    foreach source {model/notchrx_tb.sv model/notchrx.sv model/notchrx_core.sv rtl/sequencer.sv} {
        lappend command [file join $root $source]
    }
    lappend command [file join $kit_verilog primitives.v] [file join $kit_verilog sky130_fd_sc_hd.v]
    exec {*}$command 2>@1
    return $path
}

# Run the compiled model. segments are {start stop frequency amplitude phase}.
# options: -table PATH -table_from SECONDS -samples PATH
proc model::simulate {program folder segments stop args} {
    array set option {-table {} -table_from 0 -samples {}}
    array set option $args
    set stimulus [file join $folder stimulus.txt]
    set channel [open $stimulus w]
    foreach segment [lsort -real -index 0 $segments] {
        puts $channel [join [lmap value $segment {format %.12e $value}] " "]
    }
    close $channel
    set command [list vvp -n $program +stimulus=$stimulus +stop=$stop]
    if {$option(-table) ne ""} {
        lappend command +table=$option(-table) +table_from=$option(-table_from)
    }
    if {$option(-samples) ne ""} {
        lappend command +samples=$option(-samples)
    }
    if {[catch {exec {*}$command 2>@1} output]} {
        error "model: the model run failed: $output"
    }
    if {![regexp -line {^ready_s = (\S+)} $output -> ready]} {
        error "model: the model never raised ready: $output"
    }
    if {[regexp -nocase {fatal|error} $output]} {
        error "model: the model run reported an error: $output"
    }
    return $ready
}

# RMS of the I/Q magnitude with nothing removed, for records whose tone may
# land on DC
proc model::raw_magnitude_rms {samples} {
    set sum 0.0
    foreach sample $samples {
        lassign $sample time i q
        set sum [expr {$sum + $i * $i + $q * $q}]
    }
    return [expr {sqrt($sum / [llength $samples])}]
}

# RMS of the I/Q magnitude with each bank's mean removed, as iq.tcl reads a beat
proc model::centred_magnitude_rms {samples} {
    foreach sample $samples {
        lassign $sample time i q bank
        lappend values_i($bank) $i
        lappend values_q($bank) $q
    }
    foreach bank [array names values_i] {
        set mean_i($bank) [expr {[tcl::mathop::+ {*}$values_i($bank)] / [llength $values_i($bank)]}]
        set mean_q($bank) [expr {[tcl::mathop::+ {*}$values_q($bank)] / [llength $values_q($bank)]}]
    }
    set sum 0.0
    foreach sample $samples {
        lassign $sample time i q bank
        set sum [expr {$sum + ($i - $mean_i($bank)) ** 2 + ($q - $mean_q($bank)) ** 2}]
    }
    return [expr {sqrt($sum / [llength $samples])}]
}

# Deck from a committed body: its title line, the corner's header and netlist,
# then the rest of the body with $ROOT and the given words replaced
proc model::write_deck {folder body header netlist substitutions {includes {}}} {
    variable root
    file mkdir $folder
    set channel [open [file join $root $body] r]
    set text [read $channel]
    close $channel
    set lines [split $text "\n"]
    set deck [list [lindex $lines 0] ".include $header" ".include $netlist"]
    foreach include $includes {
        lappend deck ".include [file join $root $include]"
    }
    lappend deck [string map [list {$ROOT} $root {*}$substitutions] [join [lrange $lines 1 end] "\n"]]
    set channel [open [file join $folder run.sp] w]
    puts $channel [join $deck "\n"]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $channel
}

# Start ngspice on a folder's deck; model::finish waits for it
proc model::start {folder} {
    return [open [list | sh -c "cd '$folder' && exec ngspice -b run.sp > run.log 2>&1"] r]
}

proc model::finish {channel folder} {
    if {[catch {close $channel} message]} {
        error "model: ngspice failed in $folder: $message"
    }
    set log [file join $folder run.log]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^(Error|.*error:).*$} $text line]} {
        error "model: ngspice reported '$line' in $folder"
    }
    if {![regexp -line {^cpu_s = } $text]} {
        error "model: the run in $folder did not reach its end"
    }
    return [read_figures $log]
}

# CPU seconds of this process's finished children (ngspice, iverilog, vvp)
proc model::children_cpu_s {} {
    set channel [open /proc/self/stat r]
    set text [read $channel]
    close $channel
    set fields [regexp -all -inline {\S+} [string range $text [expr {[string last ")" $text] + 1}] end]]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / 100.0}]
}

proc model::write_parameters {path parameters impedances} {
    set channel [open $path w]
    puts $channel [list parameters $parameters]
    puts $channel [list impedances $impedances]
    close $channel
}

proc model::read_parameters {path} {
    if {![file readable $path]} {
        error "model: no parameter file at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {dict get $text parameters} parameters] || [catch {dict get $text impedances} impedances]} {
        error "model: $path holds no parameters and impedances"
    }
    foreach name {GM A3 ROUT CP RFOLD CFOLD CS CS_HOLD RON READOUT_GAIN READOUT_LEVEL HOLD_SHIFT} {
        if {![dict exists $parameters $name] || ![string is double -strict [dict get $parameters $name]]} {
            error "model: $path has no number for $name"
        }
    }
    return [list $parameters $impedances]
}

# The bench, once per corner in SIGNOFF_DIR
proc model::bench {} {
    variable beat_hz
    variable beat_start
    variable record_start
    variable record_samples
    variable model_shift
    variable two_tone_hz
    variable cubic_amplitude
    variable cubic_window
    variable iip3_level_dbm
    variable iip3_samples
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            error "model: $name is not set; run the bench through signoff"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    set window $iq::window_s

    # transistor beat, in the background while the blocks run
    set beat_stop [expr {$record_start + ($record_samples + 1) * $window + 1e-9}]
    set beat_folder [file join $folder beat]
    write_deck $beat_folder bench/model_beat.sp $header $netlist \
        [list {$TSTOP} [format %.4gn [expr {$beat_stop * 1e9}]]] \
        {spice/clock_gen.spice spice/bias.spice spice/notchrx_core.spice}
    set channel [open [file join $beat_folder run.sp] r]
    set text [read $channel]
    close $channel
    set text [string map [list ".param e1=" ".param tbeat=[format %.6gn [expr {$beat_start * 1e9}]]\n.param e1="] $text]
    set channel [open [file join $beat_folder run.sp] w]
    puts -nonewline $channel $text
    close $channel
    set beat_run [start $beat_folder]

    # blocks, then the cubic term
    set blocks_folder [file join $folder blocks]
    write_deck $blocks_folder bench/model_blocks.sp $header $netlist {}
    set figures [finish [start $blocks_folder] $blocks_folder]
    set cubic_folder [file join $folder cubic]
    write_deck $cubic_folder bench/model_cubic.sp $header $netlist [list {$AMPLITUDE} $cubic_amplitude]
    finish [start $cubic_folder] $cubic_folder
    set cubic [cubic_term [waveform::read_table [file join $cubic_folder cubic.dat]] $two_tone_hz $cubic_window]

    set parameters [parameters $figures [dict get $cubic a3]]
    set impedances {}
    foreach frequency {437 440 445} {
        dict set impedances $frequency [list [figure $figures zpin_${frequency}_re] [figure $figures zpin_${frequency}_im]]
    }
    write_parameters [file join $folder parameters.txt] $parameters $impedances

    # the model's beat, at -60 dBm
    set model_folder [file join $folder model]
    file mkdir $model_folder
    set program [compile $parameters [file join $model_folder notchrx_tb.vvp]]
    set pin [pin_amplitude -60.0 [dict get $impedances 437]]
    set tone_start [expr {$beat_start + $model_shift}]
    set read_start [expr {$tone_start - $beat_start + $record_start}]
    set stop [expr {$read_start + 65 * $window + 1e-9}]
    simulate $program $model_folder [list [list $tone_start $stop $beat_hz $pin 0.0]] $stop \
        -table [file join $model_folder beat.dat] -table_from [expr {$read_start - 2.0 * $window}]
    set table [waveform::read_table [file join $model_folder beat.dat]]
    set model_gain [record_gain $table $read_start $record_samples $beat_hz]
    set times [waveform::column $table time]
    set samples [iq::beat_samples $table [iq::read_instants $times [waveform::column $table v(bank)]] $read_start "v(out_"]
    set amplitude [waveform::tone_amplitude $times [waveform::column $table v(rf_in)] $beat_hz $read_start \
        [expr {$read_start + $iq::samples_per_beat * $window}]]
    set model_beat_gain [iq::db [expr {[iq::magnitude_rms $samples] / $amplitude}]]

    # two tones on the model, -40 dBm each
    set segments {}
    set iip3_start [expr {$tone_start}]
    set iip3_read [expr {$iip3_start + 4.0 * $window}]
    set iip3_stop [expr {$iip3_read + ($iip3_samples + 2) * $window}]
    foreach frequency $two_tone_hz key {440 445} {
        lappend segments [list $iip3_start $iip3_stop $frequency \
            [pin_amplitude $iip3_level_dbm [dict get $impedances $key]] 0.0]
    }
    set samples_path [file join $model_folder two_tone.dat]
    simulate $program $model_folder $segments $iip3_stop -samples $samples_path
    set iip3 [iip3 [read_samples $samples_path $iip3_read $iip3_samples] $two_tone_hz $iip3_level_dbm]

    # the transistor beat
    finish $beat_run $beat_folder
    set table [waveform::read_table [file join $beat_folder beat.dat]]
    set transistor_gain [record_gain $table $record_start $record_samples $beat_hz]
    set transistor_top [record_gain $table $record_start $record_samples $beat_hz "v(xcore.top_"]

    set model_db [dict get $model_gain gain_db]
    set transistor_db [dict get $transistor_gain gain_db]
    set result [dict create \
        gain_error_db [expr {$model_db - $transistor_db}] \
        iip3_dbm [dict get $iip3 iip3_dbm] \
        model_gain_db $model_db \
        transistor_gain_db $transistor_db \
        transistor_top_gain_db [dict get $transistor_top gain_db] \
        model_beat_gain_db $model_beat_gain \
        iip3_low_dbm [dict get $iip3 iip3_low_dbm] \
        iip3_high_dbm [dict get $iip3 iip3_high_dbm] \
        gm_ms [figure $figures gm_ms] \
        rout_kohm [figure $figures rout_kohm] \
        rout_rf_kohm [figure $figures rout_rf_kohm] \
        rout_high_kohm [figure $figures rout_high_kohm] \
        cout_ff [figure $figures cout_ff] \
        cp_ff [figure $figures cp_ff] \
        model_rout_kohm [expr {1e-3 * [dict get $parameters ROUT]}] \
        model_cp_ff [expr {1e15 * [dict get $parameters CP]}] \
        fold_r_kohm [expr {1e-3 * [dict get $parameters RFOLD]}] \
        fold_c_ff [expr {1e15 * [dict get $parameters CFOLD]}] \
        cs_pf [figure $figures cs_pf] \
        cs_hold_pf [figure $figures cs_hold_pf] \
        ron_ohm [figure $figures ron_ohm] \
        readout_gain [figure $figures readout_gain] \
        readout_level_v [figure $figures readout_level_v] \
        hold_shift_v [dict get $parameters HOLD_SHIFT] \
        a3_per_v2 [dict get $cubic a3] \
        lnta_im3_low_dbc [dict get $cubic im3_low_dbc] \
        lnta_im3_high_dbc [dict get $cubic im3_high_dbc] \
        transistor_pin_mv [expr {1e3 * [dict get $transistor_gain pin_v]}] \
        cpu_s [children_cpu_s]]
    return $result
}

# Pin-referred conversion gain from 200 to 700 MHz on the model, one tone at a
# time on the bins of a 128-sample record, so that every record holds whole
# cycles of its baseband tone. Four model runs share the list.
proc model::response {parameter_path output} {
    variable lo_hz
    lassign [read_parameters $parameter_path] parameters impedances
    set folder [file join [file dirname $output] response]
    file mkdir $folder
    set program [compile $parameters [file join $folder notchrx_tb.vvp]]
    set window $iq::window_s
    set count 128
    set bin [expr {1.0 / ($count * $window)}]
    set frequencies {}
    for {set m [expr {int(ceil((200e6 - $lo_hz) / $bin))}]} {$lo_hz + $m * $bin <= 700e6} {incr m} {
        lappend frequencies [expr {$lo_hz + $m * $bin}]
    }
    set amplitude 1e-3
    set span [expr {($count + 4) * $window}]
    set first 1.0e-6
    set jobs 4
    set runs {}
    for {set job 0} {$job < $jobs} {incr job} {
        set segments {}
        set time $first
        for {set index $job} {$index < [llength $frequencies]} {incr index $jobs} {
            lappend segments [list $time [expr {$time + $span}] [lindex $frequencies $index] $amplitude 0.0]
            set time [expr {$time + $span}]
        }
        set job_folder [file join $folder job$job]
        file mkdir $job_folder
        lappend runs [list $job_folder $segments $time]
    }
    set channels {}
    foreach run $runs {
        lassign $run job_folder segments stop
        set channel [open [file join $job_folder stimulus.txt] w]
        foreach segment $segments {
            puts $channel [join [lmap value $segment {format %.12e $value}] " "]
        }
        close $channel
        lappend channels [open [list | vvp -n $program +stimulus=[file join $job_folder stimulus.txt] \
            +stop=$stop +samples=[file join $job_folder samples.dat] 2>@1] r]
    }
    foreach channel $channels run $runs {
        set text [read $channel]
        if {[catch {close $channel} message] || ![regexp -line {^ready_s = } $text]} {
            error "model: a response run failed in [lindex $run 0]: $text"
        }
    }
    set rows {}
    foreach run $runs {
        lassign $run job_folder segments
        set table [file join $job_folder samples.dat]
        foreach segment $segments {
            lassign $segment start stop frequency
            set samples [read_samples $table [expr {$start + 3.5 * $window}] $count]
            lappend rows [list [expr {$frequency / 1e6}] [iq::db [expr {[raw_magnitude_rms $samples] / $amplitude}]]]
        }
    }
    set channel [open $output w]
    puts $channel "frequency_mhz,gain_db"
    foreach row [lsort -real -index 0 $rows] {
        puts $channel [format "%.4f,%.4f" {*}$row]
    }
    close $channel
}

# Gain at 437.31 MHz against available power from -60 to -10 dBm on the model
proc model::compression {parameter_path output} {
    variable beat_hz
    lassign [read_parameters $parameter_path] parameters impedances
    set folder [file join [file dirname $output] compression]
    file mkdir $folder
    set program [compile $parameters [file join $folder notchrx_tb.vvp]]
    set window $iq::window_s
    set span [expr {68 * $window}]
    set time 1.0e-6
    set segments {}
    set levels {}
    for {set level -60} {$level <= -10} {incr level 2} {
        set amplitude [pin_amplitude $level [dict get $impedances 437]]
        lappend segments [list $time [expr {$time + $span}] $beat_hz $amplitude 0.0]
        lappend levels [list $level $time $amplitude]
        set time [expr {$time + $span}]
    }
    set path [file join $folder samples.dat]
    simulate $program $folder $segments $time -samples $path
    set channel [open $output w]
    puts $channel "power_dbm,gain_db"
    foreach entry $levels {
        lassign $entry level start amplitude
        set samples [read_samples $path [expr {$start + 3.5 * $window}] 64]
        puts $channel [format "%d,%.4f" $level [iq::db [expr {[centred_magnitude_rms $samples] / $amplitude}]]]
    }
    close $channel
}

# model.tcl (the bench, in SIGNOFF_DIR) | response PARAMETERS CSV | compression PARAMETERS CSV
proc model::main {arguments} {
    switch -- [lindex $arguments 0] {
        "" {
            dict for {name value} [bench] {
                puts [format "%s = %.6g" $name $value]
            }
        }
        response - compression {
            if {[llength $arguments] != 3} {
                error "usage: model.tcl [lindex $arguments 0] PARAMETERS CSV"
            }
            [lindex $arguments 0] [lindex $arguments 1] [lindex $arguments 2]
        }
        default {
            error "usage: model.tcl ?response|compression PARAMETERS CSV?"
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {model::main $argv} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
