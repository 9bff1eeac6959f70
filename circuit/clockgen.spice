* trestle-if clock generator: divide-by-2, shared non-overlap core, strobes
.subckt clockgen CLK RSTN PA1 PA1N PA1E PA2 PA2N STRA PB1 PB1N PB1E PB2 PB2N STRB DPHASE VDD VSS

* Clock and reset inverters
XMclock_n clock_n CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ master write gates
XMclock_p clock_n CLK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ master write gates
XMreset_n reset RSTN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min logic
XMreset_p reset RSTN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ min logic

* Master latch, written while CLK is low with next = not q
XMnext_hold_n next next_n VSS VSS sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper, loses to the write stacks
XMnext_hold_p next next_n VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
XMnext_n_hold_n next_n next VSS VSS sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
XMnext_n_hold_p next_n next VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
XMnext_write_a next clock_n next_write_1 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ overpowers the keeper at ss_cold
XMnext_write_b next_write_1 q next_write_2 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ overpowers the keeper at ss_cold
XMnext_write_c next_write_2 RSTN VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ blocks the write in reset
XMnext_n_write_a next_n clock_n next_n_write_1 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ overpowers the keeper at ss_cold
XMnext_n_write_b next_n_write_1 qb VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ overpowers the keeper at ss_cold
XMnext_n_reset next_n reset VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ forces next high in reset

* Slave latch, written while CLK is high
* q and qb fall through matched NMOS stacks straight from CLK. Those falling
* edges start the sampling edges, so the two nodes carry equal loads.
XMq_hold_n q qb VSS VSS sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper, loses to the write stacks
XMq_hold_p q qb VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
XMqb_hold_n qb q VSS VSS sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
XMqb_hold_p qb q VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
XMq_write_a q CLK q_write_1 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ sets the CLK to q delay
XMq_write_b q_write_1 next_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ sets the CLK to q delay
XMqb_write_a qb CLK qb_write_1 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ mirror of q_write
XMqb_write_b qb_write_1 next VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ mirror of q_write
XMqb_reset qb reset VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ forces q high in reset
XMq_reset_dummy q VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matches the qb_reset drain on q

* Phase while q is high (PA1 and PB2)
* The request falls as soon as the other phase has been off for the done
* delay. It rises through a long PMOS, which holds the main phases up for
* the early lead after the early phase has fallen.
XMrequest_q_na request_q_n q request_q_1 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ fast fall of the request
XMrequest_q_nb request_q_1 done_qb VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ fast fall of the request
XMrequest_q_pa request_q_n q VDD VDD sg13_lv_pmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long L for the early lead
XMrequest_q_pb request_q_n done_qb VDD VDD sg13_lv_pmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ matches request_pa
XMactive_q_n active_q request_q_n VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ two drivers and three gates
XMactive_q_p active_q request_q_n VDD VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ two drivers and three gates
XMactive_q_n_n active_q_n active_q VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ fan-out 4 to the drivers
XMactive_q_n_p active_q_n active_q VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ fan-out 4 to the drivers
XMearly_q_na early_q_n q early_q_1 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ early phase rises after the main one
XMearly_q_nb early_q_1 active_q VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ early phase rises after the main one
XMearly_q_pa early_q_n q VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ fast fall of the early phase
XMearly_q_pb early_q_n active_q VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min logic
* done_q rises through a long PMOS into a gate capacitor once the phase is off,
* and the other request waits for it. That ramp sets the non-overlap gap.
XMdone_q_n done_q active_q VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min logic
XMdone_q_p done_q active_q VDD VDD sg13_lv_pmos w=0.15u l=1.6u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long L for the gap
XMdone_q_cap VSS done_q VSS VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gate capacitor for the gap
XMpa1e_n PA1E early_q_n VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ 44 fF in about 250 ps
XMpa1e_p PA1E early_q_n VDD VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ 44 fF in about 250 ps
XMpa1_n PA1 active_q_n VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 68 fF in about 250 ps
XMpa1_p PA1 active_q_n VDD VDD sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ 68 fF in about 250 ps
XMpb2_n PB2 active_q_n VSS VSS sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ 90 fF in about 250 ps
XMpb2_p PB2 active_q_n VDD VDD sg13_lv_pmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u $ 90 fF in about 250 ps
XMpa1n_n PA1N active_q VSS VSS sg13_lv_nmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u $ 75 fF, wide PMOS for the slower input
XMpa1n_p PA1N active_q VDD VDD sg13_lv_pmos w=3.5u l=0.13u as=1.19p ad=1.19p ps=7.68u pd=7.68u $ 75 fF, wide PMOS for the slower input
XMpb2n_n PB2N active_q VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u $ 46 fF, wide PMOS for the slower input
XMpb2n_p PB2N active_q VDD VDD sg13_lv_pmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u $ 46 fF, wide PMOS for the slower input

