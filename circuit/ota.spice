* trestle-if path OTA: two-stage Miller, PMOS input, SC common-mode feedback
.subckt ota INP INN OUTP OUTN VCM VCMI IBIAS P1 P1N P2 P2N VDD VSS

* bias reference, 1 uA out of IBIAS
XMB0 IBIAS IBIAS VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMB1 NR IBIAS VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* XMR copies one input device at VCMI, so XMB1 sees the tail's drain voltage
* and the sinks track the tail over corners (1.5% apart at ss_cold without it).
XMR NB VCMI NR NR sg13_lv_pmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* self-biased cascode, XMBC wide so XMB2 keeps about 0.1 V across it
XMBC NB NB NBX VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMB2 NBX NB VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* input stage
* tail, ten fingers of XMB0 (about 11 uA)
XMT TAIL IBIAS VDD VDD sg13_lv_pmos w=10u l=1u ng=10 as=1.5p ad=1.5p ps=22u pd=22u
* gm/ID near 19 at 5 uA, gm about 100 uS
XM1 XN INP TAIL TAIL sg13_lv_pmos w=10u l=0.5u ng=2 as=1.5p ad=1.5p ps=12u pd=12u
XM2 XP INN TAIL TAIL sg13_lv_pmos w=10u l=0.5u ng=2 as=1.5p ad=1.5p ps=12u pd=12u
* sinks, six fingers of XMB2 (about 7 uA), L = 4u because they set the first-stage gain
XM3 S3N NB VSS VSS sg13_lv_nmos w=12u l=4u ng=6 as=1.8p ad=1.8p ps=25u pd=25u
XM4 S3P NB VSS VSS sg13_lv_nmos w=12u l=4u ng=6 as=1.8p ad=1.8p ps=25u pd=25u
* cascodes, six fingers of XMBC, so the sinks see the reference's drain voltage
* whatever the output-stage gate sits at
XMC3 XN NB S3N VSS sg13_lv_nmos w=24u l=0.5u ng=6 as=3.6p ad=3.6p ps=30u pd=30u
XMC4 XP NB S3P VSS sg13_lv_nmos w=24u l=0.5u ng=6 as=3.6p ad=3.6p ps=30u pd=30u

* common-mode control pair
* The CMFB node is compared with VCMI in a pair of its own. Steering the main
* tail instead would compare it with the input common mode, which C3 ties to
* the output, and that inner loop is positive.
XMTC CTAIL IBIAS VDD VDD sg13_lv_pmos w=4u l=1u ng=4 as=0.6p ad=0.6p ps=10u pd=10u
* The pair runs near weak inversion, so a width ratio between XM9 and XM10
* gives an offset that scales with absolute temperature. XM9 is drawn as two
* fingers 13% wider than XM10, which sets the static offset to about +5 mV and
* cancels the residual switch charge that pulls the clocked loop low.
XM9 VSS CMG CTAIL CTAIL sg13_lv_pmos w=5.9u l=0.5u ng=2 as=0.9p ad=0.9p ps=6.9u pd=6.9u
XM10P XP VCMI CTAIL CTAIL sg13_lv_pmos w=2.6u l=0.5u ng=1 as=0.8p ad=0.8p ps=6.2u pd=6.2u
XM10N XN VCMI CTAIL CTAIL sg13_lv_pmos w=2.6u l=0.5u ng=1 as=0.8p ad=0.8p ps=6.2u pd=6.2u

* output stage
* gm about 230 uS at 14 uA for the sampling-phase load
XM6P OUTP XP VSS VSS sg13_lv_nmos w=8u l=0.8u ng=2 as=1.2p ad=1.2p ps=10u pd=10u
XM6N OUTN XN VSS VSS sg13_lv_nmos w=8u l=0.8u ng=2 as=1.2p ad=1.2p ps=10u pd=10u
* 14 uA a side, for slewing into about 340 fF within the power budget
XM7P OUTP IBIAS VDD VDD sg13_lv_pmos w=12u l=1u ng=12 as=1.8p ad=1.8p ps=26u pd=26u
XM7N OUTN IBIAS VDD VDD sg13_lv_pmos w=12u l=1u ng=12 as=1.8p ad=1.8p ps=26u pd=26u

* Miller compensation
* 90 fF sets the GBW near 150 MHz, about 24 kohm puts the zero in the left half
* plane low enough to win back the margin that the cascode drains cost at XN
XCCP OUTP MZP cap_cmim w=7.7u l=7.7u
XRZP MZP XP VSS rhigh w=0.5u l=8u
XCCN OUTN MZN cap_cmim w=7.7u l=7.7u
XRZN MZN XN VSS rhigh w=0.5u l=8u

* switched-capacitor common-mode feedback
* CS is charged to VCM - VCMI during P1 and placed across the outputs and CMC
* during P2. The switches are kept near minimum size because their channel
* charge on the 17 fF and 26 fF capacitors sets most of the residual error. At
* 0.15 um the startup bench stopped with a timestep error at ss_hot.
XCMP OUTP CMC cap_cmim w=4u l=4u
XCMN OUTN CMC cap_cmim w=4u l=4u
XCSP SOP SCP cap_cmim w=3.2u l=3.2u
XCSN SON SCN cap_cmim w=3.2u l=3.2u
XSW1 SOP P2 OUTP VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.06p ad=0.06p ps=1u pd=1u
XSW2 SOP P2N OUTP VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW3 SOP P1 VCM VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.06p ad=0.06p ps=1u pd=1u
XSW4 SOP P1N VCM VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW5 SON P2 OUTN VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.06p ad=0.06p ps=1u pd=1u
XSW6 SON P2N OUTN VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW7 SON P1 VCM VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.06p ad=0.06p ps=1u pd=1u
XSW8 SON P1N VCM VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW9 SCP P2 CMC VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.06p ad=0.06p ps=1u pd=1u
XSW10 SCP P1 VCMI VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.06p ad=0.06p ps=1u pd=1u
XSW11 SCN P2 CMC VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.06p ad=0.06p ps=1u pd=1u
XSW12 SCN P1 VCMI VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.06p ad=0.06p ps=1u pd=1u
* Dummy on CMC, one switch wide, takes back the channel charge that XSW9 and
* XSW11 leave on the floating CMC node at the end of P2. Without it the common
* mode sat about 15 mV lower in the sampling phase than in the transfer phase.
XSW13 CMC P2N CMC VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.06p ad=0.06p ps=1u pd=1u
* The ota bench injects its common-mode probe across this resistor, so keep it
* a single two-terminal element between CMC and CMG.
XRCM CMC CMG VSS rppd w=0.5u l=3.9u

* dummy input capacitors, about C1 + C2, on the inputs during P1 only
XCDP DP VCMI cap_cmim w=15.6u l=15.6u
XCDN DN VCMI cap_cmim w=15.6u l=15.6u
* wide, so the dummy branch stays fast well past the loop crossover
XSD1 INP P1 DP VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=0.9p ad=0.9p ps=8u pd=8u
XSD2 INN P1 DN VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=0.9p ad=0.9p ps=8u pd=8u
XSD3 DP P2 VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XSD4 DN P2 VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

.ends ota
