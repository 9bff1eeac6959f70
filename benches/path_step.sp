* path_step: one path clocked by the clock generator, two input amplitudes at each bit, trim codes 0, 7 and 15
* The record is 13 transfers from the first sampling edge after 300 ns. The first
* settles the start and is not fitted; then come four stretches of three with the
* input and bit held: x = -0.2 and -0.5 V with D = 1, then x = +0.2 and +0.5 V with
* D = 0 (x differential, DAC step VREFP - VREFN = 0.5 V at tt, so u = x - d = +0.3,
* 0, -0.3 and 0 V). The state swings between about -0.23 and +0.24 V differential at
* tt. The gain pull on the pole grows with that swing.
.include ../circuit/path.spice
* At ss_hot the default reltol stopped code 7 at 1.27 us and 5e-4 stopped two codes
* at 0.27 us, each with "timestep too small"; 1e-4 goes through.
.option method=gear reltol=1e-4
.param code=7
.param bit3={floor(code/8)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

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

* Input and bit, changed 20 ns into a sampling phase (path A's start on CLK edges
* at 270 ns + 125 ns k)
vinp inp_src 0 pwl(0 {vcm-0.1} 790n {vcm-0.1} 791n {vcm-0.25} 1165n {vcm-0.25} 1166n {vcm+0.1}
+ 1540n {vcm+0.1} 1541n {vcm+0.25})
rinp inp_src inp 200
vinn inn_src 0 pwl(0 {vcm+0.1} 790n {vcm+0.1} 791n {vcm+0.25} 1165n {vcm+0.25} 1166n {vcm-0.1}
+ 1540n {vcm-0.1} 1541n {vcm-0.25})
rinn inn_src inn 200
vd d_src 0 pwl(0 {vdd} 1165n {vdd} 1165.2n 0)
rd d_src d 1k
vdb db_src 0 pwl(0 0 1165n 0 1165.2n {vdd})
rdb db_src db 1k

* Trim code
vt3 t3 0 {bit3 * vdd}
vt2 t2 0 {bit2 * vdd}
vt1 t1 0 {bit1 * vdd}
vt0 t0 0 {bit0 * vdd}

xclk clk rstn pa1 pa1n pa1e pa2 pa2n stra pb1 pb1n pb1e pb2 pb2n strb dph vdd 0 clockgen
xbias ibias iba ibb vdd 0 bias
xpath inp inn outp outn d db vcm vrefn vrefp vrefn iba pa1 pa1n pa1e pa2 pa2n t3 t2 t1 t0 vdd 0 path
xcmp outp outn stra rstn q qb vdd 0 comparator
xdph dph dphase vdd 0 outbuf
cdphase dphase 0 50f
* path B's phase lines carry the load of an idle second path
xpathb vcm vcm outpb outnb 0 vdd vcm vrefn vrefp vrefn ibb pb1 pb1n pb1e pb2 pb2n 0 0 0 0 vdd 0 path
* wiring estimates of the top level: phase lines to both halves of a path, the input
cwire_pa1 pa1 0 20f
cwire_pa1n pa1n 0 20f
cwire_pa1e pa1e 0 20f
cwire_pa2 pa2 0 20f
cwire_pa2n pa2n 0 20f
cwire_pb1 pb1 0 20f
cwire_pb1n pb1n 0 20f
cwire_pb1e pb1e 0 20f
cwire_pb2 pb2 0 20f
cwire_pb2n pb2n 0 20f
cwire_inp inp 0 15f
cwire_inn inn 0 15f

* A defined start for both paths' switched-capacitor common-mode loops: in a
* static phase their CMFB nodes, virtual grounds and outputs hang on capacitors,
* and gmin and source stepping failed at tt, ss_hot and ff_cold. Recovery from a
* railed CMFB node is the ota_recover bench's case.
.ic v(outp)={vcm - 0.1} v(outn)={vcm + 0.1} v(xpath.vgp)={vrefn} v(xpath.vgn)={vrefn} v(xpath.xota.cmc)={vrefn}
.ic v(outpb)={vcm} v(outnb)={vcm} v(xpathb.vgp)={vrefn} v(xpathb.vgn)={vrefn} v(xpathb.xota.cmc)={vrefn}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(inp) v(inn) v(d) v(pa1) v(pa2)
foreach code 0 7 15
  alterparam code = $code
  reset
  tran 1n 1.98u
  wrdata step_c{$code}.txt v(outp) v(outn) v(inp) v(inn) v(d) v(pa1) v(pa2)
  destroy all
end
.endc
.end
