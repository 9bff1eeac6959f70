* trestle-if ota bench: loop gain of the path OTA under the path load

.option method=gear reltol=1e-4

* Path capacitors and phase switches around one OTA, one half per side. The
* phase levels (ph1, ph2) pick the configuration and the AC magnitudes pick
* which probe is active, so each instance below is one Tian/Middlebrook run.
.subckt probe VDD VSS IB ph1=0 ph2=1 vdm=0 idm=0 icv=0 ici=0 ig=0

* references and input, each through its source resistance; every probe has
* its own so that one probe's injection cannot reach another
VCMS vcms VSS {vcm}
RCM vcms VCM 50
VCMIS vcmis VSS {vrefn}
RCMI vcmis VCMI 50
VRPS vrps VSS {vrefp}
RRP vrps VREFP 50
VRNS vrns VSS {vrefn}
RRN vrns VREFN 50
VINS vins VSS {vcm}
RIN vins VIN 200

* phase levels
VP1 p1 VSS {ph1*vdd}
VP1N p1n VSS {(1-ph1)*vdd}
VP1E p1e VSS {ph1*vdd}
VP2 p2 VSS {ph2*vdd}
VP2N p2n VSS {(1-ph2)*vdd}

XO vgp vgn op on VCM VCMI IB p1 p1n p2 p2n VDD VSS ota
.nodeset v(op)={vcm} v(on)={vcm} v(vgp)={vrefn} v(vgn)={vrefn} v(xo.cmc)={vrefn}

* differential probe at the OTA outputs
Vdp outp op dc 0 ac {vdm}
Vdn outn on dc 0 ac {vdm} 180
Idp VSS outp dc 0 ac {idm}
Idn VSS outn dc 0 ac {idm} 180

* common-mode probe across the OTA's own CMC-CMG resistor, as a Norton source
Icv xo.cmc xo.cmg dc 0 ac {icv}
Ici VSS xo.cmg dc 0 ac {ici}

* input excitation for the open-loop gain
Igp VSS vgp dc 0 ac {ig}
Ign VSS vgn dc 0 ac {ig} 180

* DC-only loops through 1 TH. They stand in for the switched charge that holds
* the virtual ground at VCMI and the CMFB node at its refreshed level, which a
* static operating point cannot see. At 10 Hz and above they are open.
Bgp gp VSS v = v(VCMI) + 0.5*(v(op) - v(on))
Bgn gn VSS v = v(VCMI) - 0.5*(v(op) - v(on))
Lgp vgp gp 1e12
Lgn vgn gn 1e12
Bcm cm VSS v = 0.5*(v(op) + v(on)) - v(VCM) + v(VCMI)
Lcm xo.cmc cm 1e12

* C1, C2 and C3 of the path's own array (C3 always across the OTA), and its
* trim bank at code 7 beside C2
XCAP t1p b1p t2p b2p vgp outp t1n b1n t2n b2n vgn outn VSS caparray
XTRIMP b2p t2p VSS VDD VDD VDD VCMI VDD VSS trimbank
XTRIMN b2n t2n VSS VDD VDD VDD VCMI VDD VSS trimbank

* C1, input and DAC branch (D = 1: P side to VREFN)
XT1P b1p VIN p1 p1n VDD VSS local_tgate wn=3u wp=5u
XT1N b1n VIN p1 p1n VDD VSS local_tgate wn=3u wp=5u
XD1P b1p VREFN p2 p2n VDD VSS local_tgate wn=3u wp=5u
XD1N b1n VREFP p2 p2n VDD VSS local_tgate wn=3u wp=5u
XS1P t1p VCMI p1e VSS local_nswitch wn=2u
XS1N t1n VCMI p1e VSS local_nswitch wn=2u
XS2P t1p vgp p2 VSS local_nswitch wn=2u
XS2N t1n vgn p2 VSS local_nswitch wn=2u

* C2, sampled from the output, cross-coupled in transfer
XT2P b2p outp p1 p1n VDD VSS local_tgate wn=8u wp=16u
XT2N b2n outn p1 p1n VDD VSS local_tgate wn=8u wp=16u
XB2P b2p VCM p2 p2n VDD VSS local_tgate wn=10u wp=6u
XB2N b2n VCM p2 p2n VDD VSS local_tgate wn=10u wp=6u
XS3P t2p VCMI p1e VSS local_nswitch wn=5u
XS3N t2n VCMI p1e VSS local_nswitch wn=5u
XS4P t2p vgn p2 VSS local_nswitch wn=5u
XS4N t2n vgp p2 VSS local_nswitch wn=5u

