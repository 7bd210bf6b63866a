package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts frontend.tcl]
source [file join $root tests cases ideal_sampler.tcl]

# the bench's three tone segments, stopping at the next one's start
set segments {
    {190e-9       437.31e6 -60 496.4174e-9}
    {496.4174e-9  654.27e6 -40 803.6303e-9}
    {803.6303e-9  437.31e6 -28 1110.05e-9}
}
set stop 1110e-9
set scratch [makeDirectory frontend_cases]

proc case {name args} {
    global scratch segments stop
    set path [file join $scratch $name.dat]
    if {![file exists $path]} {
        ideal_sampler::write $path $segments $stop {*}$args
    }
    return $path
}

proc figures {path} {
    return [frontend::analyse [waveform::read_table $path]]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Figures typed in from the design review: an ideal 8-tap sampler with Gm 25 mS
# and Cs 2.3 pF gives 27.06 dB at 437.31 MHz and rejects 654.27 MHz by 37.4 dB
# in the +3.39 MHz bin of I - jQ. The image at -3.39 MHz is 0.41 of the bin for
# the rejected tone, so the I/Q magnitude rejects 0.7 dB less (36.7 dB).

test ideal-gain {ideal sampler gives the formula's gain by I/Q magnitude} -body {
    set result [figures [case ideal]]
    near [dict get $result gain_db] 27.06 0.1
} -result 1

test ideal-gain-bin {the +3.39 MHz bin of I - jQ holds the same gain} -body {
    near [dict get [figures [case ideal]] gain_bin_db] 27.06 0.1
} -result 1

test ideal-rejection-bin {ideal rejection read in the bin is 37.4 dB} -body {
    near [dict get [figures [case ideal]] rejection_bin_db] 37.4 0.2
} -result 1

test ideal-rejection-magnitude {I/Q magnitude counts the image, 0.7 dB less} -body {
    near [dict get [figures [case ideal]] rejection_db] 36.7 0.2
} -result 1

test ideal-compression {a linear sampler shows no compression} -body {
    near [dict get [figures [case ideal]] compression_db] 0.0 0.02
} -result 1

test ideal-readout {an ideal level shift costs no gain} -body {
    near [dict get [figures [case ideal]] readout_loss_db] 0.0 0.01
} -result 1

test ideal-shortfall {the ideal sampler falls short of the formula only by its sinc droop} -body {
    set shortfall [dict get [figures [case ideal]] gain_shortfall_db]
    expr {$shortfall > -0.01 && $shortfall < 0.1}
} -result 1

test half-gain {halving every held signal lowers the gain by 6.02 dB} -body {
    set full [dict get [figures [case ideal]] gain_db]
    set half [dict get [figures [case half -scale 0.5]] gain_db]
    near [expr {$full - $half}] 6.02 0.01
} -result 1

test half-rejection {a common scale leaves rejection alone} -body {
    near [dict get [figures [case half -scale 0.5]] rejection_db] 36.7 0.2
} -result 1

test conjugate-bin {a conjugated output reads the image: gain far below 0 dB} -body {
    set result [figures [case conjugate -conjugate 1]]
    expr {[dict get $result gain_bin_db] < 0.0 && [dict get $result rejection_bin_db] < 3.0}
} -result 1

test conjugate-magnitude {the I/Q magnitude is blind to conjugation} -body {
    near [dict get [figures [case conjugate -conjugate 1]] gain_db] 27.06 0.1
} -result 1

test bank-lead {each bank edge leads its hold end by one tap} -body {
    set result [figures [case ideal]]
    set tap_ps [expr {1e12 / (4.0 * 433.92e6)}]
    expr {[near [dict get $result bank_lead_min_ps] $tap_ps 45] && [near [dict get $result bank_lead_max_ps] $tap_ps 45]}
} -result 1

test headroom-first {the lowest output is found in the first column} -body {
    set base [dict get [figures [case ideal]] headroom_mv]
    set low [dict get [figures [case low_first -low_output out_ia_p]] headroom_mv]
    near [expr {$base - $low}] 200.0 0.5
} -result 1

test headroom-last {the lowest output is found in the last column} -body {
    set base [dict get [figures [case ideal]] headroom_mv]
    set low [dict get [figures [case low_last -low_output out_qb_n]] headroom_mv]
    near [expr {$base - $low}] 200.0 0.5
} -result 1

test headroom-order {the lowest of unequal columns wins in either order} -body {
    set table [dict create names {time x y vx vy} rows {{0 0.3 0.2 0.1 0.1} {1 0.4 0.5 0.1 0.1}}]
    set one [iq::headroom $table {{0.0 a}} {a {x y}} {x vx y vy}]
    set two [iq::headroom $table {{0.0 a}} {a {y x}} {x vx y vy}]
    list [format %.3f [lindex $one 0]] [lindex $one 1] [format %.3f [lindex $two 0]] [lindex $two 1]
} -result {0.100 y 0.100 y}

test headroom-bank {only the bank being read counts} -body {
    set table [dict create names {time xa xb v} rows {{0 0.5 0.1 0.1} {1 0.6 0.7 0.1}}]
    set result [iq::headroom $table {{0.0 a} {1.0 b}} {a xa b xb} {xa v xb v}]
    list [format %.3f [lindex $result 0]] [lindex $result 1]
} -result {0.400 xa}

test headroom-idle-bank {outputs of the integrating bank are not taken for headroom} -body {
    expr {[dict get [figures [case ideal]] headroom_mv] > 300.0}
} -result 1

test headroom-beats {every beat's headroom is printed, and the least of them} -body {
    set result [figures [case ideal]]
    set beats [lmap beat {1 2 3} {dict get $result headroom_beat${beat}_mv}]
    list [expr {[tcl::mathfunc::min {*}$beats] > 300.0}] \
        [near [dict get $result headroom_min_mv] [tcl::mathfunc::min {*}$beats] 1e-9] \
        [near [dict get $result headroom_mv] [lindex $beats 2] 1e-9]
} -result {1 1 1}

test headroom-own-vdsat {each output is held against its own sink's Vdsat} -body {
    set base [dict get [figures [case ideal]] headroom_min_mv]
    set raised [dict get [figures [case raised_vdsat -vdsat {out_qb_n 0.32}]] headroom_min_mv]
    near [expr {$base - $raised}] 200.0 0.5
} -result 1

test headroom-negative {an output under its sink's Vdsat gives a negative headroom} -body {
    set result [figures [case starved -vdsat {out_ia_n 0.9}]]
    list [expr {[dict get $result headroom_min_mv] < 0.0}] [expr {[dict get $result headroom_beat1_mv] < 0.0}]
} -result {1 1}

# The window's DC content of the -28 dBm tone moves the ideal common mode by
# 2.4 mV at 3.39 MHz, so the strong beat reads a little drift of its own.
test cm-still {an ideal sampler's held common mode stays put} -body {
    set result [figures [case ideal]]
    list [expr {[dict get $result cm_drift_beat1_mv] < 0.1}] [expr {[dict get $result cm_drift_max_mv] < 3.0}] \
        [near [dict get $result held_cm_beat1_v] 1.1 0.01]
} -result {1 1 1}

test cm-drift-first {a common-mode ramp over the first beat is read there alone} -body {
    # 100 mV a microsecond over the 286 ns between the first and last reads
    set result [figures [case drift_first -drift {190e-9 496e-9 1e5}]]
    list [near [dict get $result cm_drift_beat1_mv] 28.6 0.5] \
        [expr {[dict get $result cm_drift_beat2_mv] < 1.0}] \
        [near [dict get $result cm_drift_max_mv] [dict get $result cm_drift_beat1_mv] 1e-9]
} -result {1 1 1}

test cm-drift-two-beats {the mismatch deck's two beats give headroom and drift} -body {
    set result [frontend::analyse [waveform::read_table [case drift_first -drift {190e-9 496e-9 1e5}]] 2]
    list [dict exists $result headroom_min_mv] [dict exists $result headroom_beat3_mv] \
        [near [dict get $result cm_drift_max_mv] 28.6 0.5]
} -result {1 0 1}

test missing-vdsat {a table without the sinks' Vdsat fails} -body {
    set table [waveform::read_table [case ideal]]
    set names [dict get $table names]
    set index [lsearch -exact $names sink_vdsat_ib_p]
    dict set table names [lreplace $names $index $index sink_vdsat_gone]
    frontend::analyse $table
} -returnCodes error -match glob -result "*no column sink_vdsat_ib_p*"

test wrong-level {a pin at the wrong level is refused} -body {
    set path [file join $scratch wrong_level.dat]
    ideal_sampler::write $path {
        {190e-9       437.31e6 -50 496.4174e-9}
        {496.4174e-9  654.27e6 -40 803.6303e-9}
        {803.6303e-9  437.31e6 -28 1110.05e-9}
    } $stop
    figures $path
} -returnCodes error -match glob -result "*not the planned -60 dBm"

test low-input-impedance {a pin 3.2 dB under the plan is read when the source carries the plan} -body {
    set table [waveform::read_table [case ideal]]
    set index [lsearch -exact [dict get $table names] v(rf_in)]
    set rows {}
    foreach row [dict get $table rows] {
        lappend rows [lreplace $row $index $index [expr {0.69 * [lindex $row $index]}]]
    }
    dict set table rows $rows
    set low [frontend::analyse $table 2]
    set matched [frontend::analyse [waveform::read_table [case ideal]] 2]
    near [expr {[dict get $low gain_db] - [dict get $matched gain_db]}] 3.22 0.05
} -result 1

test two-beats {the mismatch deck's two beats give gain and rejection only} -body {
    set result [frontend::analyse [waveform::read_table [case ideal]] 2]
    list [near [dict get $result rejection_db] 36.7 0.2] [dict exists $result compression_db]
} -result {1 0}

test bad-beat-count {a beat count other than 2 or 3 is refused} -body {
    frontend::main {-beats 4 x.dat}
} -returnCodes error -match glob -result "*takes 2 or 3*"

test missing-table {a missing table fails} -body {
    waveform::read_table [file join $scratch no_such.dat]
} -returnCodes error -match glob -result "*no readable table*"

test garbled-number {a field that is not a number fails} -body {
    set path [makeFile "time v(a)\n0 1.0\n1e-9 1.0x\n" garbled.dat $scratch]
    waveform::read_table $path
} -returnCodes error -match glob -result "*not a number"

test short-row {a row with a missing field fails} -body {
    set path [makeFile "time v(a) v(b)\n0 1.0 2.0\n1e-9 1.0\n" short.dat $scratch]
    waveform::read_table $path
} -returnCodes error -match glob -result "*expected 3"

test missing-column {a table without the bank port fails} -body {
    set path [makeFile "time v(rf_in)\n0 0\n1e-9 0\n2e-9 0\n" nobank.dat $scratch]
    figures $path
} -returnCodes error -match glob -result "*no column v(bank)*"

test still-bank {a bank port that never toggles fails} -body {
    iq::read_instants {0 1 2} {0.9 0.9 0.9}
} -returnCodes error -match glob -result "*does not toggle*"

test crossings-direction {rising and falling crossings are told apart} -body {
    list [waveform::crossings {0 1 2 3} {0 1 0 1} 0.5 rise] [waveform::crossings {0 1 2 3} {0 1 0 1} 0.5 fall]
} -result {{0.5 2.5} 1.5}

cleanupTests
