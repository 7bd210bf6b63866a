package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts shortfall.tcl]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Complex numbers as {re im}, for the steady state below
proc cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc cscale {k a} { list [expr {$k * [lindex $a 0]}] [expr {$k * [lindex $a 1]}] }
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc cdiv {a b} {
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    cscale [expr {1.0 / $norm}] [cmul $a [list $br [expr {-$bi}]]]
}

# Loss to iout's capacitance (cp of Cs) with the tone exactly at the LO, from
# the steady state of one window: every window then repeats, so the last tap's
# iout of the window before equals this one's, u(-1) = u7. A tap's charge is
# the imaginary part of X j^k with X = (j - 1)/(j omega). Each u(k) is kept as
# A u7 + B, and u7 = B7 / (1 - A7) closes the window.
proc steady_loss_db {cp} {
    set alpha [expr {1.0 / (1.0 + $cp)}]
    set beta [expr {$cp / (1.0 + $cp)}]
    set omega [expr {2.0 * acos(-1) * 433.92e6}]
    set x [cdiv {-1.0 1.0} [list 0.0 $omega]]
    set phasor {1.0 0.0}
    for {set k 0} {$k < 8} {incr k} {
        lappend charge [cscale $alpha [cmul $x $phasor]]
        set phasor [cmul $phasor {0.0 1.0}]
    }
    set previous [list {1.0 0.0} {0.0 0.0}]
    for {set k 0} {$k < 8} {incr k} {
        lassign $previous a b
        set a [cscale $beta $a]
        set b [cadd [cscale $beta $b] [lindex $charge $k]]
        if {$k >= 4} {
            lassign $u([expr {$k - 4}]) held_a held_b
            set a [cadd $a [cscale $alpha $held_a]]
            set b [cadd $b [cscale $alpha $held_b]]
        }
        set u($k) [list $a $b]
        set previous $u($k)
    }
    lassign $u(7) a7 b7
    set last [cdiv $b7 [cadd {1.0 0.0} [cscale -1.0 $a7]]]
    for {set k 0} {$k < 8} {incr k} {
        lassign $u($k) a b
        set value($k) [lindex [cadd [cmul $a $last] $b] 1]
    }
    set i [expr {$value(4) - $value(6)}]
    set q [expr {$value(5) - $value(7)}]
    if {$cp == 0} {
        return [expr {hypot($i, $q)}]
    }
    return [iq::db [expr {[steady_loss_db 0.0] / hypot($i, $q)}]]
}

# Loss to Rout*Cs = tau windows with the tone at the LO and no Cp: a
# capacitor leaks only over its own two taps, one LO period apart, so it
# holds r (1 + exp(-a)) / 2 of the ideal charge, a = Tf/tau, where r is a
# tap's charge weighted by exp(-(Tf - t)/tau) over its plain charge:
# r = j omega (j - exp(-a)) / ((j omega + 1/tau)(j - 1)) with omega Tf = pi/2.
proc leak_loss_db {tau} {
    set a [expr {1.0 / (8.0 * $tau)}]
    set numerator [cmul [list 0.0 [expr {acos(-1) / 2.0}]] [list [expr {-exp(-$a)}] 1.0]]
    set denominator [cmul [list $a [expr {acos(-1) / 2.0}]] {-1.0 1.0}]
    set ratio [cdiv $numerator $denominator]
    set kept [expr {hypot([lindex $ratio 0], [lindex $ratio 1]) * (1.0 + exp(-$a)) / 2.0}]
    return [expr {-20.0 * log10($kept)}]
}

test formula-nominal {the formula at 25 mS and 2.3 pF gives 27.06 dB} -body {
    near [shortfall::formula_db 25e-3 2.3e-12] 27.06 0.01
} -result 1

test formula-corner {the formula at 30.0 mS and 2.298 pF gives 28.66 dB} -body {
    near [shortfall::formula_db 30.0e-3 2.298e-12] 28.66 0.01
} -result 1

test formula-zero {a zero Gm has no formula gain} -body {
    shortfall::formula_db 0 2.3e-12
} -returnCodes error -match glob -result "*positive Gm and Cs*"

