* Path capacitors C1, C2, C3 of both halves, unit cap_cmim 7 x 7 um

.subckt caparray C1TP C1BP C2TP C2BP C3TP C3BP C1TN C1BN C2TN C2BN C3TN C3BN VSS

* XC3PCENTRE and XC3NCENTRE (4.35 fF) offset the trim bank's capacitance at
* code 7, so the ideal-OTA pole is 1.001 there with both cells extracted
* (9.5 fF of trim, C2 300.5 fF, C3 155.0 fF at tt; 1.002 on the schematic).

* Every unit is its own instance so that each gets its own mismatch draw.
* Top plate (PLUS) on the virtual-ground side, bottom plate on the driven side.

* P half
XC1P C1TP C1BP cap_cmim w=7u l=7u
XC2P1 C2TP C2BP cap_cmim w=7u l=7u
XC2P2 C2TP C2BP cap_cmim w=7u l=7u
XC2P3 C2TP C2BP cap_cmim w=7u l=7u
XC2P4 C2TP C2BP cap_cmim w=7u l=7u
XC3P1 C3TP C3BP cap_cmim w=7u l=7u
XC3P2 C3TP C3BP cap_cmim w=7u l=7u
XC3PCENTRE C3TP C3BP cap_cmim w=1.65u l=1.65u

* N half
XC1N C1TN C1BN cap_cmim w=7u l=7u
XC2N1 C2TN C2BN cap_cmim w=7u l=7u
XC2N2 C2TN C2BN cap_cmim w=7u l=7u
XC2N3 C2TN C2BN cap_cmim w=7u l=7u
XC2N4 C2TN C2BN cap_cmim w=7u l=7u
XC3N1 C3TN C3BN cap_cmim w=7u l=7u
XC3N2 C3TN C3BN cap_cmim w=7u l=7u
XC3NCENTRE C3TN C3BN cap_cmim w=1.65u l=1.65u

* Dummies: a ring of 20 around the 4 x 4 core, whose two free places hold
* the centre units of C3
XD1 VSS VSS cap_cmim w=7u l=7u
XD2 VSS VSS cap_cmim w=7u l=7u
XD3 VSS VSS cap_cmim w=7u l=7u
XD4 VSS VSS cap_cmim w=7u l=7u
XD5 VSS VSS cap_cmim w=7u l=7u
XD6 VSS VSS cap_cmim w=7u l=7u
XD7 VSS VSS cap_cmim w=7u l=7u
XD8 VSS VSS cap_cmim w=7u l=7u
XD9 VSS VSS cap_cmim w=7u l=7u
XD10 VSS VSS cap_cmim w=7u l=7u
XD11 VSS VSS cap_cmim w=7u l=7u
XD12 VSS VSS cap_cmim w=7u l=7u
XD13 VSS VSS cap_cmim w=7u l=7u
XD14 VSS VSS cap_cmim w=7u l=7u
XD15 VSS VSS cap_cmim w=7u l=7u
XD16 VSS VSS cap_cmim w=7u l=7u
XD17 VSS VSS cap_cmim w=7u l=7u
XD18 VSS VSS cap_cmim w=7u l=7u
XD19 VSS VSS cap_cmim w=7u l=7u
XD20 VSS VSS cap_cmim w=7u l=7u

.ends caparray
