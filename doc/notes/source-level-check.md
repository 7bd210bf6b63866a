# Source level check

scripts/frontend.tcl refuses a run whose input tone is not at the planned
level, so that a slip in the bench's source cannot pass as gain. It used to
check the pin voltage against the matched level within 3 dB. In the CI run of
commit 5ca84eb, mismatch samples 1 and 5 at ff_hot were refused with the pin
3.0 and 3.3 dB under the matched -60 dBm (0.223 and 0.217 mV), and the
crossings run refused the frontend at ff, 1.98 V, -40 C for the same reason
(doc/notes/crossings.md). The LNTA's input is 27 to 29 ohm there. A circuit
that meets S11 of -10 dB may hold its pin anywhere from 3.3 dB under to 2.4 dB
over the matched level, so the 3 dB window refused circuits that the
specification allows, and a refused run counts as failed.

The specification's levels are the available power of the 50 ohm source. The
decks now save the source's EMF, v(emf), and the script checks it within
0.1 dB of twice the matched amplitude, which catches a wrong source level far
more tightly than before. Gain is still the outputs over the pin voltage, as
it was. tests/frontend.test keeps wrong-level (a source at -50 dBm is refused)
and adds low-input-impedance (a pin 3.2 dB under the plan is read, and the gain
rises by the same 3.2 dB).
