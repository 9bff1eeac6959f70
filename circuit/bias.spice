* trestle-if bias distribution: 1 uA in, one 1 uA sink per OTA
.subckt bias IBIAS IBA IBB VDD VSS
* Long and two fingers each, so that each OTA's currents match the input
* within about 1.5% (1 sigma) and the three devices can share a common centroid
XMN0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMNA IBA IBIAS VSS VSS sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMNB IBB IBIAS VSS VSS sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
.ends bias
