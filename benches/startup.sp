* startup: supply ramp with the clock running, reset from the wrong state, release near a CLK edge
* The supply and references ramp over 1 us with CLK running. At 1245 ns, while CLK is low,
* a current pulse pulls the divider's q low (path B sampling, the opposite of its reset state),
* and RSTN falls 5 ns later. RSTN stays low over four rising CLK edges and is released at
* 1500 ns while CLK is low. cm_error_mv is the worst output common-mode error of both paths
* 3 us after the ramp ends. A second reset is released 0.2 ns before a rising CLK edge.
.include ../circuit/path.spice
.include ../circuit/trestle.spice
.option method=gear reltol=1e-4

vvdd vdd_src 0 pwl(0 0 1u {vdd})
rvdd vdd_src vdd 1
cvdd vdd 0 100p
vvrefp vrefp_src 0 pwl(0 0 1u {vrefp})
rvrefp vrefp_src vrefp 50
vvrefn vrefn_src 0 pwl(0 0 1u {vrefn})
rvrefn vrefn_src vrefn 50
vvcm vcm_src 0 pwl(0 0 1u {vcm})
rvcm vcm_src vcm 50
iibias 0 ibias 1u

* rising CLK edges at 20 ns + k 62.5 ns
vclk clk_src 0 pulse(0 {vdd} 20n 0.2n 0.2n 31.05n 62.5n)
rclk clk_src clk 100
vrstn rstn_src 0 pwl(0 0 1n {vdd} 1250n {vdd} 1250.2n 0 1500n 0 1500.2n {vdd}
+ 4120n {vdd} 4120.2n 0 4269.7n 0 4269.9n {vdd})
rrstn rstn_src rstn 1k

* wrong state forced on the divider's slave latch, 60 uA for 2 ns against its keeper
iwrong xdut.xclock.q 0 pwl(0 0 1244n 0 1244.2n 60u 1246n 60u 1246.2n 0)

* inputs at VCM
rinp vcm inp 200
rinn vcm inn 200

xdut inp inn clk rstn vcm vrefp vrefn ibias 0 vdd vdd vdd 0 vdd vdd vdd douta doutb dphase vdd 0 trestle
cdouta douta 0 50f
cdoutb doutb 0 50f
cdphase dphase 0 50f

.control
set num_threads=1
save v(vdd) v(dphase) v(xdut.outpa) v(xdut.outna) v(xdut.outpb) v(xdut.outnb) v(vcm) v(rstn)
+ v(xdut.da) v(xdut.dab) v(xdut.db) v(xdut.dbb) v(xdut.pa1e) v(xdut.pa2) v(xdut.pb1e) v(xdut.pb2)
tran 1n 4.6u
define larger(first_value, second_value) (first_value + second_value + abs(first_value - second_value)) / 2
define smaller(first_value, second_value) (first_value + second_value - abs(first_value - second_value)) / 2
let half = vecmax(v(vdd)) / 2

* DPHASE: wrong before reset, high after each of four rising CLK edges in
* reset, then low after the first edge past the release and high after the next
meas tran forced_level find v(dphase) at=1249n
let reset_ok = forced_level lt half
foreach at 1300n 1362.5n 1425n 1487.5n 1612n
  meas tran level find v(dphase) at=$at
  let reset_ok = reset_ok and (level gt half)
end
meas tran level find v(dphase) at=1550n
let reset_ok = reset_ok and (level lt half)
echo "reset_ok = $&reset_ok"

* comparator latches in reset: worst distance of Q or QB from its nearest rail
let latch_rail = 0
foreach node xdut.da xdut.dab xdut.db xdut.dbb
  meas tran level find v($node) at=1480n
  let latch_rail = larger(latch_rail, smaller(level, 2 * half - level))
end
let latch_rail_mv = 1000 * latch_rail
echo "latch_rail_mv = $&latch_rail_mv"

let cm_a = (v(xdut.outpa) + v(xdut.outna)) / 2 - v(vcm)
let cm_b = (v(xdut.outpb) + v(xdut.outnb)) / 2 - v(vcm)
meas tran error_a find cm_a at=4u
meas tran error_b find cm_b at=4u
let worst = 1000 * max(abs(error_a), abs(error_b))
echo "cm_error_mv = $&worst"

* Release near a CLK edge: the narrowest of the first two pulses of each
* phase after the release. A clean phase is high for about 60 ns.
let narrowest = 1
foreach node xdut.pa1e xdut.pa2 xdut.pb1e xdut.pb2
  let from = 4269e-9
  repeat 2
    meas tran rise_at when v($node)=$&half rise=1 td=$&from
    meas tran fall_at when v($node)=$&half fall=1 td=$&rise_at
    let narrowest = smaller(narrowest, fall_at - rise_at)
    let from = fall_at
  end
end
let near_edge_min_phase_ns = 1e9 * narrowest
echo "near_edge_min_phase_ns = $&near_edge_min_phase_ns"
.endc
.end
