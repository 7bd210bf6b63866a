package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts wakeup.tcl]
source [file join $root tests cases wakeup_table.tcl]

set wakeup_scratch [makeDirectory wakeup_cases]

proc wakeup_figures {name args} {
    set path [file join $::wakeup_scratch $name.dat]
    wakeup_table::write $path {*}$args
    return [wakeup::analyse [waveform::read_table $path]]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# An exponential comes within 1% of its final value ln(100) time constants
# after it starts, 0.138 us for 30 ns. Averaged over the 18.44 ns of two bank
# cycles it gets there later, at tau ln(100 (tau/W)(exp(W/tau) - 1)): 0.148 us
# for 30 ns, 0.194 us for 40 ns and 0.286 us for 60 ns.

test wakeup-settling {settling times are read from exponentials} -body {
    set result [wakeup_figures settle]
    list [near [dict get $result bias_us] 0.1478 0.002] [near [dict get $result lnta_us] 0.2858 0.002] \
        [near [dict get $result vcm_us] 0.1938 0.002] [near [dict get $result ready_us] 0.687 0.001]
} -result {1 1 1 1}

test wakeup-ready-sets {ready sets the wake-up time when everything settles before it} -body {
    set result [wakeup_figures settle]
    near [dict get $result wakeup_us] [dict get $result ready_us] 1e-9
} -result 1

test wakeup-slow-lnta {a slow LNTA sets the wake-up time} -body {
    # 140 ns reaches 1% of a final value that is itself 0.1% short: 0.640 us
    set result [wakeup_figures slow_lnta -tau_lnta 140e-9 -ready 500e-9]
    list [near [dict get $result wakeup_us] 0.640 0.003] [near [dict get $result ready_us] 0.479 0.001]
} -result {1 1}

test wakeup-ripple {a clock ripple of 20% on the bias current does not hold up its settling} -body {
    near [dict get [wakeup_figures ripple -ripple 0.2] bias_us] 0.1478 0.003
} -result 1

test wakeup-running-mean {the running mean of a ramp lags it by half the span} -body {
    set times {0 1 2 3 4 5 6}
    set means [wakeup::running_mean $times $times 2.0]
    list [lindex $means 1] [lindex $means 4] [lindex $means 6]
} -result {1 3.0 5.0}

test wakeup-final {settled values show no shift between the last two windows} -body {
    expr {[dict get [wakeup_figures settle] final_shift_pct] < 0.001}
} -result 1

test wakeup-still-moving {a current still ramping at the end shows its shift} -body {
    # 1% a microsecond over the 55.3 ns between the window centres: 0.055%
    set result [wakeup_figures moving -ramp 1e4]
    near [dict get $result final_shift_pct] 0.0548 0.002
} -result 1

test wakeup-sampler-current {the sampler current is the mean of the measured current after ready} -body {
    set result [wakeup_figures settle -isampler -32e-6]
    list [near [dict get $result sampler_dc_ua] -32.0 0.05] [near [dict get $result sampler_dc_final_ua] -32.0 0.01] \
        [near [dict get $result sampler_dc_shift_ua] 0.0 0.01]
} -result {1 1 1}

# The row wakeup_held_cm holds held_cm_ready_mv within 20 mV. A held common
# mode 40 mV off for the two bank cycles after ready must read 40 mV and fail
# the row; averaging all eight outputs at every instant read it near 10 mV,
# since each bank is held for a quarter of the time.
test wakeup-cm-step {a 40 mV held common-mode step at ready reads 40 mV} -body {
    set result [wakeup_figures cm_step -cm_step 0.04 -cm_hold 18.5e-9 -tau_cm 10e-9]
    list [near [dict get $result held_cm_ready_mv] 40.0 0.5] [expr {abs([dict get $result held_cm_ready_mv]) > 20.0}] \
        [near [dict get $result held_cm_final_v] 0.45 1e-4]
} -result {1 1 1}

test wakeup-cm-no-step {a held common mode at rest from ready on reads zero} -body {
    set result [wakeup_figures settle]
    list [near [dict get $result held_cm_ready_mv] 0.0 1e-6] [expr {abs([dict get $result held_cm_ready_mv]) <= 20.0}] \
        [near [dict get $result held_cm_final_v] 0.45 1e-6] [near [dict get $result held_cm_shift_mv] 0.0 1e-6]
} -result {1 1 1 1}

test wakeup-cm-step-down {a step below the final value reads negative} -body {
    near [dict get [wakeup_figures cm_down -cm_step -0.04 -cm_hold 18.5e-9 -tau_cm 10e-9] held_cm_ready_mv] -40.0 0.5
} -result 1

test wakeup-cm-idle-bank {the idle bank's outputs near cut-off are not read} -body {
    set result [wakeup_figures settle]
    expr {[dict get $result held_cm_final_v] > 0.4}
} -result 1

test wakeup-cm-no-bank {a bank port that never toggles fails} -body {
    set path [file join $::wakeup_scratch still_bank.dat]
    wakeup_table::write $path
    set table [waveform::read_table $path]
    set index [lsearch -exact [dict get $table names] v(bank)]
    set rows {}
    foreach row [dict get $table rows] {
        lappend rows [lreplace $row $index $index 0.0]
    }
    dict set table rows $rows
    wakeup::analyse $table
} -returnCodes error -match glob -result "*does not toggle*"

test wakeup-short-run {a run that ends too soon after ready fails} -body {
    wakeup_figures short -stop 780e-9
} -returnCodes error -match glob -result "*too soon for two final windows"

test wakeup-no-ready {a run in which ready never rises fails} -body {
    wakeup_figures no_ready -ready 2e-6
} -returnCodes error -match glob -result "*ready never goes high"

test wakeup-mean {the time-weighted mean handles uneven points and clipped ends} -body {
    near [wakeup::mean {0 1 3 4} {0 1 3 4} 0.5 3.5] 2.0 1e-12
} -result 1

test wakeup-mean-outside {a mean past the table's end fails} -body {
    wakeup::mean {0 1 2} {0 0 0} 1 3
} -returnCodes error -match glob -result "*no data*"

cleanupTests
