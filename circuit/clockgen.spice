* trestle-if clock generator: divide-by-2, two non-overlapping phase sets, strobes
.subckt clockgen CLK RSTN PA1 PA1N PA1E PA2 PA2N STRA PB1 PB1N PB1E PB2 PB2N STRB DPHASE VDD VSS

* Clock input and reset gating
* The internal clock is held low while RSTN is low, so the slave latch keeps q
* without a fight between its keeper and the clocked input.
XMclkin_n clk_in_n CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ input buffer
XMclkin_p clk_in_n CLK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ input buffer
XMrst_n reset RSTN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min logic
XMrst_p reset RSTN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ min logic
XMclkgate_na clk_gated clk_in_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives the clock buffer
XMclkgate_nb clk_gated reset VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives the clock buffer
XMclkgate_pa clk_gated clk_in_n clkgate_mid VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ drives the clock buffer
XMclkgate_pb clkgate_mid reset VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ drives the clock buffer
XMclock_n_n clock_n clk_gated VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ 16 latch gates and two strobe gates
XMclock_n_p clock_n clk_gated VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 16 latch gates and two strobe gates
XMclock_n clock clock_n VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ 16 latch gates and two strobe gates
XMclock_p clock clock_n VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 16 latch gates and two strobe gates

* Divider master latch
* The two halves are written and held alike, so q falling on one edge and qb
* falling on the next see the same delay. That symmetry keeps the sampling edges matched.
XMmaster_in_a_n ma clock_n feed_a VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ transparent while CLK low
XMmaster_in_a_p ma clock feed_a VDD sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ transparent while CLK low
XMmaster_in_b_n mb clock_n feed_b VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ mirror of master_in_a
XMmaster_in_b_p mb clock feed_b VDD sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ mirror of master_in_a
XMmaster_out_a_n ma_n ma VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives qb and the mb keeper
XMmaster_out_a_p ma_n ma VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ drives qb and the mb keeper
XMmaster_out_b_n mb_n mb VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ mirror of master_out_a
XMmaster_out_b_p mb_n mb VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ mirror of master_out_a
XMmaster_keep_a_n ma clock mb_n VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds only
XMmaster_keep_a_p ma clock_n mb_n VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ holds only
XMmaster_keep_b_n mb clock ma_n VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ mirror of master_keep_a
XMmaster_keep_b_p mb clock_n ma_n VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ mirror of master_keep_a

* Divider slave latch
* The q keeper is a NAND with RSTN and the qb keeper a NAND with one input tied
* high, identical in operation. RSTN low forces q high and qb low.
XMslave_in_a_n q clock mb_n VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ sets the clock-to-q delay
XMslave_in_a_p q clock_n mb_n VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ sets the clock-to-q delay
XMslave_in_b_n qb clock ma_n VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ mirror of slave_in_a
XMslave_in_b_p qb clock_n ma_n VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ mirror of slave_in_a
XMslave_keep_a_na slave_hold_a qb slave_keep_a_mid VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ weak keeper and reset gate
XMslave_keep_a_nb slave_keep_a_mid RSTN VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ weak keeper and reset gate
XMslave_keep_a_pa slave_hold_a qb VDD VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ weak keeper and reset gate
XMslave_keep_a_pb slave_hold_a RSTN VDD VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ weak keeper and reset gate
XMslave_keep_b_na slave_hold_b q slave_keep_b_mid VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ matches slave_keep_a
XMslave_keep_b_nb slave_keep_b_mid VDD VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ matches slave_keep_a
XMslave_keep_b_pa slave_hold_b q VDD VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ matches slave_keep_a
XMslave_keep_b_pb slave_hold_b VDD VDD VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ matches slave_keep_a
XMslave_fb_a_n q clock_n slave_hold_a VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds only
XMslave_fb_a_p q clock slave_hold_a VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ holds only
XMslave_fb_b_n qb clock_n slave_hold_b VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ mirror of slave_fb_a
XMslave_fb_b_p qb clock slave_hold_b VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ mirror of slave_fb_a
* Separate feed inverters keep the charge sharing of the master node off q and qb
XMfeed_a_n feed_a q VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ charges ma
XMfeed_a_p feed_a q VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ charges ma
XMfeed_b_n feed_b qb VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ mirror of feed_a
XMfeed_b_p feed_b qb VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror of feed_a

