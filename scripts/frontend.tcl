#!/usr/bin/env tclsh
# Figures of the frontend bench, from the table that its deck writes

source [file join [file dirname [info script]] shortfall.tcl]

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

    # The -28 dBm tone starts here in both decks and runs to the end of the
    # table. Its DC reference for MC's current is the span just before it.
    variable swing_start_s 803.6303e-9
    variable swing_reference_s 100e-9
}

# All figures from one table, as a dict. With two beats (the mismatch deck)
# only gain, rejection and the held common mode are formed. With three, small
# holds the deck's small-signal figures (gm_ms, cs_pf, iout_cp_ff, rout_kohm)
# for the gain shortfall.
proc frontend::analyse {table {count 3} {small {}}} {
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
    dict set figures readout_loss_db [expr {$top_gain(0) - $gain(0)}]
    set figures [dict merge $figures [shortfall_split $small $gain(0) $top_gain(0)]]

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

# The gain formula at the corner's own Gm and Cs, the transistors' shortfall
# against it, and its parts: the readout (held top plates against outputs),
# charge sharing on iout and the LNTA's finite Rout, each the loss of an ideal
# sampler at the gain tone, and the rest.
proc frontend::shortfall_split {small gain top_gain} {
    foreach name {gm_ms cs_pf iout_cp_ff rout_kohm} {
        if {![dict exists $small $name]} {
            error "frontend: no small-signal figure $name for the gain shortfall"
        }
        set value [dict get $small $name]
        if {![regexp {^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$} $value] || $value < 0 || ($value == 0 && $name ne "iout_cp_ff")} {
            error "frontend: small-signal figure $name is '$value', not a positive number"
        }
        set $name $value
    }
    set frequency [lindex $frontend::beats 0 1]
    set cs [expr {1e-12 * $cs_pf}]
    set formula [shortfall::formula_db [expr {1e-3 * $gm_ms}] $cs]
    set total [expr {$formula - $gain}]
    set readout [expr {$top_gain - $gain}]
    set sharing [shortfall::sharing_db $frequency [expr {1e-15 * $iout_cp_ff}] $cs]
    set rout [shortfall::rout_db $frequency [expr {1e3 * $rout_kohm}] $cs]
    return [dict create \
        gain_formula_db $formula \
        gain_shortfall_db $total \
        shortfall_readout_db $readout \
        shortfall_sharing_db $sharing \
        shortfall_rout_db $rout \
        shortfall_rest_db [expr {$total - $readout - $sharing - $rout}]]
}

# Small-signal figures that the deck writes, one "name = value" a line
proc frontend::read_figures {path} {
    if {![file readable $path]} {
        error "frontend: no readable figures at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\w+)\s*=\s*([-+]?[0-9.]+([eE][-+]?[0-9]+)?)\s*$} $line -> name value]} {
            error "frontend: $path holds '$line', not a figure"
        }
        dict set figures $name $value
    }
    return $figures
}

# Linear interpolation in the switch table at source voltage volts. Returns
# {threshold drain_current}.
proc frontend::switch_at {switch volts} {
    set sources [waveform::column $switch source]
    set thresholds [waveform::column $switch vth]
    set currents [waveform::column $switch id]
    if {$volts < [lindex $sources 0] || $volts > [lindex $sources end]} {
        error "frontend: iout at [format %.3f $volts] V lies outside the switch table ([lindex $sources 0] to [lindex $sources end] V)"
    }
    return [list [waveform::value_at $sources $thresholds $volts] [waveform::value_at $sources $currents $volts]]
}

