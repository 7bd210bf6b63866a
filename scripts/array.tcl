#!/usr/bin/env tclsh
# Figures of the array bench, read from the held top plates

source [file join [file dirname [info script]] frontend.tcl]

namespace eval array_bench {
    # The two beats of bench/array.sp. They start soon after clear, unlike the
    # frontend's, because the array is driven from an ideal current source
    # with no common-mode loop to wait for.
    variable beats {
        {40e-9        437.31e6 -60}
        {346.4174e-9  654.27e6 -40}
    }
}

# Gain and rejection of the two beats as the frontend reads them (I/Q
# magnitude at the read instants, I - jQ for the bin), from the columns named
# prefix plus ia_p) and so on.
proc array_bench::analyse {table {prefix "v("}} {
    variable beats
    set times [waveform::column $table time]
    set instants [iq::read_instants $times [waveform::column $table v(bank)]]
    set pin [waveform::column $table v(rf_in)]
    set beat_span [expr {$iq::samples_per_beat * $iq::window_s}]
    set index 0
    foreach beat $beats {
        lassign $beat start frequency level
        set first [expr {$start + $frontend::guard_s}]
        set amplitude [waveform::tone_amplitude $times $pin $frequency $first [expr {$first + $beat_span}]]
        set expected [expr {sqrt(2.0 * 50.0 * 1e-3 * pow(10.0, $level / 10.0))}]
        if {abs([iq::db [expr {$amplitude / $expected}]]) > 3.0} {
            error "array: pin amplitude [format %.4g $amplitude] V at [format %.5g $frequency] Hz is not the planned $level dBm"
        }
        set samples [iq::beat_samples $table $instants $first $prefix]
        set gain($index) [iq::db [expr {[iq::magnitude_rms $samples] / $amplitude}]]
        set bin($index) [iq::db [expr {[iq::positive_bin $samples] / $amplitude}]]
        incr index
    }
    return [dict create gain_db $gain(0) rejection_db [expr {$gain(0) - $gain(1)}] \
        gain_bin_db $bin(0) rejection_bin_db [expr {$bin(0) - $bin(1)}]]
}

# array.tcl ?TABLE?; without TABLE, array.dat in SIGNOFF_DIR
proc array_bench::main {arguments} {
    if {[llength $arguments] == 1} {
        set path [lindex $arguments 0]
    } elseif {[llength $arguments] == 0 && [info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) array.dat]
    } else {
        error "usage: array.tcl TABLE (or SIGNOFF_DIR set)"
    }
    dict for {name value} [analyse [waveform::read_table $path]] {
        puts [format "%s = %.4f" $name $value]
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {array_bench::main $argv} message]} {
        puts stderr "array: $message"
        exit 1
    }
}
