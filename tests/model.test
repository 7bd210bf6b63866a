package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model.tcl]
source [file join $root tests cases model_signals.tcl]
set cases [file join $root tests cases]
set scratch [makeDirectory model_cases]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Available power and the pin

test model-pin-matched {-60 dBm into a matched pin is 0.3162 mV} -body {
    near [model::pin_amplitude -60 {50 0}] 3.1623e-4 1e-8
} -result 1

test model-pin-low {a 25 ohm pin takes two thirds of the EMF's half} -body {
    near [model::pin_amplitude -60 {25 0}] [expr {6.3246e-4 / 3.0}] 1e-8
} -result 1

# Figures of a log

test model-figures {figures are read by name} -body {
    set figures [model::read_figures [file join $cases model_blocks_garbled.log]]
    model::figure $figures gm_ms
} -result 30.0031

test model-figures-garbled {a figure that is not a number fails} -body {
    model::figure [model::read_figures [file join $cases model_blocks_garbled.log]] cs_pf
} -returnCodes error -match glob -result {*cs_pf is 'nan'*}

test model-figures-missing {a missing figure fails} -body {
    model::figure [model::read_figures [file join $cases model_blocks_garbled.log]] rout_kohm
} -returnCodes error -match glob -result {*no figure rout_kohm*}

test model-figures-no-log {a missing log fails} -body {
    model::read_figures [file join $scratch none.log]
} -returnCodes error -match glob -result {*no log*}

test model-parameters-short {a parameter file without CS_HOLD fails} -body {
    model::read_parameters [file join $cases model_parameters_short.txt]
} -returnCodes error -match glob -result {*no number for CS_HOLD*}

# Fits

test model-least-squares {a known line is recovered} -body {
    set rows {}
    set values {}
    foreach x {0 1 2 3 4} {
        lappend rows [list 1.0 $x]
        lappend values [expr {3.0 - 2.0 * $x}]
    }
    lmap value [model::least_squares $rows $values] {format %.6f $value}
} -result {3.000000 -2.000000}

test model-tone-fit {a tone beside the clock's feedthrough, over no whole number of periods} -body {
    set times [model_signals::uneven_times 0 137.3e-9 15e-12]
    set values [lmap t $times {expr {2e-4 * sin(2 * acos(-1) * 437.31e6 * $t + 0.4)
        + 3e-4 * cos(2 * acos(-1) * 433.92e6 * $t) + 1e-4 * sin(4 * acos(-1) * 433.92e6 * $t) + 0.01}}]
    near [model::tone_fit $times $values 437.31e6 5e-9 137e-9] 2e-4 1e-7
} -result 1

test model-fit-partial-beat {40 samples, offsets per bank and a drift: the amplitude alone is read} -body {
    near [model::fit_magnitude [model_signals::record 40 0.005 3.39e6 {0.01 -0.02} 1e-5] 3.39e6] 0.005 5e-6
} -result 1

test model-fit-half {half the amplitude reads half} -body {
    near [model::fit_magnitude [model_signals::record 40 0.0025 3.39e6] 3.39e6] 0.0025 3e-6
} -result 1

test model-fit-too-short {a record of a few samples fails} -body {
    model::fit_magnitude [model_signals::record 5 0.005 3.39e6] 3.39e6
} -returnCodes error -match glob -result {*too few*}

test model-centred-rms {a whole beat with offsets per bank reads its amplitude} -body {
    near [model::centred_magnitude_rms [model_signals::record 64 0.005 3.39e6 {0.01 -0.02}]] 0.005 5e-6
} -result 1

test model-raw-rms {a tone on DC keeps its level when nothing is removed} -body {
    near [model::raw_magnitude_rms [model_signals::record 64 0.005 0.0 {0 0}]] 0.005 1e-9
} -result 1

# The LNTA's output admittance

test model-fold-branch {a known branch is found from its conductances} -body {
    set g0 12e-6
    set rx 2400.0
    set cx 48e-15
    set conductances {}
    foreach f {108.48e6 433.92e6 3.47136e9} {
        set x [expr {2 * acos(-1) * $f * $rx * $cx}]
        lappend conductances [expr {$g0 + $x * $x / (1 + $x * $x) / $rx}]
    }
    set x2 [expr {2 * acos(-1) * 433.92e6 * $rx * $cx}]
    set capacitance [expr {44e-15 + $cx / (1 + $x2 * $x2)}]
    lassign [model::fold_branch {108.48e6 433.92e6 3.47136e9} $conductances $capacitance] g c r cap
    expr {[near $g 12e-6 1e-9] && [near $c 44e-15 1e-18] && [near $r 2400 0.5] && [near $cap 48e-15 1e-18]}
} -result 1

