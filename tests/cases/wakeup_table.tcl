# Writes a wake-up table of the deck's columns from exponential settlings, for
# the tests of scripts/wakeup.tcl

namespace eval wakeup_table {}

# options: -stop (s), -ready (s, a rise of ready), -tau_bias, -tau_lnta,
# -tau_vcm and -tau_cm (s, from pd falling at 21 ns), -ramp (relative change of
# ilnta a second, to the end), -isampler (A after ready), -cm_step (V held
# common mode away from final when ready rises, settling with -tau_cm),
# -ripple (relative ripple of ibias at the 108.48 MHz bank rate)
proc wakeup_table::write {path args} {
    array set option {
        -stop 1000e-9 -ready 708e-9 -tau_bias 30e-9 -tau_lnta 60e-9 -tau_vcm 40e-9
        -tau_cm 20e-9 -ramp 0.0 -isampler 15e-6 -cm_step 0.0 -ripple 0.0 -step 0.1e-9 -vdd 1.8
    }
    array set option $args
    set tpd 21e-9
    set channel [open $path w]
    puts $channel "time v(pd) v(ready) ibias ilnta vcm isampler held_cm"
    set steps [expr {int(round($option(-stop) / $option(-step)))}]
    for {set n 0} {$n <= $steps} {incr n} {
        set time [expr {$n * $option(-step)}]
        set pd [expr {$time < $tpd ? $option(-vdd) : 0.0}]
        set ready [expr {$time < $option(-ready) ? 0.0 : $option(-vdd)}]
        set since [expr {max(0.0, $time - $tpd)}]
        set ripple [expr {1.0 + $option(-ripple) * sin(2.0 * acos(-1) * 108.48e6 * $time)}]
        set ibias [expr {100e-6 * (1.0 - exp(-$since / $option(-tau_bias))) * $ripple}]
        set ilnta [expr {2.1e-3 * (1.0 - exp(-$since / $option(-tau_lnta))) * (1.0 + $option(-ramp) * $time)}]
        set vcm [expr {0.558 * (1.0 - exp(-$since / $option(-tau_vcm)))}]
        set isampler [expr {$time < $option(-ready) ? 0.0 : $option(-isampler)}]
        set after [expr {max(0.0, $time - $option(-ready))}]
        set held_cm [expr {0.45 + $option(-cm_step) * exp(-$after / $option(-tau_cm))}]
        puts $channel [join [lmap value [list $time $pd $ready $ibias $ilnta $vcm $isampler $held_cm] {format %.9e $value}] " "]
    }
    close $channel
}
