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

# the ideal sampler's small-signal figures: no Cp, an Rout far beyond the window
set ideal_small {gm_ms 25.0 cs_pf 2.3 iout_cp_ff 0.0 rout_kohm 1e12}

proc figures {path {small {}}} {
    if {$small eq ""} {
        set small $::ideal_small
    }
    return [frontend::analyse [waveform::read_table $path] 3 $small]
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
    set result [figures [case ideal]]
    set shortfall [dict get $result gain_shortfall_db]
    list [expr {$shortfall > -0.01 && $shortfall < 0.1}] [near [dict get $result gain_formula_db] 27.06 0.01] \
        [near [dict get $result shortfall_sharing_db] 0.0 1e-6] [near [dict get $result shortfall_rout_db] 0.0 1e-6] \
        [near [dict get $result shortfall_rest_db] $shortfall 1e-6]
} -result {1 1 1 1 1}

# The same sampler with 4% of Cs on iout reads 0.534 dB lower, and the split
# puts all of it on charge sharing.
test shortfall-sharing {a sampler with Cp of 4% of Cs is short by its sharing loss} -body {
    set ideal [figures [case ideal]]
    set result [figures [case shared -cp 0.04] {gm_ms 25.0 cs_pf 2.3 iout_cp_ff 92.0 rout_kohm 1e12}]
    list [near [expr {[dict get $ideal gain_db] - [dict get $result gain_db]}] 0.534 0.01] \
        [near [dict get $result shortfall_sharing_db] 0.534 0.005] \
        [near [dict get $result shortfall_rest_db] [dict get $ideal shortfall_rest_db] 0.01]
} -result {1 1 1}

test shortfall-parts {the parts of the shortfall add up to it} -body {
    set result [figures [case ideal] {gm_ms 30.0 cs_pf 2.298 iout_cp_ff 120.0 rout_kohm 20.0}]
    set sum 0.0
    foreach part {readout sharing rout rest} {
        set sum [expr {$sum + [dict get $result shortfall_${part}_db]}]
    }
    list [near [dict get $result gain_formula_db] 28.66 0.01] [near $sum [dict get $result gain_shortfall_db] 1e-9] \
        [expr {[dict get $result shortfall_rout_db] > 0.1}]
} -result {1 1 1}

test shortfall-missing {three beats without the small-signal figures fail} -body {
    frontend::analyse [waveform::read_table [case ideal]] 3 {gm_ms 25.0 cs_pf 2.3 rout_kohm 50}
} -returnCodes error -match glob -result "*no small-signal figure iout_cp_ff*"

test shortfall-garbled {a small-signal figure that is not a number fails} -body {
    figures [case ideal] {gm_ms 25.0 cs_pf nan iout_cp_ff 90 rout_kohm 50}
} -returnCodes error -match glob -result "*cs_pf is 'nan'*"

test small-signal-file {the deck's small-signal lines are read back} -body {
    set path [makeFile "gm_ms = 30.01\ncs_pf = 2.298\niout_cp_ff = 122.5\nrout_kohm = 72.6\n" small_signal.txt $scratch]
    frontend::read_figures $path
} -result {gm_ms 30.01 cs_pf 2.298 iout_cp_ff 122.5 rout_kohm 72.6}

test small-signal-garbled {a small-signal line without a number fails} -body {
    set path [makeFile "gm_ms = 30.01\ncs_pf = \n" small_bad.txt $scratch]
    frontend::read_figures $path
} -returnCodes error -match glob -result "*not a figure"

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
    list [near [dict get $result rejection_db] 36.7 0.2] [dict exists $result compression_db] \
        [dict exists $result gain_shortfall_db]
} -result {1 0 0}

test bad-beat-count {a beat count other than 2 or 3 is refused} -body {
    frontend::main {-beats 4 folder}
} -returnCodes error -match glob -result "*takes 2 or 3*"

# A swing table: iout is 0.5 V until 800 ns, then swings by 0.3 V at 10 MHz
# with its highest point (0.80 V) at 825 ns and its lowest (0.20 V) at 875 ns.
# MC's margin follows iout, ML2's falls against it, and MC's current is
# 400 uA less 300 uA of the swing's current. -dip puts one point of MC's
# margin at a given value. The highest gate is at 1.62 V, but for -handover
# {from to step}, where it is at 0 and iout steps by a further step.
proc swing_table {args} {
    array set option {-start 800e-9 -stop 900e-9 -dip {} -handover {}}
    array set option $args
    set rows {}
    for {set n 0} {$n <= 2000} {incr n} {
        set time [expr {700e-9 + $n * ($option(-stop) - 700e-9) / 2000.0}]
        set phase [expr {2.0 * acos(-1) * 10e6 * max(0.0, $time - $option(-start))}]
        set swing [expr {$time < $option(-start) ? 0.0 : 0.3 * sin($phase)}]
        set iout [expr {0.5 + $swing}]
        set mc [expr {0.1 + $swing}]
        set ml2 [expr {0.15 - $swing}]
        if {[llength $option(-dip)] == 2 && abs($time - [lindex $option(-dip) 0]) < 1e-12} {
            set mc [lindex $option(-dip) 1]
        }
        set gate 1.62
        if {[llength $option(-handover)] == 3} {
            lassign $option(-handover) from to step
            if {$time >= $from && $time <= $to} {
                set gate 0.0
                set iout [expr {$iout + $step}]
                set mc [expr {$mc + $step}]
                set ml2 [expr {$ml2 - $step}]
            }
        }
        lappend rows [list $time $iout $mc $ml2 [expr {400e-6 - 1e-3 * $swing}] $gate]
    }
    return [dict create names {time v(xcore.iout) mc_margin ml2_margin mc_id gate_high} rows $rows]
}