test model-fold-flat {an output conductance that does not rise fails} -body {
    model::fold_branch {108.48e6 433.92e6 3.47136e9} {14e-6 49e-6 30e-6} 92e-15
} -returnCodes error -match glob -result {*does not rise*}

# The LNTA's cubic term

test model-cubic {a3 of a known cubic, with a delay in the current} -body {
    set result [model::cubic_term [model_signals::cubic_table 0.006 0.03 275.0 20e-12] {440e6 445e6} {20e-9 220e-9}]
    near [dict get $result a3] 275.0 3.0
} -result 1

test model-cubic-sign {an expanding cubic gives a negative a3} -body {
    set result [model::cubic_term [model_signals::cubic_table 0.006 0.03 -275.0 0] {440e6 445e6} {20e-9 220e-9}]
    near [dict get $result a3] -275.0 3.0
} -result 1

test model-cubic-gm {the two-tone Gm is the linear term} -body {
    set result [model::cubic_term [model_signals::cubic_table 0.001 0.03 0.0 0] {440e6 445e6} {20e-9 220e-9}]
    near [dict get $result gm_two_tone_ms] 30.0 0.01
} -result 1

test model-cubic-short-table {a table that stops early fails} -body {
    model::cubic_term [model_signals::cubic_table 0.006 0.03 275.0 0] {440e6 445e6} {20e-9 300e-9}
} -returnCodes error -match glob -result {*does not cover*}

# IIP3 from the model's two-tone samples

test model-iip3 {products 40 dB under the tones at -40 dBm put IIP3 at -20 dBm} -body {
    set path [file join $scratch two_tone.dat]
    model_signals::write_two_tone $path 1030 0.01 0.0001
    set result [model::iip3 [model::read_samples $path 0 1024] {440e6 445e6} -40.0]
    expr {[near [dict get $result iip3_low_dbm] -20.0 0.05] && [near [dict get $result iip3_high_dbm] -20.0 0.05]}
} -result 1

test model-iip3-worse {stronger products lower IIP3 by half their rise} -body {
    set path [file join $scratch two_tone_strong.dat]
    model_signals::write_two_tone $path 1030 0.01 0.001
    near [dict get [model::iip3 [model::read_samples $path 0 1024] {440e6 445e6} -40.0] iip3_dbm] -30.0 0.05
} -result 1

test model-samples-short {too few samples fail} -body {
    set path [file join $scratch two_tone_short.dat]
    model_signals::write_two_tone $path 100 0.01 0.0001
    model::read_samples $path 0 512
} -returnCodes error -match glob -result {*512 are needed*}

test model-samples-garbled {a garbled samples file fails} -body {
    set path [makeFile "time bank out_ia_p\n1e-6 0 x\n2e-6 1 0.5\n" garbled.dat $scratch]
    model::read_samples $path 0 1
} -returnCodes error -match glob -result {*not a number*}

# The model itself: without Cp, a3 and output resistance, and with a unit
# follower, it must give the ideal sinc gain sqrt(2)*8*Gm*Tf/(pi*Cs)

test model-ideal-gain {the ideal model reads the formula's gain} -body {
    set folder [file join $scratch ideal]
    file mkdir $folder
    set parameters {GM 0.025 A3 0 ROUT 1e12 CP 1e-18 CS 2.3e-12 CS_HOLD 2.3e-12 RON 0
        READOUT_GAIN 1.0 READOUT_LEVEL 0.5 HOLD_SHIFT 0.5}
    set program [model::compile $parameters [file join $folder tb.vvp]]
    set start 1.2e-6
    set stop [expr {$start + 70 * $iq::window_s}]
    model::simulate $program $folder [list [list 1.1e-6 $stop 437.31e6 2.5e-4 0.0]] $stop \
        -table [file join $folder beat.dat] -table_from 1.19e-6
    set gain [model::record_gain [waveform::read_table [file join $folder beat.dat]] $start 64 437.31e6]
    set ideal [iq::db [expr {sqrt(2.0) * 8 * 0.025 * $iq::tap_s / (acos(-1) * 2.3e-12)}]]
    near [dict get $gain gain_db] $ideal 0.05
} -result 1

cleanupTests
