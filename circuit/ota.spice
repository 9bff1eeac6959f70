* trestle-if path OTA: two-stage Miller, PMOS input, SC common-mode feedback
.subckt ota INP INN OUTP OUTN VCM VCMI IBIAS P1 P1N P2 P2N VDD VSS

* Every current source is whole fingers of its reference. PMOS unit 2/2 um
* and NMOS unit 4/8 um, each near 1 uA: long units so that the sink and tail
* currents of one OTA match to about 1% (1 sigma), which the common-mode pair
* has to absorb.

* bias reference, 1 uA out of IBIAS
XMB0 IBIAS IBIAS VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* four fingers of XMB0 feed the sink reference
XMB1 NR IBIAS VDD VDD sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* XMR copies the input devices' current density at VCMI, so XMB1 sees the
* tail's drain voltage and the sinks track the tail over corners
XMR NB VCMI NR NR sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* Wide-swing cascode bias. XMB3 (one finger of XMB0) and the long, narrow
* XMBN set the cascode gates NC. The first-stage output sits at XM6's gate,
* only 0.26 V at ff and 27 C, where the sinks and cascodes cannot both be
* saturated. With a 12 um XMBN the cascodes were deep in triode there and
* saturated at -40 C, so the gain of a fast die rose by 4.7 dB (3.2 dB in the
* first stage) from its trim at 27 C to ff_cold, and its trimmed pole with it.
* At 8 um the cascodes are saturated at tt and 25 mV short at ff and 27 C,
* and the sinks sit 7 mV into triode at ss_cold.
* Self-biased from NB, XMB2 ran in triode and each millivolt of XMBC's
* threshold moved the sink current by 1.3%. A resistor from NC to NB stopped
* 3 of 8 mismatch seeds of the settle bench with "timestep too small".
XMB3 NC IBIAS VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBN NC NC VSS VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBC NB NC NBX VSS sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMB2 NBX NB VSS VSS sg13_lv_nmos w=16u l=8u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* input stage
* tail, ten fingers of XMB0 (about 11 uA at tt)
XMT TAIL IBIAS VDD VDD sg13_lv_pmos w=20u l=2u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
* gm/ID near 19 at 5 uA, gm about 100 uS
XM1 XN INP TAIL TAIL sg13_lv_pmos w=10u l=0.5u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
XM2 XP INN TAIL TAIL sg13_lv_pmos w=10u l=0.5u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
* sinks, six fingers of the NMOS unit
XM3 S3N NB VSS VSS sg13_lv_nmos w=24u l=8u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
XM4 S3P NB VSS VSS sg13_lv_nmos w=24u l=8u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
* cascodes at the current density of XMBC
XMC3 XN NC S3N VSS sg13_lv_nmos w=24u l=0.5u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
XMC4 XP NC S3P VSS sg13_lv_nmos w=24u l=0.5u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u

* common-mode control pair
* The CMFB node is compared with VCMI in a pair of its own. Steering the main
* tail instead would compare it with the input common mode, which C3 ties to
* the output, and that inner loop is positive. XM9 and XM10P plus XM10N are
* equal in width and take 2 uA each at balance, so no skew is drawn; eight
* fingers of 3/1 um share one common centroid.
XMTC CTAIL IBIAS VDD VDD sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XM9 VSS CMG CTAIL CTAIL sg13_lv_pmos w=12u l=1u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XM10P XP VCMI CTAIL CTAIL sg13_lv_pmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XM10N XN VCMI CTAIL CTAIL sg13_lv_pmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* output stage
* gm about 230 uS at 14 uA for the sampling-phase load. 6/0.25 um, not
* 8/0.45 um: half the gate capacitance on XN and XP (10 fF, not 21 fF), and the
* higher threshold lifts them by 0.04 V. At ff, 85 C with fast passives the
* nulling resistor is smallest and the cascodes sit in triode (XN at 0.22 V left
* them 15 mV); there the transfer rang and took 48 ns, now 34 to 39 ns. The cost
* is 2 dB of DC gain at tt and 2.5 ns more settling at ss_hot. At 0.4 um (8 um
* wide) the settle bench stopped on a NaN solution at tt and ss_hot.
XM6P OUTP XP VSS VSS sg13_lv_nmos w=6u l=0.25u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XM6N OUTN XN VSS VSS sg13_lv_nmos w=6u l=0.25u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
* twelve fingers of XMB0 a side (about 14 uA at tt)
XM7P OUTP IBIAS VDD VDD sg13_lv_pmos w=24u l=2u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
XM7N OUTN IBIAS VDD VDD sg13_lv_pmos w=24u l=2u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u

