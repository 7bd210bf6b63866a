* clock_gen: quarter phases, bank windows and switch drivers from the 867.84 MHz clock

.subckt clock_gen vdd vss ck_p ck_n pd clear g_a0 g_a1 g_a2 g_a3 g_b0 g_b1 g_b2 g_b3
+ dis_a dis_b lift_a lift_a_n lift_b lift_b_n clear_sync bank ck_mon ck_bias

* input polarities
x_pd_n vdd vss pd pd_n cg_inverter
x_clear_n vdd vss clear clear_n cg_inverter

* clock inputs
x_input_p vdd vss ck_p pd_n clock_p aux_p cg_clock_input
x_input_n vdd vss ck_n pd_n clock_n aux_n cg_clock_input

* clear synchroniser, released on a ck_n edge
* Four static flops set by clear, in a chain on sync_clock. The first
* takes clear itself as d, so while clear is high its master holds the set
* state in both phases of its clock, and only a release just before a
* rising edge leaves it to resolve. At ss, 1.62 V, -40 C its latches
* regenerate with a time constant of 70 to 85 ps, and each flop in the
* chain cuts the window of releases that reach the next one undecided by
* about 3.5 decades (clear-release note), so the chain is four long. The
* last releases the divider at its own clock-to-output delay after its
* edge, whatever the phase of clear.
* sync_clock is aux_n through two inverters, so that the four flops' clock
* inputs load neither aux_n's small inverter nor gated_n, which times
* clock_p and clock_n. The strong stage's input is all that aux_n drives
* here; the drive stage gives the four clocks an edge fast enough that the
* hold still leads the rise of clock_p by about 180 ps at ss_cold.
x_sync_clock_n vdd vss aux_n sync_clock_n cg_inverter_strong
x_sync_clock vdd vss sync_clock_n sync_clock cg_inverter_drive
x_sync_1 vdd vss sync_clock clear clear clear_n sync_1 cg_sync_flop
x_sync_2 vdd vss sync_clock sync_1 clear clear_n sync_2 cg_sync_flop
x_sync_3 vdd vss sync_clock sync_2 clear clear_n sync_3 cg_sync_flop
x_sync_4 vdd vss sync_clock sync_3 clear clear_n sync_4 cg_sync_flop
x_sync_n vdd vss sync_4 clear_sync_n cg_inverter_drive
x_sync vdd vss clear_sync_n clear_sync cg_inverter_drive

* The divider holds get their own lightly loaded copy of the release, so
* that it has settled by the first A edge, one tap after the release.
x_release_n vdd vss sync_4 release_n cg_inverter_strong
x_release vdd vss release_n release cg_inverter_strong

* quarter-phase divider
* A and its complement come from two flops of one kind, as do B and its
* complement, so that every phase edge sees the same delay. The falling
* output of each pair leads the rising one, which gives the phase gap.
* Each flop takes d from the internal output q of a flop of the other
* pair, whose falling edge is the early one, so x settles early in the
* precharge and the first edge after release matches the later ones.
x_a vdd vss clock_p b_q release release_n a_q a cg_fast_reset
x_a_n vdd vss clock_p b_n_q release a_n_q a_n cg_fast_set
x_b vdd vss clock_n a_n_q release release_n b_q b cg_fast_reset
x_b_n vdd vss clock_n a_q release b_n_q b_n cg_fast_set

* taps and slow clock pairs
x_tap_a vdd vss a clock_a_n cg_inverter_strong
x_tap_a_n vdd vss a_n clock_a cg_inverter_strong
x_tap_b vdd vss b clock_b_n cg_inverter_strong
x_tap_b_n vdd vss b_n clock_b cg_inverter_strong
x_slow_a vdd vss clock_a_n slow_a cg_inverter_clock
x_slow_a_n vdd vss clock_a slow_a_n cg_inverter_clock
x_slow_b vdd vss clock_b_n slow_b cg_inverter_clock
x_slow_b_n vdd vss clock_b slow_b_n cg_inverter_clock

