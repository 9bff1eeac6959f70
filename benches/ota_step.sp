* trestle-if ota_step bench: large-signal settling in the transfer phase

.option method=gear reltol=1e-4

* clocks, 8 MHz, 150 ps edges through the driver resistance
.param per=125n tr=0.15n
VP1 p1s 0 pulse(0 {vdd} 1n {tr} {tr} 59.5n {per})
VP1N p1ns 0 pulse({vdd} 0 1n {tr} {tr} 59.5n {per})
VP1E p1es 0 pulse(0 {vdd} 1n {tr} {tr} 58.5n {per})
VP2 p2s 0 pulse(0 {vdd} 62.5n {tr} {tr} 59.5n {per})
VP2N p2ns 0 pulse({vdd} 0 62.5n {tr} {tr} 59.5n {per})
RP1 p1s p1 200
RP1N p1ns p1n 200
RP1E p1es p1e 200
RP2 p2s p2 200
RP2N p2ns p2n 200

* supplies, references and input through their source resistance
VDD vdd 0 {vdd}
VCMS vcms 0 {vcm}
RCM vcms vcm 50
VCMIS vcmis 0 {vrefn}
RCMI vcmis vcmi 50
VRPS vrps 0 {vrefp}
RRP vrps vrefp 50
VRNS vrns 0 {vrefn}
RRN vrns vrefn 50
IREF vdd ibref 1u
XBIAS ibref ib ibx vdd 0 bias
IBX vdd ibx 1u

* The input equals the DAC level (INP at VREFN, INN at VREFP with D = 1), so
* C1 carries no charge and every transfer moves the state from s to -s.
VINP vinps 0 {vrefn}
RINP vinps inp 200
VINN vinns 0 {vrefp}
RINN vinns inn 200

* The path drives the OTA's P1 input with the early phase, which takes the
* dummy input capacitors off the virtual ground with the top plates.
XO vgp vgn outp outn vcm vcmi ib p1e p1n p2 p2n vdd 0 ota

* Reset switches hold s = +0.5 V differential on C3 for the first 50 ns. The
* CMFB node is held too, because C3 and the CMFB capacitors would otherwise
* need several periods of refresh to find their charge.
VRST rsts 0 pwl(0 {vdd} 50n {vdd} 50.15n 0)
VRSTN rstns 0 pwl(0 0 50n 0 50.15n {vdd})
RRST rsts rst 200
RRSTN rstns rstn 200
VSETP setp 0 {vcm+0.25}
VSETN setn 0 {vcm-0.25}
XRS1 outp setp rst rstn vdd 0 local_tgate wn=4u wp=8u
XRS2 outn setn rst rstn vdd 0 local_tgate wn=4u wp=8u
XRS3 vgp vcmi rst 0 local_nswitch wn=2u
XRS4 vgn vcmi rst 0 local_nswitch wn=2u
XRS5 xo.cmc vcmi rst 0 local_nswitch wn=1u

* C3
XC3P1 vgp outp cap_cmim w=7u l=7u
XC3P2 vgp outp cap_cmim w=7u l=7u
XC3N1 vgn outn cap_cmim w=7u l=7u
XC3N2 vgn outn cap_cmim w=7u l=7u

* C1 with its input, DAC and top-plate switches
XC1P t1p b1p cap_cmim w=7u l=7u
XC1N t1n b1n cap_cmim w=7u l=7u
XT1P b1p inp p1 p1n vdd 0 local_tgate wn=3u wp=5u
XT1N b1n inn p1 p1n vdd 0 local_tgate wn=3u wp=5u
XD1P b1p vrefn p2 p2n vdd 0 local_tgate wn=3u wp=5u
XD1N b1n vrefp p2 p2n vdd 0 local_tgate wn=3u wp=5u
XS1P t1p vcmi p1e 0 local_nswitch wn=2u
XS1N t1n vcmi p1e 0 local_nswitch wn=2u
XS2P t1p vgp p2 0 local_nswitch wn=2u
XS2N t1n vgn p2 0 local_nswitch wn=2u

* C2, sampled from the output, cross-coupled in transfer
XC2P1 t2p b2p cap_cmim w=7u l=7u
XC2P2 t2p b2p cap_cmim w=7u l=7u
XC2P3 t2p b2p cap_cmim w=7u l=7u
XC2P4 t2p b2p cap_cmim w=7u l=7u
XC2N1 t2n b2n cap_cmim w=7u l=7u
XC2N2 t2n b2n cap_cmim w=7u l=7u
XC2N3 t2n b2n cap_cmim w=7u l=7u
XC2N4 t2n b2n cap_cmim w=7u l=7u
XT2P b2p outp p1 p1n vdd 0 local_tgate wn=8u wp=16u
XT2N b2n outn p1 p1n vdd 0 local_tgate wn=8u wp=16u
XB2P b2p vcm p2 p2n vdd 0 local_tgate wn=10u wp=6u
XB2N b2n vcm p2 p2n vdd 0 local_tgate wn=10u wp=6u
XS3P t2p vcmi p1e 0 local_nswitch wn=5u
XS3N t2n vcmi p1e 0 local_nswitch wn=5u
XS4P t2p vgn p2 0 local_nswitch wn=5u
XS4N t2n vgp p2 0 local_nswitch wn=5u

* estimates: trim bank at mid code, comparator input, wiring
CTP t2p b2p 10f
CTN t2n b2n 10f
CQP outp 0 10f
CQN outn 0 10f
CWP outp 0 10f
CWN outn 0 10f
CGP vgp 0 10f
CGN vgn 0 10f

* bench switches, at the path's sizes
.subckt local_nswitch a b g VSS wn=2u
XM a g b VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
.ends local_nswitch
* NMOS at 0.35 um, which is faster than 0.13 um at ss_cold
.subckt local_tgate a b g gn VDD VSS wn=3u wp=5u
XMN a g b VSS sg13_lv_nmos w={wn} l=0.35u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
XMP a gn b VDD sg13_lv_pmos w={wp} l=0.18u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
.ends local_tgate

.control
set num_threads=1
save outp outn vgp vgn vcm i(vdd) xo.cmc
tran 0.05n 500n

* last transfer: P2 from 437.5 ns to 497.5 ns
let vd = v(outp) - v(outn)
meas tran vstart find vd at=437n
meas tran vfinal find vd at=497n
meas tran vlate find vd at=487n
let err = abs(vd - vfinal)
meas tran tsettle when err=1m fall=last from=437.5n to=497n
let settle_ns = 1e9*(tsettle - 437.5e-9)
let step_v = vfinal - vstart
let drift_mv = 1000*(vfinal - vlate)
let cm = 0.5*(v(outp) + v(outn))
meas tran cmend find cm at=497n
meas tran vcmend find v(vcm) at=497n
let cm_error_mv = 1000*(cmend - vcmend)

* common mode late in the last sampling phase, 4.5 ns before P1E falls
meas tran cmsample find cm at=430n
meas tran vcmsample find v(vcm) at=430n
let cm_error_sampling_mv = 1000*(cmsample - vcmsample)
meas tran iavg avg i(vdd) from=250n to=500n
let supply_ua = -1e6*iavg
echo "step_v = $&step_v"
echo "settle_ns = $&settle_ns"
echo "drift_last10ns_mv = $&drift_mv"
echo "cm_error_mv = $&cm_error_mv"
echo "cm_error_sampling_mv = $&cm_error_sampling_mv"
echo "supply_ua = $&supply_ua"
.endc
.end
