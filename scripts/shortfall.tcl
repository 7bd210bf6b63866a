# Gain formula and the ideal charge sampler's losses to iout's capacitance
# and the LNTA's output resistance

source [file join [file dirname [info script]] iq.tcl]

namespace eval shortfall {
    # windows run before the I/Q samples are taken, and windows read
    variable settle_windows 4
    variable read_windows 64
}

# sqrt(2) N Gm Tf / (pi Cs) in dB, Gm in S and Cs in F
proc shortfall::formula_db {gm cs} {
    if {$gm <= 0 || $cs <= 0} {
        error "shortfall: the formula needs a positive Gm and Cs, not $gm S and $cs F"
    }
    set linear [expr {sqrt(2.0) * 8 * $gm * $iq::tap_s / (acos(-1) * $cs)}]
    return [expr {20.0 * log10($linear)}]
}

# I/Q samples {time i q} of an ideal sampler driven by a unit sine current at
# frequency, with Cs = 1. Each capacitor takes its bank's taps as in the
# product (I+, Q+, I-, Q- twice a window) and is discharged before its window.
# cp is iout's capacitance over Cs: the charge that it holds at the end of a
# tap is shared with the next tap's capacitor. tau is the LNTA's Rout*Cs in
# windows ("inf" for none): a capacitor leaks through Rout while it is
# connected.
proc shortfall::ideal_samples {frequency cp tau} {
    variable settle_windows
    variable read_windows
    if {![string is double -strict $cp] || $cp < 0} {
        error "shortfall: iout capacitance over Cs must be zero or more, not '$cp'"
    }
    if {$tau ne "inf" && (![string is double -strict $tau] || $tau <= 0)} {
        error "shortfall: Rout*Cs must be a positive number of windows or inf, not '$tau'"
    }
    set tap $iq::tap_s
    set omega [expr {2.0 * acos(-1) * $frequency}]

    # leak rate s = 1/tau on the node capacitance Cs + Cp
    if {$tau eq "inf"} {
        set rate 0.0
    } else {
        set rate [expr {1.0 / ($tau * 8.0 * $tap * (1.0 + $cp))}]
    }
    set decay [expr {exp(-$rate * $tap)}]
    set norm [expr {$rate * $rate + $omega * $omega}]

    foreach bank {0 1} {
        foreach capacitor {0 1 2 3} {
            set held($bank,$capacitor) 0.0
        }
    }
    set iout 0.0
    set samples {}
    set windows [expr {$settle_windows + $read_windows}]
    for {set n 0} {$n < 8 * $windows} {incr n} {
        set window [expr {$n / 8}]
        set bank [expr {$window % 2}]
        set position [expr {$n % 8}]
        set capacitor [expr {$position % 4}]
        if {$position == 0} {
            foreach c {0 1 2 3} {
                set held($bank,$c) 0.0
            }
        }

        # charge sharing with iout, then the tap's charge with the leak
        set start [expr {($held($bank,$capacitor) + $cp * $iout) / (1.0 + $cp)}]
        set t0 [expr {$n * $tap}]
        set t1 [expr {$t0 + $tap}]
        set at_end [expr {$rate * sin($omega * $t1) - $omega * cos($omega * $t1)}]
        set at_start [expr {$rate * sin($omega * $t0) - $omega * cos($omega * $t0)}]
        set charge [expr {($at_end - $decay * $at_start) / $norm}]
        set value [expr {$start * $decay + $charge / (1.0 + $cp)}]
        set held($bank,$capacitor) $value
        set iout $value

        if {$position == 7 && $window >= $settle_windows} {
            set i [expr {$held($bank,0) - $held($bank,2)}]
            set q [expr {$held($bank,1) - $held($bank,3)}]
            lappend samples [list $t1 $i $q]
        }
    }
    return $samples
}

# Gain of the ideal sampler in dB against the same sampler with no iout
# capacitance and no leak, read as the bench reads it (I/Q magnitude)
proc shortfall::ideal_loss_db {frequency cp tau} {
    set reference [iq::magnitude_rms [ideal_samples $frequency 0.0 inf]]
    set actual [iq::magnitude_rms [ideal_samples $frequency $cp $tau]]
    return [iq::db [expr {$reference / $actual}]]
}

# Loss of charge sharing on iout: iout's capacitance against Cs (F, F)
proc shortfall::sharing_db {frequency cp cs} {
    if {$cs <= 0} {
        error "shortfall: Cs must be positive, not $cs F"
    }
    return [ideal_loss_db $frequency [expr {double($cp) / $cs}] inf]
}

# Loss of the LNTA's output resistance: Rout against Cs over the window (ohm, F)
proc shortfall::rout_db {frequency rout cs} {
    if {$rout <= 0 || $cs <= 0} {
        error "shortfall: Rout and Cs must be positive, not $rout ohm and $cs F"
    }
    set window [expr {8.0 * $iq::tap_s}]
    return [ideal_loss_db $frequency 0.0 [expr {$rout * $cs / $window}]]
}
