# Sequencer reset from unknown states

The first version of the sequencer reset the flops behind the clock gate from the NOR of pd and pd_sync, and the ck_mon divider from pd alone. In Icarus, with pd already high at time zero, neither reset net ever had an edge, so the `posedge`/`negedge` terms in the flops' sensitivity lists never fired and those flops stayed unknown. The divider then counted from an unknown value, which stays unknown, and clear and ready were still unknown after the first wake-up. The kit's flops reset on the level, so silicon would have been fine, but the reset test starts from unknown states and would have failed.

Every flop other than the pd synchroniser is now reset by pd_sync, which pd sets without a clock. In simulation pd_sync is set by the first clk16 edge at the latest, and its change from unknown to high gives every reset net an edge. In hardware nothing changes. The reset still follows pd by one set delay and is released on the second clk16 edge after pd falls. Note that a bench which holds pd high from time zero sees known outputs only after the first clk16 edge.