* State buffers
XMq_buf_n q_buf qb VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ three gate loads
XMq_buf_p q_buf qb VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ three gate loads
XMqb_buf_n qb_buf q VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ mirror of q_buf
XMqb_buf_p qb_buf q VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ mirror of q_buf

* Phase output
XMdphase_pre_n dphase_n q_buf VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min logic
XMdphase_pre_p dphase_n q_buf VDD VDD sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ min logic
XMdphase_out_n DPHASE dphase_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ pin wire and output buffer
XMdphase_out_p DPHASE dphase_n VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ pin wire and output buffer
* Dummy load on qb_buf to keep the state buffers matched
XMdphase_dummy_n dphase_dummy_n qb_buf VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same load as dphase_pre
XMdphase_dummy_p dphase_dummy_n qb_buf VDD VDD sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ same load as dphase_pre

* Path A phase requests
* Each phase waits until the other phase and its complement are off and the
* busy delay has passed. That delay sets the non-overlap gap.
XMa1_req_na a1_req qb_buf VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ min NOR
XMa1_req_nb a1_req a2_busy_late VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ min NOR
XMa1_req_pa a1_req qb_buf a1_req_mid VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ min NOR
XMa1_req_pb a1_req_mid a2_busy_late VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ min NOR
XMa2_req_na a2_req q_buf VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ min NOR
XMa2_req_nb a2_req a1_busy_late VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ min NOR
XMa2_req_pa a2_req q_buf a2_req_mid VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ min NOR
XMa2_req_pb a2_req_mid a1_busy_late VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ min NOR

* Path A sampling phase
* PA1E falls with the request and PA1 only after the lead delay. PA1
* rises with the request and PA1E after the lead delay.
XMa1_lead1_n a1_lead1 a1_req VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long L for lead delay
XMa1_lead1_p a1_lead1 a1_req VDD VDD sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ long L for lead delay
XMa1_lead2_n a1_lead2 a1_lead1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long L for lead delay
XMa1_lead2_p a1_lead2 a1_lead1 VDD VDD sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ long L for lead delay
XMa1_lead3_n a1_lead3 a1_lead2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long L for lead delay
XMa1_lead3_p a1_lead3 a1_lead2 VDD VDD sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ long L for lead delay
XMa1_lead4_n a1_req_late a1_lead3 VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long L for lead delay
XMa1_lead4_p a1_req_late a1_lead3 VDD VDD sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ long L for lead delay
XMa1e_gate_na a1e_n a1_req a1e_gate_mid VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fan-out 3 to the driver
XMa1e_gate_nb a1e_gate_mid a1_req_late VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fan-out 3 to the driver
XMa1e_gate_pa a1e_n a1_req VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fan-out 3 to the driver
XMa1e_gate_pb a1e_n a1_req_late VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fan-out 3 to the driver
XMa1e_drv_n PA1E a1e_n VSS VSS sg13_lv_nmos w=1.3u l=0.13u as=0.442p ad=0.442p ps=3.28u pd=3.28u $ 100 fF in about 250 ps
XMa1e_drv_p PA1E a1e_n VDD VDD sg13_lv_pmos w=3.3u l=0.13u as=1.122p ad=1.122p ps=7.28u pd=7.28u $ 100 fF in about 250 ps
XMa1_gate_na a1_n a1_req VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fan-out 3 to the driver
XMa1_gate_nb a1_n a1_req_late VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fan-out 3 to the driver
XMa1_gate_pa a1_n a1_req a1_gate_mid VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ fan-out 3 to the driver
XMa1_gate_pb a1_gate_mid a1_req_late VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ fan-out 3 to the driver
XMa1_drv_n PA1 a1_n VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 150 fF in about 250 ps
XMa1_drv_p PA1 a1_n VDD VDD sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 150 fF in about 250 ps
XMa1n_pre_n a1_on a1_n VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fan-out 3 to the driver
XMa1n_pre_p a1_on a1_n VDD VDD sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ fan-out 3 to the driver
XMa1n_drv_n PA1N a1_on VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 150 fF in about 250 ps
XMa1n_drv_p PA1N a1_on VDD VDD sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 150 fF in about 250 ps

