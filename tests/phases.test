package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts phases.tcl]
source [file join $root tests cases phase_table.tcl]

set phases_scratch [makeDirectory phases_cases]

proc phase_figures {name args} {
    set path [file join $::phases_scratch $name.dat]
    phase_table::write $path {*}$args
    return [phases::analyse [waveform::read_table $path]]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# With the threshold at half swing every phase is one tap (576.1 ps) less
# the gap wide.

test phases-gap {an even gap between all phases is read at the threshold} -body {
    set result [phase_figures even -gap 20e-12]
    list [near [dict get $result gap_min_ps] 20.0 0.5] [near [dict get $result gap_max_ps] 20.0 0.5] \
        [near [dict get $result overlap_max_ps] 0.0 1e-9] [near [dict get $result width_min_ps] 556.1 0.5]
} -result {1 1 1 1}

test phases-overlap {a negative gap is an overlap} -body {
    set result [phase_figures overlap -gap -30e-12]
    list [near [dict get $result gap_min_ps] -30.0 0.5] [near [dict get $result overlap_max_ps] 30.0 0.5]
} -result {1 1}

test phases-late-gate {one late gate overlaps the next phase and widens the gap before it} -body {
    set result [phase_figures late -gap 20e-12 -late {g_b1 50e-12}]
    list [near [dict get $result gap_min_ps] -30.0 0.5] [near [dict get $result gap_max_ps] 70.0 0.5]
} -result {1 1}

test phases-threshold {a higher threshold narrows the phases and widens the gaps} -body {
    # at 1.35 V of 1.8 V each edge is read 20 ps further in
    set result [phase_figures high -gap 20e-12 -threshold 1.35]
    list [near [dict get $result gap_min_ps] 60.0 0.5] [near [dict get $result width_min_ps] 516.1 0.5]
} -result {1 1}

# 80 ps edges over 1.8 V cross 0.45 V 20 ps further out than 0.9 V, so a
# 20 ps gap at half swing becomes a 20 ps overlap there.
test phases-swing-low {a lower source narrows the gap into an overlap} -body {
    set result [phase_figures swing_low -gap 20e-12 -low 0.45 -high 1.35]
    list [near [dict get $result gap_low_ps] -20.0 0.5] [near [dict get $result gap_high_ps] 60.0 0.5] \
        [near [dict get $result gap_swing_min_ps] -20.0 0.5] [near [dict get $result gap_min_ps] 20.0 0.5]
} -result {1 1 1 1}

test phases-swing-order {the least swing gap is found whichever point holds it} -body {
    set result [phase_figures swing_swapped -gap 20e-12 -low 1.35 -high 0.45]
    list [near [dict get $result gap_low_ps] 60.0 0.5] [near [dict get $result gap_swing_min_ps] -20.0 0.5]
} -result {1 1}

test phases-swing-missing {a table without the swing thresholds fails} -body {
    set path [file join $::phases_scratch plain.dat]
    phase_table::write $path
    set table [waveform::read_table $path]
    dict set table names [lreplace [dict get $table names] 2 2 threshold_gone]
    phases::analyse $table
} -returnCodes error -match glob -result "*no column threshold_low*"

test phases-too-few {a run with too few phases after the start fails} -body {
    phase_figures short -stop 40e-9
} -returnCodes error -match glob -result "*two bank cycles need 16"

test phases-no-phase {a threshold above the swing finds no phase} -body {
    phase_figures stuck -threshold 2.0
} -returnCodes error -match glob -result "*only 0 integration phases*"

cleanupTests
