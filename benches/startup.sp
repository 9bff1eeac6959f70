* startup: supply ramp with the clock running, divider started in the wrong state, then RSTN
* The supply and references ramp over 1 us. The divider starts with q low (path B sampling),
* the opposite of its reset state. RSTN is pulsed low from 1.2 to 1.44 us and released while
* CLK is low. cm_error_mv is the worst output common-mode error of both paths 3 us after the
* ramp ends.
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

vclk clk_src 0 pulse(0 {vdd} 20n 0.2n 0.2n 31.05n 62.5n)
rclk clk_src clk 100
vrstn rstn_src 0 pwl(0 0 1n {vdd} 1200n {vdd} 1200.2n 0 1440n 0 1440.2n {vdd})
rrstn rstn_src rstn 1k

* inputs at VCM
rinp vcm inp 200
rinn vcm inn 200

xdut inp inn clk rstn vcm vrefp vrefn ibias 0 vdd vdd vdd 0 vdd vdd vdd douta doutb dphase vdd 0 trestle
cdouta douta 0 50f
cdoutb doutb 0 50f
cdphase dphase 0 50f

.ic v(xdut.xclock.q)=0 v(xdut.xclock.qb)={vdd}

.control
set num_threads=1
save v(vdd) v(dphase) v(xdut.outpa) v(xdut.outna) v(xdut.outpb) v(xdut.outnb) v(vcm) v(rstn)
tran 1n 4.1u
let half = vecmax(v(vdd)) / 2
* reset state: DPHASE high (path A sampling) at the end of the pulse
meas tran reset_level find v(dphase) at=1435n
* first rising CLK edge after release is at 1457.5 ns and ends A's sampling
meas tran after_edge find v(dphase) at=1490n
let reset_ok = (reset_level gt half) and (after_edge lt half)
echo "reset_ok = $&reset_ok"
let cm_a = (v(xdut.outpa) + v(xdut.outna)) / 2 - v(vcm)
let cm_b = (v(xdut.outpb) + v(xdut.outnb)) / 2 - v(vcm)
meas tran error_a find cm_a at=4u
meas tran error_b find cm_b at=4u
let worst = 1000 * max(abs(error_a), abs(error_b))
echo "cm_error_mv = $&worst"
.endc
.end
