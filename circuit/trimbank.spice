* Four-bit pole trim, one per half, added between C2's plates

.subckt trimbank A B T3 T2 T1 T0 VCMI VDD VSS

* Every capacitor has its top plate on B. Its bottom plate goes to A when
* it is selected and to VSS when it is not, so no node floats and the
* switch parasitics sit on driven nodes. Bits 0 and 1 swap a minimum MIM
* for a slightly larger one, so their weight is the difference of the two
* (0.67 and 1.34 fF at tt, extracted). Bits 2 and 3 switch one and two
* 1.22 um MIMs, each 2.43 fF plus about 0.26 fF of TopMetal1 over its own
* bottom plate in the layout, so 2.70 fF as drawn. The pad and stub that
* TM1.a needs add the same to every MIM, which cancels in bits 0 and 1 only.
* VCMI stays on the port list but has no connection inside, because no
* node here needs a DC path.

* Bit inverters, minimum size, static load
XI0P T0B T0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI0N T0B T0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI1P T1B T1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI1N T1B T1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI2P T2B T2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI2N T2B T2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI3P T3B T3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI3N T3B T3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Plate switches, static, so only their on-resistance matters (under 0.1 ns)
XSY0N A T0 Y0 VSS sg13_lv_nmos w=2u l=0.35u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSY0P A T0B Y0 VDD sg13_lv_pmos w=2u l=0.18u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSY0G Y0 T0B VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSY1N A T1 Y1 VSS sg13_lv_nmos w=2u l=0.35u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSY1P A T1B Y1 VDD sg13_lv_pmos w=2u l=0.18u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSY1G Y1 T1B VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSY2N A T2 Y2 VSS sg13_lv_nmos w=2u l=0.35u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSY2P A T2B Y2 VDD sg13_lv_pmos w=2u l=0.18u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSY2G Y2 T2B VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSY3N A T3 Y3 VSS sg13_lv_nmos w=2u l=0.35u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSY3P A T3B Y3 VDD sg13_lv_pmos w=2u l=0.18u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSY3G Y3 T3B VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSZ0N A T0B Z0 VSS sg13_lv_nmos w=2u l=0.35u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSZ0P A T0 Z0 VDD sg13_lv_pmos w=2u l=0.18u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSZ0G Z0 T0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSZ1N A T1B Z1 VSS sg13_lv_nmos w=2u l=0.35u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSZ1P A T1 Z1 VDD sg13_lv_pmos w=2u l=0.18u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSZ1G Z1 T1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Capacitors. The 1.145 um square is the smallest legal one (1.14 um
* falls just under the 1.30 um2 minimum area).
XC0B B Y0 cap_cmim w=1.32u l=1.32u
XC0A B Z0 cap_cmim w=1.145u l=1.145u
XC1B B Y1 cap_cmim w=1.465u l=1.465u
XC1A B Z1 cap_cmim w=1.145u l=1.145u
XC2 B Y2 cap_cmim w=1.22u l=1.22u
XC3_1 B Y3 cap_cmim w=1.22u l=1.22u
XC3_2 B Y3 cap_cmim w=1.22u l=1.22u

.ends trimbank
