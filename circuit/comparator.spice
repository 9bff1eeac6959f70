* trestle-if StrongARM comparator with NOR latch
.subckt comparator INP INN CLK RSTN Q QB VDD VSS

* Tail switch
XMtail tail CLK VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ short integration, low kickback

* Input pair
XMin_p xp INP tail VSS sg13_lv_nmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ WL 1.6 um2 for offset
XMin_n xn INN tail VSS sg13_lv_nmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches XMin_p

* Cross-coupled latch
XMlatch_np outn outp xp VSS sg13_lv_nmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ L 0.26 um for offset
XMlatch_nn outp outn xn VSS sg13_lv_nmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XMlatch_np
XMlatch_pp outn outp VDD VDD sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ regenerates near 270 ps at ss_cold
XMlatch_pn outp outn VDD VDD sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches XMlatch_pp

* Reset to VDD while CLK is low
XMreset_op outp CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ resets in far under a CLK half period
XMreset_on outn CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matches XMreset_op
XMreset_xp xp CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ clears the previous decision
XMreset_xn xn CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matches XMreset_xp

* Set and reset drive
* Both outputs sag together before the latch resolves. A low switching threshold keeps
* that sag from reaching the NOR latch as a set and reset at once.
XMset_n set outn VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ strong NMOS for a low threshold
XMset_p set outn VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak PMOS for a low threshold
XMclear_n clear outp VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ matches XMset_n
XMclear_p clear outp VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matches XMset_p

* NOR latch holds the bit through reset
* RSTN clears the latch to Q low. Without it both outputs powered up near
* 0.62 V and held there until the first strobe, leaving all four reference
* switches of the DAC partly on. The QB side carries matching dummies.
XMrst_n rst RSTN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ min logic
XMrst_p rst RSTN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ min logic
XMq_na Q clear VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 10 fF and an output buffer
XMq_nb Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 10 fF and an output buffer
XMq_nc Q rst VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clears Q in reset
XMq_pc q_top rst VDD VDD sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=3.88u pd=3.88u $ three in series, wider
XMq_pa q_mid clear q_top VDD sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=3.88u pd=3.88u $ three in series, wider
XMq_pb Q QB q_mid VDD sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=3.88u pd=3.88u $ three in series, wider
XMqb_na QB set VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches the Q side
XMqb_nb QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matches the Q side
XMqb_nc QB VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ dummy of XMq_nc
XMqb_pc qb_top VSS VDD VDD sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=3.88u pd=3.88u $ dummy of XMq_pc, always on
XMqb_pa qb_mid set qb_top VDD sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=3.88u pd=3.88u $ matches the Q side
XMqb_pb QB Q qb_mid VDD sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=3.88u pd=3.88u $ matches the Q side

.ends comparator