* bank sequence: select_01 on B falling (taps 7 and 15), select_23 on
* B rising (taps 1 and 9), bank on A rising (taps 4 and 12), and
* select_01 takes the inverse of bank, which closes a 16-tap ring.
* Each select is kept in both polarities by two flops, because a C2MOS
* output rises on the early clock of its pair and falls on the late one,
* and every enable and discharge must switch on the early one.
x_select_01 vdd vss slow_b_n slow_b bank_n clear_sync select_01 cg_flop_set_clock_high
x_select_01_n vdd vss slow_b_n slow_b bank clear_sync_n select_01_n cg_flop_reset_clock_high
x_hold_a01 vdd vss select_01 clear_sync_n hold_a01 cg_nand2
x_enable_a01 vdd vss hold_a01 enable_a01 cg_inverter_drive
x_hold_b01 vdd vss select_01_n clear_sync_n hold_b01 cg_nand2
x_enable_b01 vdd vss hold_b01 enable_b01 cg_inverter_drive

x_select_23 vdd vss slow_b slow_b_n enable_a01 clear_sync select_23 cg_flop_reset
x_select_23_n vdd vss slow_b slow_b_n enable_b01 clear_sync_n select_23_n cg_flop_set
x_hold_a23 vdd vss select_23 clear_sync_n hold_a23 cg_nand2
x_enable_a23 vdd vss hold_a23 enable_a23 cg_inverter_drive

* Phase 3 is high in tap 15 after release, so the bank B enable of phases
* 2 and 3 waits for the first A edge. Its state at that edge only loads
* a_n, whose fall starts no pulse there.
x_armed vdd vss slow_a slow_a_n clear_sync_n clear_sync armed cg_flop_reset
x_hold_b23 vdd vss select_23_n armed clear_sync_n hold_b23 cg_nand3
x_enable_b23 vdd vss hold_b23 enable_b23 cg_inverter_drive

x_bank_q vdd vss slow_a slow_a_n enable_a23 clear_sync bank_q cg_flop_reset
x_bank_n vdd vss bank_q bank_n cg_inverter_strong
x_bank vdd vss bank_n bank cg_inverter_drive

* lift, taps 9 to 12 for bank A and 1 to 4 for bank B
* Both come from the selects, which settle three taps ahead, rather than
* from bank, which changes one tap ahead.
x_lift_a_d vdd vss enable_a01 select_23_n lift_a_d cg_nor2
x_lift_a_q vdd vss slow_b slow_b_n lift_a_d clear_sync lift_a_q cg_flop_reset
x_lift_a vdd vss lift_a_q lift_a lift_a_n lift_a_q_n cg_lift_driver
x_lift_b_d vdd vss enable_b01 enable_a23 lift_b_d cg_nor2
x_lift_b_q vdd vss slow_b slow_b_n lift_b_d clear_sync lift_b_q cg_flop_reset
x_lift_b vdd vss lift_b_q lift_b lift_b_n lift_b_q_n cg_lift_driver

* discharge, taps 13 and 14 for bank A and 5 and 6 for bank B
x_dis_a vdd vss select_01 bank lift_a_q clear_sync_n dis_a cg_discharge_driver
x_dis_b vdd vss select_01_n bank_n lift_b_q clear_sync_n dis_b cg_discharge_driver

* integration gates
x_g_a0 vdd vss a b_n enable_a01 g_a0 cg_phase_gate
x_g_a1 vdd vss b a enable_a01 g_a1 cg_phase_gate
x_g_a2 vdd vss a_n b enable_a23 g_a2 cg_phase_gate
x_g_a3 vdd vss b_n a_n enable_a23 g_a3 cg_phase_gate
x_g_b0 vdd vss a b_n enable_b01 g_b0 cg_phase_gate
x_g_b1 vdd vss b a enable_b01 g_b1 cg_phase_gate
x_g_b2 vdd vss a_n b enable_b23 g_b2 cg_phase_gate
x_g_b3 vdd vss b_n a_n enable_b23 g_b3 cg_phase_gate

* ck/16 monitor, reset by pd alone
x_monitor_1 vdd vss aux_p pd monitor_1 cg_divider
x_monitor_2 vdd vss monitor_1 pd monitor_2 cg_divider
x_monitor_3 vdd vss monitor_2 pd monitor_3 cg_divider
x_monitor_4 vdd vss monitor_3 pd monitor_4 cg_divider
x_monitor vdd vss monitor_4 ck_mon cg_inverter

* ck/8 for the bias's switched resistor; it runs while clear holds the
* bank dividers, because the bias must settle before clear is released
x_bias_clock vdd vss monitor_3 ck_bias cg_inverter

.ends clock_gen