* Phase while qb is high (PA2 and PB1)
XMrequest_qb_na request_qb_n qb request_qb_1 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ fast fall of the request
XMrequest_qb_nb request_qb_1 done_q VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ fast fall of the request
XMrequest_qb_pa request_qb_n qb VDD VDD sg13_lv_pmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long L for the early lead
XMrequest_qb_pb request_qb_n done_q VDD VDD sg13_lv_pmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ matches request_pa
XMactive_qb_n active_qb request_qb_n VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ two drivers and three gates
XMactive_qb_p active_qb request_qb_n VDD VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ two drivers and three gates
XMactive_qb_n_n active_qb_n active_qb VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ fan-out 4 to the drivers
XMactive_qb_n_p active_qb_n active_qb VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ fan-out 4 to the drivers
XMearly_qb_na early_qb_n qb early_qb_1 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ early phase rises after the main one
XMearly_qb_nb early_qb_1 active_qb VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ early phase rises after the main one
XMearly_qb_pa early_qb_n qb VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ fast fall of the early phase
XMearly_qb_pb early_qb_n active_qb VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min logic
XMdone_qb_n done_qb active_qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min logic
XMdone_qb_p done_qb active_qb VDD VDD sg13_lv_pmos w=0.15u l=1.6u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long L for the gap
XMdone_qb_cap VSS done_qb VSS VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gate capacitor for the gap
XMpb1e_n PB1E early_qb_n VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ 44 fF in about 250 ps
XMpb1e_p PB1E early_qb_n VDD VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ 44 fF in about 250 ps
XMpa2_n PA2 active_qb_n VSS VSS sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ 90 fF in about 250 ps
XMpa2_p PA2 active_qb_n VDD VDD sg13_lv_pmos w=3.2u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u $ 90 fF in about 250 ps
XMpb1_n PB1 active_qb_n VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 68 fF in about 250 ps
XMpb1_p PB1 active_qb_n VDD VDD sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ 68 fF in about 250 ps
XMpa2n_n PA2N active_qb VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u $ 46 fF, wide PMOS for the slower input
XMpa2n_p PA2N active_qb VDD VDD sg13_lv_pmos w=2.25u l=0.13u as=0.765p ad=0.765p ps=5.18u pd=5.18u $ 46 fF, wide PMOS for the slower input
XMpb1n_n PB1N active_qb VSS VSS sg13_lv_nmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u $ 75 fF, wide PMOS for the slower input
XMpb1n_p PB1N active_qb VDD VDD sg13_lv_pmos w=3.5u l=0.13u as=1.19p ad=1.19p ps=7.68u pd=7.68u $ 75 fF, wide PMOS for the slower input

* Strobes
* next is steady while CLK is high and changes only after CLK falls, so the
* gate passes exactly one CLK pulse a path period. The strobe also waits for
* the transfer phase to open: a comparator kick while C1 and C2 still hang on
* the virtual ground leaves a bit-dependent charge on them. PA2N rises 70 to
* 100 ps before PA2 has fallen, so the gate senses PA2 itself through an
* inverter whose low threshold waits for the switch gates to be nearly off.
XMpa2_off_n pa2_off PA2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ strong NMOS for a low threshold
XMpa2_off_p pa2_off PA2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak PMOS for a low threshold
XMpb2_off_n pb2_off PB2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ matches pa2_off
XMpb2_off_p pb2_off PB2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matches pa2_off
XMstra_gate_na stra_n CLK stra_gate_1 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ min NAND
XMstra_gate_nb stra_gate_1 next stra_gate_2 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ min NAND
XMstra_gate_nc stra_gate_2 RSTN stra_gate_3 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ reset gate
XMstra_gate_nd stra_gate_3 pa2_off VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ waits for the transfer to end
XMstra_gate_pa stra_n CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min NAND
XMstra_gate_pb stra_n next VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min NAND
XMstra_gate_pc stra_n RSTN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min NAND
XMstra_gate_pd stra_n pa2_off VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min NAND
XMstra_drv_n STRA stra_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ comparator clock input
XMstra_drv_p STRA stra_n VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ comparator clock input
XMstrb_gate_na strb_n CLK strb_gate_1 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ min NAND
XMstrb_gate_nb strb_gate_1 next_n strb_gate_2 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ min NAND
XMstrb_gate_nc strb_gate_2 VDD strb_gate_3 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ matches the STRA stack
XMstrb_gate_nd strb_gate_3 pb2_off VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ waits for the transfer to end
XMstrb_gate_pa strb_n CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min NAND
XMstrb_gate_pb strb_n next_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min NAND
XMstrb_gate_pc strb_n VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min NAND
XMstrb_gate_pd strb_n pb2_off VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min NAND
XMstrb_drv_n STRB strb_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ comparator clock input
XMstrb_drv_p STRB strb_n VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ comparator clock input

* Phase output
XMdphase_n DPHASE qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ outbuf input and pin wire
XMdphase_p DPHASE qb VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ outbuf input and pin wire

.ends clockgen
