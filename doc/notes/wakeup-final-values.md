# Wake-up: final values and the sampler's current

The wake-up bench releases pd on the whole macro with both clocks running and
reads how long bias, the LNTA current and vcm take to come within 1% of their
final values, and when ready rises. The largest of these is wakeup_us. It also
reads the DC current into the sampler after ready. scripts/wakeup.tcl forms
every figure from the table that the deck writes.

## Measuring the sampler's current

The first cut estimated the sampler's DC current from the mean of iout over
vcm, taken as I*Tf/Cs. That ignores the switch resistance in series and uses
the nominal Cs at every corner. We now measure the current itself. What flows
into iout is the drain current of the load cascode ML2 less that of the
common-gate cascode MC. The clear dump switch is off after ready, and the
loop's sense resistor feeds a gate, so it carries no DC. sampler_dc_ua is the
time-weighted mean of that difference from ready to the end of the run.

## Showing that final values are final

The run now ends at 1000 ns, about 290 ns after ready. Final values are the
means over the last six bank cycles (55.3 ns), and the six cycles before them
give final_shift_pct, the largest relative change of bias, LNTA current and vcm
between the two spans. The project's row wakeup_final holds it to 0.5%, half
the settling band, so a settling time is never read against a value that is
still moving by more than that. Every average spans whole bank cycles, which
hold whole periods of every clock but clk16.

The held common mode is the mean of the eight outputs. held_cm_ready_mv is its
mean over the two bank cycles after ready less its final value, and the row
wakeup_held_cm holds it within 20 mV.

| Figure | Meaning |
|---|---|
| bias_us, lnta_us, vcm_us | Last instant outside 1% of final, of the running mean over two bank cycles, after pd falls |
| ready_us | ready rising after pd falls |
| wakeup_us | The largest of the four |
| final_shift_pct | Largest change of bias, LNTA and vcm between the last two spans of six cycles |
| sampler_dc_ua | ML2 drain current less MC's, mean from ready to the end |
| sampler_dc_final_ua, sampler_dc_shift_ua | The same over the last span, and its change from the span before |
| held_cm_final_v, held_cm_ready_mv, held_cm_shift_mv | Outputs' mean at the end, at ready less final, and its change between the spans |

## The bias current's clock ripple

At ss_cold on the extracted array the instantaneous drain current of the bias
device that the deck watches swings by up to 20% about its mean in the last
100 ns, with the clocks running. Read point by point, as the first cut did,
it was outside the 1% band somewhere in every stretch, so bias_us came out as
the last point of the run (0.979 us). Settling is now read on a running mean
over two bank cycles (18.44 ns), which holds whole periods of the 868, 434,
217 and 108 MHz clocks. The tests check that a 20% ripple at 108.48 MHz leaves
the settling time of an exponential unchanged and that the mean's lag is
accounted for.

## Results at ss_cold

`signoff sim wakeup --corner ss_cold` on commit 5d4987e (extracted array,
1000 ns), with its table read again by scripts/wakeup.tcl of commit 60e0179:

| Figure | Value |
|---|---|
| bias_us | 0.499 |
| lnta_us | 0.489 |
| vcm_us | 0.910 |
| ready_us | 0.688 |
| wakeup_us | 0.910 |
| final_shift_pct | 1.15 |
| sampler_dc_ua | 9.0 |
| sampler_dc_final_ua | 8.05 |
| held_cm_final_v | 0.039 |
| held_cm_ready_mv | -15.7 |
| CPU | 2122 s |

The sampler's measured current is 9.0 uA, inside the 20 uA of the row, where
the old estimate gave 32.8 uA on the schematic sampler (CI run of 718d7cf).

The final values are not final. vcm is still rising at the end of the run
(means over 100 ns spans, same table):

| Span (ns) | 300-400 | 500-600 | 700-800 | 900-950 | 950-1000 |
|---|---|---|---|---|---|
| vcm (V) | 0.221 | 0.376 | 0.388 | 0.410 | 0.414 |

Its target is 0.31 vdd, 0.502 V, so at 1 us vcm is still 90 mV short and
moving by 1.15% between the last two spans. wakeup_final fails, and the
0.910 us of wakeup_us is measured against a value that will still move, so it
is not a real settling time. This is the vcm buffer under the running
sampler's load (vcm_under_load on the pending list), made worse by the
extracted array, whose bottom plates draw more from vcm than the schematic's
estimate. The outputs' common mode ends at 0.039 V, the collapse that the
frontend bench shows at ss_cold too.

## The other corners

`signoff sim wakeup` at tt and ff_hot on commit ece7c38:

| Figure | tt | ff_hot |
|---|---|---|
| wakeup_us | 0.942 (vcm) | 0.687 (ready) |
| final_shift_pct | 3.17 | 0.03 |
| sampler_dc_ua | 5.0 | 4.8 |
| held_cm_ready_mv | -62.7 | -3.8 |
| held_cm_final_v | 0.187 | 0.268 |
| CPU | 2561 s | 2612 s |

At ff_hot every value is final and the held common mode is settled at ready.
At tt vcm is still moving at the end of the run and the held common mode is
63 mV off its final value at ready, so wakeup_final and wakeup_held_cm fail
there as well. The sampler's measured current stays within 9 uA at all three
corners.

## Mended

The LNTA's reference filter is now shorted while clear is asserted, and the vcm
buffer recovers from the sampler's load within about 100 ns
(doc/notes/lnta-clear.md, doc/notes/vcm-buffer-output-impedance.md). In the CI
run of 8578409 wakeup_final reads 0.03%, 0.07% and 0.005% and wakeup_held_cm
-0.16, 0.10 and -0.03 mV at tt, ss_cold and ff_hot.
