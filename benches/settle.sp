* settle: the worst transfer, the path output stepping across its range, with and without DAC charge
* D = 1 holds d = -0.5 V. The input sits at x = d (u = 0) while the loop settles, then one
* sample at x = +0.5 V sets s = +0.5 V, and x = -0.5 V after it makes every following transfer
* swap s for -s with the C1 bottom plate at VREFN in both phases. Then x = 0 makes the state
* cycle between +0.5 V and -0.25 V while the DAC moves C1 from VCM to VREFN in every transfer.
* settle_ns is the worst of the four transfers.
.include ../circuit/path.spice
* Mismatch seed 1 at ss_cold stopped with "timestep too small" at the reset release
* under the default reltol; 1e-4 goes through, as in the other benches.
.option method=gear reltol=1e-4

vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
cvdd vdd 0 100p
vvrefp vrefp_src 0 {vrefp}
rvrefp vrefp_src vrefp 50
vvrefn vrefn_src 0 {vrefn}
rvrefn vrefn_src vrefn 50
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 50
iibias 0 ibias 1u

vclk clk_src 0 pulse(0 {vdd} 20n 0.2n 0.2n 31.05n 62.5n)
rclk clk_src clk 100
vrstn rstn_src 0 pwl(0 0 180n 0 180.2n {vdd})
rrstn rstn_src rstn 1k

* x = -0.5 V, one sample at +0.5 V (path A samples at the CLK edge at 1457.5 ns), then x = 0
* from the sample at 1832.5 ns on
vinp inp_src 0 pwl(0 {vcm - 0.25} 1400n {vcm - 0.25} 1401n {vcm + 0.25} 1500n {vcm + 0.25} 1501n {vcm - 0.25}
+ 1771n {vcm - 0.25} 1772n {vcm})
rinp inp_src inp 200
vinn inn_src 0 pwl(0 {vcm + 0.25} 1400n {vcm + 0.25} 1401n {vcm - 0.25} 1500n {vcm - 0.25} 1501n {vcm + 0.25}
+ 1771n {vcm + 0.25} 1772n {vcm})
rinn inn_src inn 200
vd d_src 0 {vdd}
rd d_src d 1k
vdb db_src 0 0
rdb db_src db 1k

* nominal trim code 7
vt3 t3 0 0
vt2 t2 0 {vdd}
vt1 t1 0 {vdd}
vt0 t0 0 {vdd}

xclk clk rstn pa1 pa1n pa1e pa2 pa2n stra pb1 pb1n pb1e pb2 pb2n strb dph vdd 0 clockgen
xbias ibias iba ibb vdd 0 bias
xpath inp inn outp outn d db vcm vrefn vrefp vrefn iba pa1 pa1n pa1e pa2 pa2n t3 t2 t1 t0 vdd 0 path
xcmp outp outn stra rstn q qb vdd 0 comparator
xdph dph dphase vdd 0 outbuf
cdphase dphase 0 50f
xpathb vcm vcm outpb outnb 0 vdd vcm vrefn vrefp vrefn ibb pb1 pb1n pb1e pb2 pb2n 0 0 0 0 vdd 0 path

* With u = 0 the path only swaps s for -s, so the kick lands on whatever state the
* start-up left. Start from s = 0; the deck checks it before the kick. The virtual
* grounds and CMFB nodes of both paths start where their loops settle, because a
* static phase leaves them on capacitors.
.ic v(outp)={vcm} v(outn)={vcm} v(xpath.vgp)={vrefn} v(xpath.vgn)={vrefn} v(xpath.xota.cmc)={vrefn}
.ic v(outpb)={vcm} v(outnb)={vcm} v(xpathb.vgp)={vrefn} v(xpathb.vgn)={vrefn} v(xpathb.xota.cmc)={vrefn}

.control
set num_threads=1
save v(vdd) v(outp) v(outn) v(pa2) v(xpath.c1tp) v(xpath.c1tn) v(xpath.c2tp) v(xpath.c2tn) v(xpath.vgp) v(xpath.vgn)
+ v(xpath.c1bp) v(xpath.c1bn) v(xpath.c2bp) v(xpath.c2bn) v(vcm) v(vrefp) v(vrefn)
tran 1n 2050n
let state = v(outp) - v(outn)
let half = vecmax(v(vdd)) / 2
meas tran kick_start find state at=1395n
let state_before_kick_mv = 1000 * abs(kick_start)
echo "state_before_kick_mv = $&state_before_kick_mv"
let top_c1p = v(xpath.c1tp) - v(xpath.vgp)
let top_c1n = v(xpath.c1tn) - v(xpath.vgn)
let top_c2p = v(xpath.c2tp) - v(xpath.vgn)
let top_c2n = v(xpath.c2tn) - v(xpath.vgp)
let bottom_c2p = v(xpath.c2bp) - v(vcm)
let bottom_c2n = v(xpath.c2bn) - v(vcm)
let bottom_c1p = v(xpath.c1bp) - v(vrefn)
let bottom_c1n = v(xpath.c1bn) - v(vrefp)
let worst = 0
let worst_swap = 0
let worst_dac = 0
let index = 0
* x = d: transfers from 1582.5 ns (into -s) and 1707.5 ns (into +s)
* x = 0: transfers from 1832.5 ns (into -0.25 V) and 1957.5 ns (into +0.5 V)
let res_c1 = 0
let res_c2 = 0
let res_b2 = 0
let res_b1 = 0
foreach start 1582.5n 1707.5n 1832.5n 1957.5n
  meas tran rise_at when v(pa2)=$&half rise=1 from=$start
  meas tran fall_at when v(pa2)=$&half fall=1 from=$start
  let before = fall_at - 0.5n
  meas tran final find state at=$&before
  let error = abs(state - final)
  meas tran last_out when error=1m fall=last from=$&rise_at to=$&before
  let settle = (last_out - rise_at) * 1e9
  echo "transfer from $start settles in $&settle ns to $&final V"
  if settle > worst
    let worst = settle
  end
  if index < 2
    let worst_swap = max(worst_swap, settle)
  else
    let worst_dac = max(worst_dac, settle)
  end
  let index = index + 1
  meas tran res_c1p find top_c1p at=$&before
  meas tran res_c1n find top_c1n at=$&before
  meas tran res_c2p find top_c2p at=$&before
  meas tran res_c2n find top_c2n at=$&before
  meas tran res_b2p find bottom_c2p at=$&before
  meas tran res_b2n find bottom_c2n at=$&before
  meas tran res_b1p find bottom_c1p at=$&before
  meas tran res_b1n find bottom_c1n at=$&before
  let res_c1 = max(res_c1, max(abs(res_c1p), abs(res_c1n)))
  let res_c2 = max(res_c2, max(abs(res_c2p), abs(res_c2n)))
  let res_b2 = max(res_b2, max(abs(res_b2p), abs(res_b2n)))
  let res_b1 = max(res_b1, max(abs(res_b1p), abs(res_b1n)))
end
echo "settle_swap_ns = $&worst_swap"
echo "settle_dac_ns = $&worst_dac"
echo "settle_ns = $&worst"
let top_c1 = 1e6 * res_c1
let top_c2 = 1e6 * res_c2
let bottom_c2 = 1e6 * res_b2
let bottom_c1 = 1e6 * res_b1
echo "residual_c1_top_uv = $&top_c1"
echo "residual_c2_top_uv = $&top_c2"
echo "residual_c2_bottom_uv = $&bottom_c2"
echo "residual_c1_bottom_uv = $&bottom_c1"
.endc
.end