# A switch copy whose threshold rises from 0.7 V by 0.1 V per volt of source,
# with its gate at 1.62 V; 10 mV across it drives 40 uA at 0.2 V and 10 uA
# at 0.8 V, so Ron is 250 ohm and 1 kohm there.
set switch_table [dict create names {source vth id gate} rows {
    {0.1 0.71 45e-6 1.62} {0.2 0.72 40e-6 1.62} {0.5 0.75 25e-6 1.62} {0.8 0.78 10e-6 1.62} {1.2 0.82 1e-6 1.62}
}]

test swing-extremes {margins, overdrive and Ron are read at iout's lowest and highest points} -body {
    set result [frontend::swing [swing_table] $switch_table 800e-9]
    lmap name {mc_margin_low_mv mc_margin_high_mv ml2_margin_low_mv ml2_margin_high_mv
        switch_overdrive_low_mv switch_overdrive_high_mv switch_ron_low_ohm switch_ron_high_ohm} {
        format %.1f [dict get $result $name]
    }
} -result {-200.0 400.0 450.0 -150.0 700.0 40.0 250.0 1000.0}

test swing-least {the least margins and MC's least current over the swing} -body {
    set result [frontend::swing [swing_table] $switch_table 800e-9]
    lmap name {mc_margin_min_mv ml2_margin_min_mv mc_id_min_ua mc_id_dc_ua mc_id_min_pct} {
        format %.1f [dict get $result $name]
    }
} -result {-200.0 -150.0 100.0 400.0 25.0}

test swing-least-early {a dip of MC's margin before the lowest point is found} -body {
    set table [swing_table -dip {810e-9 -0.3}]
    format %.1f [dict get [frontend::swing $table $switch_table 800e-9] mc_margin_min_mv]
} -result -300.0

test swing-least-late {a dip of MC's margin after the lowest point is found} -body {
    set table [swing_table -dip {890e-9 -0.3}]
    format %.1f [dict get [frontend::swing $table $switch_table 800e-9] mc_margin_min_mv]
} -result -300.0

test swing-before-start {a dip before the swing starts is not counted} -body {
    set table [swing_table -dip {750e-9 -0.3}]
    format %.1f [dict get [frontend::swing $table $switch_table 800e-9] mc_margin_min_mv]
} -result -200.0

# The table's points lie 0.1 ns apart, so with 824 to 826 ns in a handover the
# conducting points nearest the peak are 1.1 ns from it, where the swing is
# 0.3 * cos(2 pi 10 MHz 1.1 ns) = 0.29928 V.
test swing-handover-apart {a step in a handover is reported apart and leaves the rows' figures} -body {
    set result [frontend::swing [swing_table -handover {824e-9 826e-9 0.15}] $switch_table 800e-9]
    lmap name {mc_margin_high_mv ml2_margin_min_mv iout_conducting_max_v iout_handover_max_v
        handover_ml2_margin_min_mv} {
        format %.3f [dict get $result $name]
    }
} -result {399.284 -149.284 0.799 0.950 -300.000}

test swing-handover-low {a downward step in a handover at the lowest point gives the handover's least MC margin} -body {
    set result [frontend::swing [swing_table -handover {874e-9 876e-9 -0.15}] $switch_table 800e-9]
    lmap name {mc_margin_min_mv handover_mc_margin_min_mv iout_handover_min_v} {
        format %.3f [dict get $result $name]
    }
} -result {-199.284 -350.000 0.050}

test swing-no-conduction {a swing in which no switch conducts fails} -body {
    frontend::swing [swing_table -handover {0 1 0.0}] $switch_table 800e-9
} -returnCodes error -match glob -result "*no switch conducts*"

test swing-missing-gate {a table without the highest gate fails} -body {
    set table [swing_table]
    dict set table names {time v(xcore.iout) mc_margin ml2_margin mc_id gate}
    frontend::swing $table $switch_table 800e-9
} -returnCodes error -match glob -result "*no column gate_high*"

test swing-outside-table {iout beyond the switch table fails} -body {
    set narrow [dict create names {source vth id gate} rows {{0.3 0.73 35e-6 1.62} {0.6 0.76 20e-6 1.62}}]
    frontend::swing [swing_table] $narrow 800e-9
} -returnCodes error -match glob -result "*outside the switch table*"

test swing-missing-column {a table without MC's current fails} -body {
    set table [swing_table]
    dict set table names {time v(xcore.iout) mc_margin ml2_margin mc_current gate_high}
    frontend::swing $table $switch_table 800e-9
} -returnCodes error -match glob -result "*no column mc_id*"

test swing-short {a table that ends before the swing fails} -body {
    frontend::swing [swing_table -start 950e-9] $switch_table 950e-9
} -returnCodes error -match glob -result "*does not reach the swing*"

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
