#!/usr/bin/env tclsh
# Figures of the frontend bench, from the table that its deck writes

source [file join [file dirname [info script]] iq.tcl]

namespace eval frontend {
    # Three beats, as driven by bench/frontend.sp: start of each tone segment (s),
    # tone (Hz) and available power (dBm). Samples start two windows and a
    # little into a segment, so that no window straddles a change of tone.
    variable beats {
        {190e-9       437.31e6 -60}
        {496.4174e-9  654.27e6 -40}
        {803.6303e-9  437.31e6 -28}
    }
    variable guard_s 9.5e-9
}

# All figures from one table, as a dict. With two beats (the mismatch deck)
# only gain and rejection are formed.
proc frontend::analyse {table {count 3}} {
    variable beats
    variable guard_s
    set times [waveform::column $table time]
    set instants [iq::read_instants $times [waveform::column $table v(bank)]]
    set pin [waveform::column $table v(rf_in)]
    set source [waveform::column $table v(emf)]
    set beat_span [expr {$iq::samples_per_beat * $iq::window_s}]

    # held nodes and outputs of each bank, and each output's sink Vdsat
    set held {}
    set outputs {}
    set vdsat {}
    foreach bank {a b} {
        foreach name {i q} {
            foreach side {p n} {
                dict lappend held $bank "v(xcore.top_${name}${bank}_${side})"
                dict lappend outputs $bank "v(out_${name}${bank}_${side})"
                dict set vdsat "v(out_${name}${bank}_${side})" "sink_vdsat_${name}${bank}_${side}"
            }
        }
    }

    set index 0
    foreach beat [lrange $beats 0 [expr {$count - 1}]] {
        lassign $beat start frequency level
        set first [expr {$start + $guard_s}]
        # The level is the source's available power, so the 50 ohm source's EMF is
        # checked. The pin itself may sit up to 3.3 dB lower where S11 meets -10 dB.
        set emf [waveform::tone_amplitude $times $source $frequency $first [expr {$first + $beat_span}]]
        set expected [expr {2.0 * sqrt(2.0 * 50.0 * 1e-3 * pow(10.0, $level / 10.0))}]
        if {abs([iq::db [expr {$emf / $expected}]]) > 0.1} {
            error "frontend: source amplitude [format %.4g $emf] V at [format %.5g $frequency] Hz is not the planned $level dBm"
        }
        set amplitude [waveform::tone_amplitude $times $pin $frequency $first [expr {$first + $beat_span}]]
        set samples [iq::beat_samples $table $instants $first "v(out_"]
        set top [iq::beat_samples $table $instants $first "v(xcore.top_"]
        set gain($index) [iq::db [expr {[iq::magnitude_rms $samples] / $amplitude}]]
        set bin($index) [iq::db [expr {[iq::positive_bin $samples] / $amplitude}]]
        set top_gain($index) [iq::db [expr {[iq::magnitude_rms $top] / $amplitude}]]
        set read [iq::beat_instants $instants $first]
        set headroom($index) [lindex [iq::headroom $table $read $outputs $vdsat] 0]
        lassign [iq::common_mode_drift $table $read $held] drift($index) common_mode($index)
        incr index
    }

    set figures [dict create]
    dict set figures gain_db $gain(0)
    dict set figures rejection_db [expr {$gain(0) - $gain(1)}]
    dict set figures gain_bin_db $bin(0)
    dict set figures rejection_bin_db [expr {$bin(0) - $bin(1)}]
    dict set figures top_gain_db $top_gain(0)
    dict set figures top_rejection_db [expr {$top_gain(0) - $top_gain(1)}]

    # every beat's outputs in range and its held common mode still
    for {set index 0} {$index < $count} {incr index} {
        set beat [expr {$index + 1}]
        dict set figures headroom_beat${beat}_mv [expr {1e3 * $headroom($index)}]
        dict set figures cm_drift_beat${beat}_mv [expr {1e3 * $drift($index)}]
        dict set figures held_cm_beat${beat}_v $common_mode($index)
        lappend headrooms $headroom($index)
        lappend drifts $drift($index)
    }
    dict set figures headroom_min_mv [expr {1e3 * [tcl::mathfunc::min {*}$headrooms]}]
    dict set figures cm_drift_max_mv [expr {1e3 * [tcl::mathfunc::max {*}$drifts]}]
    if {$count < 3} {
        return $figures
    }
    dict set figures compression_db [expr {$gain(2) - $gain(0)}]
    dict set figures gain_shortfall_db [expr {[iq::formula_gain_db] - $gain(0)}]
    dict set figures readout_loss_db [expr {$top_gain(0) - $gain(0)}]

    # headroom at -28 dBm, held by its own stretch row
    dict set figures headroom_mv [expr {1e3 * $headroom(2)}]

    # each bank edge leads the end of its bank's hold by one tap
    set bank_values [waveform::column $table v(bank)]
    set threshold [expr {0.5 * ([tcl::mathfunc::min {*}$bank_values] + [tcl::mathfunc::max {*}$bank_values])}]
    set leads {}
    foreach {bank_direction lift} {fall v(xcore.lift_a) rise v(xcore.lift_b)} {
        set lift_values [waveform::column $table $lift]
        set lift_threshold [expr {0.5 * ([tcl::mathfunc::min {*}$lift_values] + [tcl::mathfunc::max {*}$lift_values])}]
        set ends [waveform::crossings $times $lift_values $lift_threshold fall]
        foreach edge [waveform::crossings $times $bank_values $threshold $bank_direction] {
            foreach end $ends {
                if {$end > $edge} {
                    lappend leads [expr {$end - $edge}]
                    break
                }
            }
        }
    }
    if {[llength $leads] == 0} {
        error "frontend: no bank edge is followed by a hold end"
    }
    dict set figures bank_lead_min_ps [expr {1e12 * [tcl::mathfunc::min {*}$leads]}]
    dict set figures bank_lead_max_ps [expr {1e12 * [tcl::mathfunc::max {*}$leads]}]
    return $figures
}

# frontend.tcl ?-beats 2|3? ?TABLE?; without TABLE, frontend.dat in SIGNOFF_DIR
proc frontend::main {arguments} {
    set count 3
    if {[lindex $arguments 0] eq "-beats"} {
        set count [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
        if {$count ni {2 3}} {
            error "frontend: -beats takes 2 or 3, not '$count'"
        }
    }
    if {[llength $arguments] == 1} {
        set path [lindex $arguments 0]
    } elseif {[llength $arguments] == 0 && [info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) frontend.dat]
    } else {
        error "usage: frontend.tcl ?-beats 2|3? TABLE (or SIGNOFF_DIR set)"
    }
    set figures [analyse [waveform::read_table $path] $count]
    dict for {name value} $figures {
        puts [format "%s = %.4f" $name $value]
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {frontend::main $argv} message]} {
        puts stderr "frontend: $message"
        exit 1
    }
}