* Path A sampling phase busy
XMa1_sense_n a1_low PA1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min logic
XMa1_sense_p a1_low PA1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ min logic
XMa1_busy_na a1_busy a1_low a1_busy_mid VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min logic
XMa1_busy_nb a1_busy_mid PA1N VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min logic
XMa1_busy_pa a1_busy a1_low VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min logic
XMa1_busy_pb a1_busy PA1N VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min logic
XMa1_gap1_n a1_gap1 a1_busy VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long L for gap
XMa1_gap1_p a1_gap1 a1_busy VDD VDD sg13_lv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ long L for gap
XMa1_gap2_n a1_gap2 a1_gap1 VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long L for gap
XMa1_gap2_p a1_gap2 a1_gap1 VDD VDD sg13_lv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ long L for gap
XMa1_gap3_n a1_gap3 a1_gap2 VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long L for gap
XMa1_gap3_p a1_gap3 a1_gap2 VDD VDD sg13_lv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ long L for gap
XMa1_gap4_n a1_busy_late a1_gap3 VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long L for gap
XMa1_gap4_p a1_busy_late a1_gap3 VDD VDD sg13_lv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ long L for gap

* Path A transfer phase
XMa2_pre_n a2_n a2_req VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fan-out 3 to the driver
XMa2_pre_p a2_n a2_req VDD VDD sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ fan-out 3 to the driver
XMa2_drv_n PA2 a2_n VSS VSS sg13_lv_nmos w=2.6u l=0.13u as=0.884p ad=0.884p ps=5.88u pd=5.88u $ 200 fF in about 250 ps
XMa2_drv_p PA2 a2_n VDD VDD sg13_lv_pmos w=6.5u l=0.13u as=2.21p ad=2.21p ps=13.68u pd=13.68u $ 200 fF in about 250 ps
XMa2n_pre_n a2_on a2_n VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fan-out 3 to the driver
XMa2n_pre_p a2_on a2_n VDD VDD sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ fan-out 3 to the driver
XMa2n_drv_n PA2N a2_on VSS VSS sg13_lv_nmos w=2.6u l=0.13u as=0.884p ad=0.884p ps=5.88u pd=5.88u $ 200 fF in about 250 ps
XMa2n_drv_p PA2N a2_on VDD VDD sg13_lv_pmos w=6.5u l=0.13u as=2.21p ad=2.21p ps=13.68u pd=13.68u $ 200 fF in about 250 ps

* Path A transfer phase busy
XMa2_sense_n a2_low PA2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min logic
XMa2_sense_p a2_low PA2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ min logic
XMa2_busy_na a2_busy a2_low a2_busy_mid VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min logic
XMa2_busy_nb a2_busy_mid PA2N VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min logic
XMa2_busy_pa a2_busy a2_low VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min logic
XMa2_busy_pb a2_busy PA2N VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min logic
XMa2_gap1_n a2_gap1 a2_busy VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long L for gap
XMa2_gap1_p a2_gap1 a2_busy VDD VDD sg13_lv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ long L for gap
XMa2_gap2_n a2_gap2 a2_gap1 VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long L for gap
XMa2_gap2_p a2_gap2 a2_gap1 VDD VDD sg13_lv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ long L for gap
XMa2_gap3_n a2_gap3 a2_gap2 VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long L for gap
XMa2_gap3_p a2_gap3 a2_gap2 VDD VDD sg13_lv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ long L for gap
XMa2_gap4_n a2_busy_late a2_gap3 VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long L for gap
XMa2_gap4_p a2_busy_late a2_gap3 VDD VDD sg13_lv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ long L for gap

* Path B phase requests
* Each phase waits until the other phase and its complement are off and the
* busy delay has passed. That delay sets the non-overlap gap.
XMb1_req_na b1_req q_buf VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ min NOR
XMb1_req_nb b1_req b2_busy_late VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ min NOR
XMb1_req_pa b1_req q_buf b1_req_mid VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ min NOR
XMb1_req_pb b1_req_mid b2_busy_late VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ min NOR
XMb2_req_na b2_req qb_buf VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ min NOR
XMb2_req_nb b2_req b1_busy_late VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ min NOR
XMb2_req_pa b2_req qb_buf b2_req_mid VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ min NOR
XMb2_req_pb b2_req_mid b1_busy_late VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ min NOR

