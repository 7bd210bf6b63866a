# vcm buffer output impedance

The first vcm buffer was a five-transistor follower with a 60 uA tail. Alone it
sat 25 mV above the divider tap, and with the LNTA and one sampler path closed
it sat 35 mV above it at tt.

Two causes added up. The lvt PMOS input pair at L 0.5 has an intrinsic gain
near 13, and its two halves ran at Vsd differing by 0.33 V because the NMOS
mirror diode sat at 0.9 V while the output sat at 0.58 V. That alone gave the
25 mV. The follower's output impedance is about 2/gm, near 5 kohm, so the few
microamps that the LNTA's loop leaves in the sampler path moved vcm by another
10 mV, and the 20 uA allowed by the budget would have moved it by 100 mV.

The buffer is now two stages: the same lvt PMOS pair at 2 uA a side into an
lvt NMOS mirror, an lvt NMOS sink at the mirror's current density as the output
stage, a 60 uA PMOS source, and 4 pF of Miller compensation. vcm now lies within
1 mV of the tap at all three corners and moves 0.7 mV for 20 uA of load.
These figures, and those of the first version, come from design runs of the
buffer outside CI (schematic), which were not kept; under the running sampler
vcm still sits lower at ss_cold (signoff/pending, vcm_under_load).