test ideal-no-loss {no iout capacitance and no leak lose nothing} -body {
    list [near [shortfall::sharing_db 437.31e6 0.0 2.3e-12] 0.0 1e-9] \
        [near [shortfall::ideal_loss_db 437.31e6 0.0 inf] 0.0 1e-9]
} -result {1 1}

# The steady state gives 0.520 dB at 4% and 1.293 dB at 10% at the LO; the
# gain tone, 3.39 MHz off it, loses 0.534 and 1.327 dB.
test sharing-4 {Cp of 4% of Cs at the LO loses what the steady state gives} -body {
    set steady [steady_loss_db 0.04]
    list [near $steady 0.520 0.002] [near [shortfall::ideal_loss_db 433.92e6 0.04 inf] $steady 0.002]
} -result {1 1}

test sharing-10 {Cp of 10% of Cs at the LO loses what the steady state gives} -body {
    set steady [steady_loss_db 0.10]
    list [near $steady 1.293 0.002] [near [shortfall::ideal_loss_db 433.92e6 0.10 inf] $steady 0.002]
} -result {1 1}

test sharing-farads {the sharing loss takes iout's capacitance and Cs in farads} -body {
    near [shortfall::sharing_db 437.31e6 92e-15 2.3e-12] [shortfall::ideal_loss_db 437.31e6 0.04 inf] 1e-9
} -result 1

# Rejection of an ideal sampler in the +3.39 MHz bin, typed in from the
# design review: 37.4 dB at Cp 0, 31.5 dB at 4% and 26.5 dB at 10% of Cs
proc bin_rejection {cp} {
    set gain [iq::positive_bin [shortfall::ideal_samples 437.31e6 $cp inf]]
    set image [iq::positive_bin [shortfall::ideal_samples 654.27e6 $cp inf]]
    return [iq::db [expr {$gain / $image}]]
}

test sharing-rejection {the sampler with Cp rejects 654.27 MHz as the design review's} -body {
    list [near [bin_rejection 0.0] 37.4 0.2] [near [bin_rejection 0.04] 31.5 0.2] [near [bin_rejection 0.10] 26.5 0.2]
} -result {1 1 1}

test leak-1 {Rout*Cs of one window at the LO: 1.062 dB} -body {
    set expected [leak_loss_db 1.0]
    list [near $expected 1.062 0.001] [near [shortfall::ideal_loss_db 433.92e6 0.0 1.0] $expected 0.002]
} -result {1 1}

test leak-10 {Rout*Cs of ten windows at the LO: 0.108 dB} -body {
    set expected [leak_loss_db 10.0]
    list [near $expected 0.108 0.001] [near [shortfall::ideal_loss_db 433.92e6 0.0 10.0] $expected 0.001]
} -result {1 1}

test leak-infinite {an infinite Rout loses nothing} -body {
    near [shortfall::ideal_loss_db 437.31e6 0.0 inf] 0.0 1e-12
} -result 1

test leak-ohms {the Rout loss takes ohms and farads: 46.1 kohm on 1 pF is ten windows} -body {
    set window [expr {8.0 * $iq::tap_s}]
    near [shortfall::rout_db 433.92e6 [expr {10.0 * $window / 1e-12}] 1e-12] [leak_loss_db 10.0] 0.001
} -result 1

test loss-order {more Cp and a shorter Rout*Cs lose more} -body {
    list [expr {[shortfall::sharing_db 437.31e6 0.1e-12 2.3e-12] > [shortfall::sharing_db 437.31e6 0.05e-12 2.3e-12]}] \
        [expr {[shortfall::rout_db 437.31e6 20e3 2.3e-12] > [shortfall::rout_db 437.31e6 80e3 2.3e-12]}]
} -result {1 1}

test bad-cp {a negative iout capacitance fails} -body {
    shortfall::ideal_samples 437.31e6 -0.1 inf
} -returnCodes error -match glob -result "*zero or more*"

test bad-tau {a garbled Rout*Cs fails} -body {
    shortfall::ideal_samples 437.31e6 0.0 1x
} -returnCodes error -match glob -result "*positive number of windows*"

test bad-rout {a zero Rout fails} -body {
    shortfall::rout_db 437.31e6 0 2.3e-12
} -returnCodes error -match glob -result "*must be positive*"

cleanupTests