* Path B sampling phase
* PB1E falls with the request and PB1 only after the lead delay. PB1
* rises with the request and PB1E after the lead delay.
XMb1_lead1_n b1_lead1 b1_req VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long L for lead delay
XMb1_lead1_p b1_lead1 b1_req VDD VDD sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ long L for lead delay
XMb1_lead2_n b1_lead2 b1_lead1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long L for lead delay
XMb1_lead2_p b1_lead2 b1_lead1 VDD VDD sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ long L for lead delay
XMb1_lead3_n b1_lead3 b1_lead2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long L for lead delay
XMb1_lead3_p b1_lead3 b1_lead2 VDD VDD sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ long L for lead delay
XMb1_lead4_n b1_req_late b1_lead3 VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long L for lead delay
XMb1_lead4_p b1_req_late b1_lead3 VDD VDD sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ long L for lead delay
XMb1e_gate_na b1e_n b1_req b1e_gate_mid VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fan-out 3 to the driver
XMb1e_gate_nb b1e_gate_mid b1_req_late VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fan-out 3 to the driver
XMb1e_gate_pa b1e_n b1_req VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fan-out 3 to the driver
XMb1e_gate_pb b1e_n b1_req_late VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fan-out 3 to the driver
XMb1e_drv_n PB1E b1e_n VSS VSS sg13_lv_nmos w=1.3u l=0.13u as=0.442p ad=0.442p ps=3.28u pd=3.28u $ 100 fF in about 250 ps
XMb1e_drv_p PB1E b1e_n VDD VDD sg13_lv_pmos w=3.3u l=0.13u as=1.122p ad=1.122p ps=7.28u pd=7.28u $ 100 fF in about 250 ps
XMb1_gate_na b1_n b1_req VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fan-out 3 to the driver
XMb1_gate_nb b1_n b1_req_late VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fan-out 3 to the driver
XMb1_gate_pa b1_n b1_req b1_gate_mid VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ fan-out 3 to the driver
XMb1_gate_pb b1_gate_mid b1_req_late VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ fan-out 3 to the driver
XMb1_drv_n PB1 b1_n VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 150 fF in about 250 ps
XMb1_drv_p PB1 b1_n VDD VDD sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 150 fF in about 250 ps
XMb1n_pre_n b1_on b1_n VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fan-out 3 to the driver
XMb1n_pre_p b1_on b1_n VDD VDD sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ fan-out 3 to the driver
XMb1n_drv_n PB1N b1_on VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 150 fF in about 250 ps
XMb1n_drv_p PB1N b1_on VDD VDD sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 150 fF in about 250 ps

* Path B sampling phase busy
XMb1_sense_n b1_low PB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min logic
XMb1_sense_p b1_low PB1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ min logic
XMb1_busy_na b1_busy b1_low b1_busy_mid VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min logic
XMb1_busy_nb b1_busy_mid PB1N VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min logic
XMb1_busy_pa b1_busy b1_low VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min logic
XMb1_busy_pb b1_busy PB1N VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min logic
XMb1_gap1_n b1_gap1 b1_busy VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long L for gap
XMb1_gap1_p b1_gap1 b1_busy VDD VDD sg13_lv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ long L for gap
XMb1_gap2_n b1_gap2 b1_gap1 VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long L for gap
XMb1_gap2_p b1_gap2 b1_gap1 VDD VDD sg13_lv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ long L for gap
XMb1_gap3_n b1_gap3 b1_gap2 VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long L for gap
XMb1_gap3_p b1_gap3 b1_gap2 VDD VDD sg13_lv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ long L for gap
XMb1_gap4_n b1_busy_late b1_gap3 VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long L for gap
XMb1_gap4_p b1_busy_late b1_gap3 VDD VDD sg13_lv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ long L for gap

