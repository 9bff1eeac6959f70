* trestle-if bias distribution: 1 uA in, one 1 uA sink per OTA
.subckt bias IBIAS IBA IBB VDD VSS
* long L so the outputs track at the OTA diode voltage
XMN0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMNA IBA IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMNB IBB IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends bias
