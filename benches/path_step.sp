* path_step: one path clocked by the clock generator, constant input, trim codes 0, 7 and 15
* The outputs start at +/-0.2 V a side (.ic) and the input is held at u = x - d = 0.2 V
* differential (x = -0.3 V, D = 1 so d = -0.5 V), so the state swings between about
* +0.4 and -0.3 V differential; g and p are fitted to 16 ends of transfer.
.include ../circuit/path.spice
.option method=gear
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

* input and bit, held
vinp inp_src 0 {vcm - 0.15}
rinp inp_src inp 200
vinn inn_src 0 {vcm + 0.15}
rinn inn_src inn 200
vd d_src 0 {vdd}
rd d_src d 1k
vdb db_src 0 0
rdb db_src db 1k

* trim code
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

.ic v(outp)={vcm + 0.2} v(outn)={vcm - 0.2}

.control
set num_threads=1
save v(outp) v(outn) v(pa2)
foreach code 0 7 15
  alterparam code = $code
  reset
  tran 1n 2.3u
  let state = v(outp) - v(outn)
  let k = 0
  let states = vector(16)
  repeat 16
    let at = 270n + 125n * k - 2n
    meas tran sample find state at=$&at
    let states[k] = sample
    let k = k + 1
  end
  set noprintscale
  print states > states_c{$code}.txt
  destroy all
end
.endc
.end