* Path B transfer phase
XMb2_pre_n b2_n b2_req VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fan-out 3 to the driver
XMb2_pre_p b2_n b2_req VDD VDD sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ fan-out 3 to the driver
XMb2_drv_n PB2 b2_n VSS VSS sg13_lv_nmos w=2.6u l=0.13u as=0.884p ad=0.884p ps=5.88u pd=5.88u $ 200 fF in about 250 ps
XMb2_drv_p PB2 b2_n VDD VDD sg13_lv_pmos w=6.5u l=0.13u as=2.21p ad=2.21p ps=13.68u pd=13.68u $ 200 fF in about 250 ps
XMb2n_pre_n b2_on b2_n VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fan-out 3 to the driver
XMb2n_pre_p b2_on b2_n VDD VDD sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ fan-out 3 to the driver
XMb2n_drv_n PB2N b2_on VSS VSS sg13_lv_nmos w=2.6u l=0.13u as=0.884p ad=0.884p ps=5.88u pd=5.88u $ 200 fF in about 250 ps
XMb2n_drv_p PB2N b2_on VDD VDD sg13_lv_pmos w=6.5u l=0.13u as=2.21p ad=2.21p ps=13.68u pd=13.68u $ 200 fF in about 250 ps

* Path B transfer phase busy
XMb2_sense_n b2_low PB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min logic
XMb2_sense_p b2_low PB2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ min logic
XMb2_busy_na b2_busy b2_low b2_busy_mid VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min logic
XMb2_busy_nb b2_busy_mid PB2N VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min logic
XMb2_busy_pa b2_busy b2_low VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min logic
XMb2_busy_pb b2_busy PB2N VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min logic
XMb2_gap1_n b2_gap1 b2_busy VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long L for gap
XMb2_gap1_p b2_gap1 b2_busy VDD VDD sg13_lv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ long L for gap
XMb2_gap2_n b2_gap2 b2_gap1 VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long L for gap
XMb2_gap2_p b2_gap2 b2_gap1 VDD VDD sg13_lv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ long L for gap
XMb2_gap3_n b2_gap3 b2_gap2 VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long L for gap
XMb2_gap3_p b2_gap3 b2_gap2 VDD VDD sg13_lv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ long L for gap
XMb2_gap4_n b2_busy_late b2_gap3 VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long L for gap
XMb2_gap4_p b2_busy_late b2_gap3 VDD VDD sg13_lv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ long L for gap

* Strobe A
* The master node is steady through CLK high and changes only after CLK falls,
* so gating CLK with its delayed copy gives no pulse at the other rising edge.
XMstra_late1_n stra_m1 ma VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min logic, same load on ma and mb
XMstra_late1_p stra_m1 ma VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ min logic, same load on ma and mb
XMstra_late2_n stra_enable stra_m1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min logic
XMstra_late2_p stra_enable stra_m1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ min logic
XMstra_gate_na stra_n clock stra_gate_mid VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ fan-out 3 to the driver
XMstra_gate_nb stra_gate_mid stra_enable VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ fan-out 3 to the driver
XMstra_gate_pa stra_n clock VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ fan-out 3 to the driver
XMstra_gate_pb stra_n stra_enable VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ fan-out 3 to the driver
XMstra_drv_n STRA stra_n VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ comparator clock input
XMstra_drv_p STRA stra_n VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ comparator clock input

* Strobe B
* The master node is steady through CLK high and changes only after CLK falls,
* so gating CLK with its delayed copy gives no pulse at the other rising edge.
XMstrb_late1_n strb_m1 mb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min logic, same load on ma and mb
XMstrb_late1_p strb_m1 mb VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ min logic, same load on ma and mb
XMstrb_late2_n strb_enable strb_m1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min logic
XMstrb_late2_p strb_enable strb_m1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ min logic
XMstrb_gate_na strb_n clock strb_gate_mid VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ fan-out 3 to the driver
XMstrb_gate_nb strb_gate_mid strb_enable VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ fan-out 3 to the driver
XMstrb_gate_pa strb_n clock VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ fan-out 3 to the driver
XMstrb_gate_pb strb_n strb_enable VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ fan-out 3 to the driver
XMstrb_drv_n STRB strb_n VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ comparator clock input
XMstrb_drv_p STRB strb_n VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ comparator clock input

.ends clockgen