* estimates: comparator input, wiring
CQP outp VSS 10f
CQN outn VSS 10f
CWP outp VSS 10f
CWN outn VSS 10f
CGP vgp VSS 5f
CGN vgn VSS 5f
.ends probe

* bench switches, at the path's sizes
.subckt local_nswitch a b g VSS wn=2u
XM a g b VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
.ends local_nswitch
* NMOS at 0.35 um, which is faster than 0.13 um at ss_cold
.subckt local_tgate a b g gn VDD VSS wn=3u wp=5u
XMN a g b VSS sg13_lv_nmos w={wn} l=0.35u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
XMP a gn b VDD sg13_lv_pmos w={wp} l=0.18u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
.ends local_tgate

* supplies
VDD vdd 0 {vdd}
VDDG vddg 0 {vdd}

* bias: the gain instance gets the real bias cell, the others a 1 uA sink
IREF vdd ibref 1u
XBIAS ibref ibg ibx vdd 0 bias
IBX vdd ibx 1u

* transfer configuration
XTG vddg 0 ibg probe ph1=0 ph2=1 ig=1
XTDV vdd 0 ib1 probe ph1=0 ph2=1 vdm=1
XTDI vdd 0 ib2 probe ph1=0 ph2=1 idm=1
XTCV vdd 0 ib3 probe ph1=0 ph2=1 icv=1m
XTCI vdd 0 ib4 probe ph1=0 ph2=1 ici=1m
IB1 ib1 0 1u
IB2 ib2 0 1u
IB3 ib3 0 1u
IB4 ib4 0 1u

* sampling configuration
XSDV vdd 0 ib5 probe ph1=1 ph2=0 vdm=1
XSDI vdd 0 ib6 probe ph1=1 ph2=0 idm=1
XSCV vdd 0 ib7 probe ph1=1 ph2=0 icv=1m
XSCI vdd 0 ib8 probe ph1=1 ph2=0 ici=1m
IB5 ib5 0 1u
IB6 ib6 0 1u
IB7 ib7 0 1u
IB8 ib8 0 1u

* replica of the CMC-CMG resistor, to scale the Norton probe
XRREP rra rrb 0 rppd w=0.5u l=3.9u
VRRA rra 0 {vrefn+0.05}
VRRB rrb 0 {vrefn}

.control
set num_threads=1
op
let supply = -i(vddg)
let outcm = 0.5*(v(xtg.op) + v(xtg.on))
let cmerr = 1000*(outcm - v(xtg.vcm))
let rcm = 0.05/i(vrrb)
let supply_ua = 1e6*supply
echo "out_cm_error_mv = $&cmerr"

* A failed operating point falls back to a transient one without notice, so
* print the supply current only when the outputs sit near VCM.
if abs(cmerr) < 60
  echo "supply_ua = $&supply_ua"
else
  echo "operating point suspect: output common mode $&cmerr mV off"
end

ac dec 20 10 10g
let rc = op1.rcm

* open-loop gain under the path load, transfer configuration
let aol = (v(xtg.op) - v(xtg.on))/(v(xtg.vgp) - v(xtg.vgn))
let aol_db = db(aol)
meas ac gain_db find aol_db at=10
meas ac a3m find aol_db at=3e6
let gbw_mhz = 3*10^(a3m/20)

* differential loop, Middlebrook's two injections combined
let tv = -(v(xtdv.op) - v(xtdv.on))/(v(xtdv.outp) - v(xtdv.outn))
let ir = 0.5*(i(v.xtdi.vdp) - i(v.xtdi.vdn))
let ti = ir/(1 - ir)
let tdt = (tv*ti - 1)/(tv + ti + 2)
let tv = -(v(xsdv.op) - v(xsdv.on))/(v(xsdv.outp) - v(xsdv.outn))
let ir = 0.5*(i(v.xsdi.vdp) - i(v.xsdi.vdn))
let ti = ir/(1 - ir)
let tds = (tv*ti - 1)/(tv + ti + 2)

