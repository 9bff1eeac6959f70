* trestle-if ota_recover: common-mode recovery after the CMFB node is forced to either rail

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

* input at VCM with D = 1, so the state cycles between about 0 and +0.25 V
VINP vinps 0 {vcm}
RINP vinps inp 200
VINN vinns 0 {vcm}
RINN vinns inn 200

XO vgp vgn outp outn vcm vcmi ib p1e p1n p2 p2n vdd 0 ota

* The CMFB node is pulled to VSS from 250 to 350 ns and to VDD from 2750 to
* 2850 ns through a switch each, then let go. Pulled low, the outputs go high
* and C3 lifts the inputs, which turns the input pair off: this is the state
* that the positive inner common-mode loop would hold.
VFL fls 0 pwl(0 0 250n 0 250.15n {vdd} 350n {vdd} 350.15n 0)
RFL fls fl 200
VFH fhs 0 pwl(0 {vdd} 2750n {vdd} 2750.15n 0 2850n 0 2850.15n {vdd})
RFH fhs fh 200
XFL xo.cmc fl 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XFH xo.cmc fh vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* C1, C2 and C3 of the path's array, and its trim bank at code 7
XCAP t1p b1p t2p b2p vgp outp t1n b1n t2n b2n vgn outn 0 caparray
XTRIMP b2p t2p 0 vdd vdd vdd vcmi vdd 0 trimbank
XTRIMN b2n t2n 0 vdd vdd vdd vcmi vdd 0 trimbank

* C1 with its input, DAC and top-plate switches
XT1P b1p inp p1 p1n vdd 0 local_tgate wn=3u wp=5u
XT1N b1n inn p1 p1n vdd 0 local_tgate wn=3u wp=5u
XD1P b1p vrefn p2 p2n vdd 0 local_tgate wn=3u wp=5u
XD1N b1n vrefp p2 p2n vdd 0 local_tgate wn=3u wp=5u
XS1P t1p vcmi p1e 0 local_nswitch wn=2u
XS1N t1n vcmi p1e 0 local_nswitch wn=2u
XS2P t1p vgp p2 0 local_nswitch wn=2u
XS2N t1n vgn p2 0 local_nswitch wn=2u

* C2, sampled from the output, cross-coupled in transfer
XT2P b2p outp p1 p1n vdd 0 local_tgate wn=8u wp=16u
XT2N b2n outn p1 p1n vdd 0 local_tgate wn=8u wp=16u
XB2P b2p vcm p2 p2n vdd 0 local_tgate wn=10u wp=6u
XB2N b2n vcm p2 p2n vdd 0 local_tgate wn=10u wp=6u
XS3P t2p vcmi p1e 0 local_nswitch wn=5u
XS3N t2n vcmi p1e 0 local_nswitch wn=5u
XS4P t2p vgn p2 0 local_nswitch wn=5u
XS4N t2n vgp p2 0 local_nswitch wn=5u

* estimates: comparator input, wiring
CQP outp 0 10f
CQN outn 0 10f
CWP outp 0 10f
CWN outn 0 10f
CGP vgp 0 5f
CGN vgn 0 5f

* bench switches, at the path's sizes
.subckt local_nswitch a b g VSS wn=2u
XM a g b VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
.ends local_nswitch
.subckt local_tgate a b g gn VDD VSS wn=3u wp=5u
XMN a g b VSS sg13_lv_nmos w={wn} l=0.35u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
XMP a gn b VDD sg13_lv_pmos w={wp} l=0.18u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
.ends local_tgate

.control
set num_threads=1
save outp outn vcm xo.cmc
tran 0.1n 4900n
let cm = 0.5*(v(outp) + v(outn)) - v(vcm)

* excursion while forced, and the last time the common mode was more than 10 mV
* off after release, sampled at the end of each of the 16 transfers that follow
* (P2 falls at 122 ns in every period)
meas tran forced_low_cm find cm at=347n
meas tran forced_high_cm find cm at=2847n
let forced_low_mv = 1000*forced_low_cm
let forced_high_mv = 1000*forced_high_cm
* A common mode still off at the last sample gives 10 us, so a loop that never
* recovers cannot pass
let recover_low_ns = 0
let recover_high_ns = 0
let k = 3
while k < 19
  let at = k*125e-9 - 3e-9
  meas tran probe find cm at=$&at
  if abs(probe) > 10m
    let recover_low_ns = 1e9*(at - 350e-9)
    if k = 18
      let recover_low_ns = 10000
    end
  end
  let at = (k + 20)*125e-9 - 3e-9
  meas tran probe find cm at=$&at
  if abs(probe) > 10m
    let recover_high_ns = 1e9*(at - 2850e-9)
    if k = 18
      let recover_high_ns = 10000
    end
  end
  let k = k + 1
end
meas tran end_low find cm at=2372n
meas tran end_high find cm at=4872n
let settled_low_mv = 1000*end_low
let settled_high_mv = 1000*end_high
let recover_ns = max(recover_low_ns, recover_high_ns)
echo "forced_low_mv = $&forced_low_mv"
echo "forced_high_mv = $&forced_high_mv"
echo "recover_low_ns = $&recover_low_ns"
echo "recover_high_ns = $&recover_high_ns"
echo "settled_low_mv = $&settled_low_mv"
echo "settled_high_mv = $&settled_high_mv"
echo "recover_ns = $&recover_ns"
.endc
.end