# The LNTA devices on iout and the integration switch under the -28 dBm
# swing, from start to the table's end. The rows read the intervals in which
# an integration switch conducts (the highest gate, gate_high, above 90% of
# the phase high level): MC's and ML2's Vds over Vdsat at iout's lowest and
# highest points and their least, MC's least current against its current
# before the swing, and the switch's overdrive (gate at the phase high level,
# source at iout) and Ron at both points. In the handovers between phases no
# switch conducts and the LNTA's current charges iout's own capacitance alone;
# iout's extremes and the cascodes' least margins there are given apart.
proc frontend::swing {table switch start} {
    variable swing_reference_s
    set times [waveform::column $table time]
    set iout [waveform::column $table v(xcore.iout)]
    set gates [waveform::column $table gate_high]
    set columns [dict create]
    foreach name {mc_margin ml2_margin mc_id} {
        dict set columns $name [waveform::column $table $name]
    }
    set gate [lindex [waveform::column $switch gate] 0]
    set conducting_level [expr {0.9 * $gate}]
    set drain_volts 10e-3

    set extremes [dict create conducting {} handover {}]
    set least [dict create conducting {} handover {}]
    set reference {}
    set index 0
    foreach time $times volts $iout gate_volts $gates {
        if {$time >= $start - $swing_reference_s && $time < $start} {
            lappend reference [lindex [dict get $columns mc_id] $index]
        }
        if {$time >= $start} {
            set part [expr {$gate_volts >= $conducting_level ? "conducting" : "handover"}]
            lassign [dict get $extremes $part] low high
            if {$low eq "" || $volts < [lindex $low 1]} {
                set low [list $index $volts]
            }
            if {$high eq "" || $volts > [lindex $high 1]} {
                set high [list $index $volts]
            }
            dict set extremes $part [list $low $high]
            dict for {name values} $columns {
                set value [lindex $values $index]
                if {![dict exists $least $part $name] || $value < [dict get $least $part $name]} {
                    dict set least $part $name $value
                }
            }
        }
        incr index
    }
    if {[dict get $extremes conducting] eq "" || [llength $reference] == 0} {
        error "frontend: the table does not reach the swing at [format %.4g $start] s with [format %.0f [expr {1e9 * $swing_reference_s}]] ns before it, or no switch conducts in it"
    }

    set figures [dict create]
    lassign [dict get $extremes conducting] low high
    foreach {point extreme} [list low $low high $high] {
        lassign $extreme index volts
        foreach name {mc_margin ml2_margin} {
            dict set figures ${name}_${point}_mv [expr {1e3 * [lindex [dict get $columns $name] $index]}]
        }
        lassign [switch_at $switch $volts] threshold current
        dict set figures switch_overdrive_${point}_mv [expr {1e3 * ($gate - $volts - $threshold)}]
        if {$current <= 0} {
            dict set figures switch_ron_${point}_ohm 1e9
        } else {
            dict set figures switch_ron_${point}_ohm [expr {$drain_volts / $current}]
        }
    }
    dict set figures iout_conducting_min_v [lindex $low 1]
    dict set figures iout_conducting_max_v [lindex $high 1]
    dict set figures mc_margin_min_mv [expr {1e3 * [dict get $least conducting mc_margin]}]
    dict set figures ml2_margin_min_mv [expr {1e3 * [dict get $least conducting ml2_margin]}]
    set dc [expr {[tcl::mathop::+ {*}$reference] / [llength $reference]}]
    if {$dc <= 0} {
        error "frontend: MC carries no current before the swing"
    }
    dict set figures mc_id_min_ua [expr {1e6 * [dict get $least conducting mc_id]}]
    dict set figures mc_id_dc_ua [expr {1e6 * $dc}]
    dict set figures mc_id_min_pct [expr {100.0 * [dict get $least conducting mc_id] / $dc}]

    # handovers
    if {[dict get $extremes handover] ne ""} {
        lassign [dict get $extremes handover] low high
        dict set figures iout_handover_min_v [lindex $low 1]
        dict set figures iout_handover_max_v [lindex $high 1]
        dict set figures handover_mc_margin_min_mv [expr {1e3 * [dict get $least handover mc_margin]}]
        dict set figures handover_ml2_margin_min_mv [expr {1e3 * [dict get $least handover ml2_margin]}]
        dict set figures handover_mc_id_min_pct [expr {100.0 * [dict get $least handover mc_id] / $dc}]
    }
    return $figures
}

# frontend.tcl ?-beats 2|3? ?FOLDER?; FOLDER (SIGNOFF_DIR without one) holds
# the deck's frontend.dat, switch.dat and, for three beats, small_signal.txt
proc frontend::main {arguments} {
    variable swing_start_s
    set count 3
    if {[lindex $arguments 0] eq "-beats"} {
        set count [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
        if {$count ni {2 3}} {
            error "frontend: -beats takes 2 or 3, not '$count'"
        }
    }
    if {[llength $arguments] == 1} {
        set folder [lindex $arguments 0]
    } elseif {[llength $arguments] == 0 && [info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        error "usage: frontend.tcl ?-beats 2|3? FOLDER (or SIGNOFF_DIR set)"
    }
    set table [waveform::read_table [file join $folder frontend.dat]]
    set small {}
    if {$count == 3} {
        set small [read_figures [file join $folder small_signal.txt]]
    }
    set figures [analyse $table $count $small]
    set switch [waveform::read_table [file join $folder switch.dat]]
    set figures [dict merge $figures [swing $table $switch $swing_start_s]]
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
