* trestle-if output pin buffer
.subckt outbuf A Y VDD VSS

* Input stage
XMin_n mid A VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ light load on the comparator latch
XMin_p mid A VDD VDD sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ balanced edges

* Pin driver
XMout_n Y mid VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 50 fF in about 250 ps at ss_cold
XMout_p Y mid VDD VDD sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ balanced edges

.ends outbuf