* Miller compensation
* About 90 fF (7.7 um square) sets the GBW near 150 MHz, and 21 kohm at tt
* (6.5 um) puts the zero in the left half plane. The resistor is shorter than
* the 8 um it was: in the transfer phase at ss_cold, where the feedback factor is
* high, the loop gain above the zero (gm1 times the resistor times that factor)
* sits near unity and leaves a slow tail, so the faster output device needs
* less resistor (6.5 um with the 0.25 um output device: 7 um gave 40.7 ns at
* ss_cold, and 6 um sped the DAC transfer but slowed the swap, 39.7 ns). Less
* capacitance slows the swap too (7.5 um square: 41.5 ns). Sampling-phase
* margin comes from the dummy input capacitors instead. More capacitance does
* not pay: 8 um square gave about 2 degrees more and 42.1 ns in the settle bench
* at ss_cold.
XCCP OUTP MZP cap_cmim w=7.7u l=7.7u
XRZP MZP XP VSS rhigh w=0.5u l=6.5u
XCCN OUTN MZN cap_cmim w=7.7u l=7.7u
XRZN MZN XN VSS rhigh w=0.5u l=6.5u

* switched-capacitor common-mode feedback
* CS is charged to VCM - VCMI during P1 and placed across the outputs and CMC
* during P2. The switches are kept near minimum size because their channel
* charge on the 17 fF and 26 fF capacitors sets most of the residual error. At
* 0.15 um the startup bench stopped with a timestep error at ss_hot.
XCMP OUTP CMC cap_cmim w=4u l=4u
XCMN OUTN CMC cap_cmim w=4u l=4u
XCSP SOP SCP cap_cmim w=3.2u l=3.2u
XCSN SON SCN cap_cmim w=3.2u l=3.2u
XSW1 SOP P2 OUTP VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XSW2 SOP P2N OUTP VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XSW3 SOP P1 VCM VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XSW4 SOP P1N VCM VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XSW5 SON P2 OUTN VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XSW6 SON P2N OUTN VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XSW7 SON P1 VCM VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XSW8 SON P1N VCM VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XSW9 SCP P2 CMC VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XSW10 SCP P1 VCMI VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XSW11 SCN P2 CMC VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XSW12 SCN P1 VCMI VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
* Dummy on CMC, one switch wide, takes back the channel charge that XSW9 and
* XSW11 leave on the floating CMC node at the end of P2. Without it the common
* mode sat about 15 mV lower in the sampling phase than in the transfer phase.
XSW13 CMC P2N CMC VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
* The ota bench injects its common-mode probe across this resistor, so keep it
* a single two-terminal element between CMC and CMG.
XRCM CMC CMG VSS rppd w=0.5u l=3.9u

* Dummy input capacitors, on the inputs during P1 only. At about 2.3 times
* C1 + C2 (24 um square) they hold the sampling-phase feedback factor near
* 0.15, which leaves the differential loop 60 degrees at ff_hot_low and the
* transfer phase untouched. A smaller size settles the sampling phase sooner
* at 27 C but rings longer at ss_hot, so it trades the trimmed pole's rise
* from 27 C to ff_cold against its fall to ss_hot (25 um: +0.0025 and
* -0.0040, 24 um: +0.0020 and -0.0048).
XCDP DP VCMI cap_cmim w=24u l=24u
XCDN DN VCMI cap_cmim w=24u l=24u
* wide, so the dummy branch stays fast well past the loop crossover
XSD1 INP P1 DP VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XSD2 INN P1 DN VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XSD3 DP P2 VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSD4 DN P2 VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends ota
