# Writes a wake-up table of the deck's columns from exponential settlings, for
# the tests of scripts/wakeup.tcl

namespace eval wakeup_table {}

# options: -stop (s), -ready (s, a rise of ready), -tau_bias, -tau_lnta,
# -tau_vcm (s, from pd falling at 21 ns), -ramp (relative change of ilnta a
# second, to the end), -isampler (A after ready), -cm_step (V, the held
# common mode away from final from ready on), -cm_hold (s, how long the step
# stays before it settles with -tau_cm), -ripple (relative ripple of ibias at
# the 108.48 MHz bank rate). A bank's four outputs carry the held common mode
# with I and Q on it during its hold and sit near the followers' cut-off
# otherwise.
proc wakeup_table::write {path args} {
    array set option {
        -stop 1000e-9 -ready 708e-9 -tau_bias 30e-9 -tau_lnta 60e-9 -tau_vcm 40e-9
        -tau_cm 20e-9 -cm_hold 0.0 -ramp 0.0 -isampler 15e-6 -cm_step 0.0 -ripple 0.0 -step 0.1e-9 -vdd 1.8
    }
    array set option $args
    set tpd 21e-9
    set tap [expr {1.0 / (4.0 * 433.92e6)}]
    set channel [open $path w]
    puts $channel "time v(pd) v(ready) ibias ilnta vcm isampler v(bank) v(out_ia_p) v(out_ia_n) v(out_qa_p) v(out_qa_n) v(out_ib_p) v(out_ib_n) v(out_qb_p) v(out_qb_n)"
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

        # held common mode, from ready on
        set after [expr {$time - $option(-ready)}]
        if {$after < 0.0} {
            set offset 0.0
        } elseif {$after < $option(-cm_hold)} {
            set offset $option(-cm_step)
        } else {
            set offset [expr {$option(-cm_step) * exp(-($after - $option(-cm_hold)) / $option(-tau_cm))}]
        }
        set held [expr {0.45 + $offset}]

        # bank high over taps 4 to 12 of each 16; bank A held over taps 9 to
        # 13, bank B over 1 to 5
        set position [expr {fmod($time / $tap, 16.0)}]
        set bank [expr {($position >= 4.0 && $position < 12.0) ? $option(-vdd) : 0.0}]
        set outputs {}
        foreach {bank_name from to} {a 9.0 13.0 b 1.0 5.0} {
            set holding [expr {$position >= $from && $position < $to}]
            set signal [expr {0.05 * sin(2.0 * acos(-1) * 3.39e6 * $time)}]
            foreach sign {1 -1 1 -1} {
                lappend outputs [expr {$holding ? $held + $sign * $signal : 0.024}]
            }
        }
        puts $channel [join [lmap value [list $time $pd $ready $ibias $ilnta $vcm $isampler $bank {*}$outputs] {format %.9e $value}] " "]
    }
    close $channel
}
