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
* XMBN set the cascode gates NC. XN and XP sit at XM6's gate, too low for the
* sinks and the cascodes to saturate together at every corner. At 8 um the
* cascodes stay near saturation at 27 C. At 12 um they were in triode there, so
* a fast die gained about 5 dB of DC gain towards -40 C and its trimmed pole
* rose with it. The sinks sit a few millivolts into triode at ss_cold instead.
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
* gm about 230 uS at 14 uA for the sampling-phase load. The short device puts
* half the gate capacitance of 8/0.45 um on XN and XP and lifts them by about
* 0.04 V, so the transfer stays damped at ff, 85 C with fast passives, where the
* nulling resistor is smallest. It costs about 2 dB of DC gain.
XM6P OUTP XP VSS VSS sg13_lv_nmos w=6u l=0.25u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XM6N OUTN XN VSS VSS sg13_lv_nmos w=6u l=0.25u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
* twelve fingers of XMB0 a side (about 14 uA at tt)
XM7P OUTP IBIAS VDD VDD sg13_lv_pmos w=24u l=2u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
XM7N OUTN IBIAS VDD VDD sg13_lv_pmos w=24u l=2u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u

* Miller compensation
* About 90 fF (7.7 um square) sets the GBW near 150 MHz, and 21 kohm at tt
* (6.5 um) puts the zero in the left half plane. In the transfer phase at
* ss_cold, where the feedback factor is high, the loop gain above the zero (gm1
* times the resistor times that factor) sits near unity and leaves a slow tail.
* So the resistor is kept short. A 6 um or 7 um resistor, and a 7.5 um or 8 um
* square capacitor, each settled slower there. Sampling-phase margin comes from
* the dummy input capacitors instead.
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
* C1 + C2 (24 um square) they hold the sampling-phase feedback factor near 0.15
* and leave the transfer phase untouched. A smaller size settles the sampling
* phase sooner at 27 C but rings longer at ss_hot, so it trades the trimmed
* pole's rise from 27 C to ff_cold against its fall to ss_hot.
* Reset to VCMI in the transfer phase, each dummy carries its share of the
* input offset away every cycle, so the path's offset is 8.3 times the input
* offset (12.3 mV rms over mismatch); the trim's bit-density limit is set
* against that spread. A dummy that kept its charge would carry away the change
* of vg instead, which doubles its pull and noise at the band centre, where vg
* changes sign every sample.
XCDP DP VCMI cap_cmim w=24u l=24u
XCDN DN VCMI cap_cmim w=24u l=24u
* wide, so the dummy branch stays fast well past the loop crossover
XSD1 INP P1 DP VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XSD2 INN P1 DN VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XSD3 DP P2 VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSD4 DN P2 VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends ota
