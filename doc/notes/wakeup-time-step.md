# Time step and length of the wake-up deck

The wake-up deck runs the whole macro with its sequencer at transistor level:
the sequencer's 55 kit cells add 747 transistors to the core's, and a
simulated nanosecond costs about twice the CPU time of the frontend deck's
(1.65 s at tt in the profile runs below, against 0.94 s in a frontend run at
tt alone outside CI: 905 s for 960 ns). With trtol 20 and 850 ns the
deck took 27.8 CPU minutes at ss_cold, and CI's runs at tt and ff_hot were
stopped at the bench's 30-minute limit, so CI failed with no wake-up figure.

The point count is even over the run (about 52 time points a nanosecond in
runs of 100, 250 and 400 ns at tt): the clock edges set it, not the start-up.
On the first 100 ns at tt (profile runs in a work folder outside CI, schematic):

| Setting | Time points | Rejected | CPU time |
|---|---|---|---|
| trtol 20 | 4991 | 882 | 165 s |
| trtol 40 | 4027 | 442 | 132 s |
| trtol 20, method gear | 5839 | 858 | 184 s |
| trtol 20, no device currents saved | 4991 | 882 | 159 s |

The deck now sets trtol 40 and stops at 800 ns, the final values averaged over
750 to 800 ns; its limit is 45 minutes. At ss_cold (`signoff sim` of the
wakeup bench, schematic) the two versions gave:

| Figure | trtol 20, 850 ns | trtol 40, 800 ns |
|---|---|---|
| bias_us | 0.240 | 0.182 |
| lnta_us | 0.320 | 0.320 |
| vcm_us | 0.191 | 0.186 |
| ready_us | 0.688 | 0.688 |
| wakeup_us | 0.688 | 0.688 |
| sampler_dc_ua | 38.4 | 32.8 |
| CPU time | 27.8 min | 21.7 min |

bias_us moves because its final value moved by 0.15%, which shifts the last
instant outside the 1% band on a slow tail. vcm_final fell from 0.575 V to
0.557 V: vcm is still drifting under the running sampler after ready (listed
as vcm_under_load), so a shorter final window reads it lower, and the sampler
current that is read against it changes with it. wakeup_us is set by ready
in both.

In the clean-clone CI run of this deck (commit f35479d), with eight runs side
by side, the three corners took 26 to 32 minutes each and ended within the
limit; wakeup_us was 0.687 us at every corner, set by ready.

The deck now sets its length and final window once (tstop, tfinal). A
`signoff sim` of the wakeup bench at tt after that change gave the same
figures as the CI run of 718d7cf to the printed digits (wakeup_us 0.68745,
sampler_dc_ua -14.025), in about 30 CPU minutes.