* common-mode loop, voltage injection equal to 1 mA times the resistor
let tv = 1e-3*rc/v(xtcv.xo.cmg) - 1
let ir = (v(xtci.xo.cmg) - v(xtci.xo.cmc))/rc
let ti = ir/(1e-3 - ir)
let tct = (tv*ti - 1)/(tv + ti + 2)
let tv = 1e-3*rc/v(xscv.xo.cmg) - 1
let ir = (v(xsci.xo.cmg) - v(xsci.xo.cmc))/rc
let ti = ir/(1e-3 - ir)
let tcs = (tv*ti - 1)/(tv + ti + 2)

let mdt = db(tdt)
let mds = db(tds)
let mct = db(tct)
let mcs = db(tcs)
* Phase margin. The continuous phase is referred to 1 MHz, where every loop is
* on its first-order slope. Below a few hundred kHz the common-mode return
* ratio also holds the weak positive loop through C3, the input common mode
* and the tail's output conductance, which turns its low-frequency phase.
let pdt = 180/pi*cph(tdt)
let pds = 180/pi*cph(tds)
let pct = 180/pi*cph(tct)
let pcs = 180/pi*cph(tcs)
let pdt = 180 + pdt - 360*floor((pdt[100] + 180)/360)
let pds = 180 + pds - 360*floor((pds[100] + 180)/360)
let pct = 180 + pct - 360*floor((pct[100] + 180)/360)
let pcs = 180 + pcs - 360*floor((pcs[100] + 180)/360)
meas ac fdt when mdt=0 fall=1
meas ac fds when mds=0 fall=1
meas ac fct when mct=0 fall=1
meas ac fcs when mcs=0 fall=1
meas ac pm_dm_transfer_deg find pdt at=fdt
meas ac pm_dm_sampling_deg find pds at=fds
meas ac pm_cm_transfer_deg find pct at=fct
meas ac pm_cm_sampling_deg find pcs at=fcs
meas ac tdc_dm find mdt at=1e3
meas ac tdc_cm find mct at=1e3
meas ac tdc_cm_sampling find mcs at=1e3

* Low-frequency sign of each loop. A negative feedback loop reads near 0
* degrees here; near 180 degrees the return ratio is negative and the loop
* holds only with an open-loop pole in the right half plane.
let rdt = 180/pi*ph(tdt)
let rct = 180/pi*ph(tct)
let rcs = 180/pi*ph(tcs)
meas ac loop_1khz_dm_deg find rdt at=1e3
meas ac loop_1khz_cm_deg find rct at=1e3
meas ac loop_1khz_cm_sampling_deg find rcs at=1e3
let pm_deg = min(min(pm_dm_transfer_deg, pm_dm_sampling_deg), min(pm_cm_transfer_deg, pm_cm_sampling_deg))
let fdt_mhz = fdt/1e6
let fds_mhz = fds/1e6
let fct_mhz = fct/1e6
let fcs_mhz = fcs/1e6

echo "gain_db = $&gain_db"
echo "gbw_mhz = $&gbw_mhz"
echo "pm_dm_transfer_deg = $&pm_dm_transfer_deg"
echo "pm_dm_sampling_deg = $&pm_dm_sampling_deg"
echo "pm_cm_transfer_deg = $&pm_cm_transfer_deg"
echo "pm_cm_sampling_deg = $&pm_cm_sampling_deg"
echo "pm_deg = $&pm_deg"
echo "ugf_dm_transfer_mhz = $&fdt_mhz"
echo "ugf_dm_sampling_mhz = $&fds_mhz"
echo "ugf_cm_transfer_mhz = $&fct_mhz"
echo "ugf_cm_sampling_mhz = $&fcs_mhz"
echo "loop_1khz_dm_db = $&tdc_dm"
echo "loop_1khz_cm_db = $&tdc_cm"
echo "loop_1khz_cm_sampling_db = $&tdc_cm_sampling"
echo "loop_1khz_dm_deg = $&loop_1khz_dm_deg"
echo "loop_1khz_cm_deg = $&loop_1khz_cm_deg"
echo "loop_1khz_cm_sampling_deg = $&loop_1khz_cm_sampling_deg"
.endc
.end
