trimbank: effective trim capacitance at all 16 codes, and the pole at code 7

* Supplies and references
VDD vdd 0 {vdd}
VCM vcm 0 {vcm}
VCMI vcmi 0 {vrefn}

* C2's bottom plate steps from VCM + 0.25 V to VCM as in the transfer
* phase, through 500 ohm with a 200 ps edge. The trim bank and C2 and C3 of
* the path's capacitor array all hang on it, each top plate held at VCMI by
* its own source so that the charge moved into it can be read.
VSTEP step 0 pwl(0 {vcm+0.25} 5n {vcm+0.25} 5.2n {vcm})
RSTEP step a 500
XTRIM a b t3 t2 t1 t0 vcmi vdd 0 trimbank
VB b 0 {vrefn}

XCAP vcmi vcm c2t a c3t a vcmi vcm vcmi vcm vcmi vcm 0 caparray
VC2T c2t 0 {vrefn}
VC3T c3t 0 {vrefn}

* Trim code, static, set by alter
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 0

.option method=gear reltol=1e-4

.control
set num_threads=1
op
let x = v(vdd)
set vddv = $&x

* Charge into B and into the C2 and C3 top plates over the step, each
* divided by the step that A really made. Results go into variables
* because each run opens a new plot.
set clist = ( )
set code = 0
repeat 16
  let bit = $code - 2 * floor($code / 2)
  let level = bit * $vddv
  alter vt0 dc = $&level
  let bit = floor($code / 2) - 2 * floor($code / 4)
  let level = bit * $vddv
  alter vt1 dc = $&level
  let bit = floor($code / 4) - 2 * floor($code / 8)
  let level = bit * $vddv
  alter vt2 dc = $&level
  let bit = floor($code / 8)
  let level = bit * $vddv
  alter vt3 dc = $&level
  tran 20p 25n
  linearize v(a) i(vb) i(vc2t) i(vc3t)
  let dt = time[1] - time[0]
  let window = time ge 4n
  let swing = v(a)[floor(4n / dt)] - v(a)[length(time) - 1]
  let x = abs(mean(i(vb) * window) * length(time) * dt / swing) * 1e15
  set clist = ( $clist $&x )
  let x = abs(mean(i(vc2t) * window) * length(time) * dt / swing) * 1e15
  set c2 = $&x
  let x = abs(mean(i(vc3t) * window) * length(time) * dt / swing) * 1e15
  set c3 = $&x
  let x = $code + 1
  set code = $&x
end

* Figures, capacitances in fF and steps in % of C3
let ctrim_ff = vector(16)
let index = 0
foreach value $clist
  let ctrim_ff[index] = $value
  let index = index + 1
end
let c2_ff = $c2
let c3_ff = $c3
let step = vector(15)
let index = 0
while index < 15
  let step[index] = (ctrim_ff[index + 1] - ctrim_ff[index]) / c3_ff * 100
  let index = index + 1
end
let lsb_pct = step[0]
let step_max_pct = vecmax(step)
let step_min_pct = vecmin(step)
let span_pct = (ctrim_ff[15] - ctrim_ff[0]) / c3_ff * 100
let pole_code7 = (c2_ff + ctrim_ff[7]) / c3_ff - 1

let index = 0
foreach name c00_ff c01_ff c02_ff c03_ff c04_ff c05_ff c06_ff c07_ff c08_ff c09_ff c10_ff c11_ff c12_ff c13_ff c14_ff c15_ff
  let value = ctrim_ff[index]
  echo "{$name} = $&value"
  let index = index + 1
end
foreach name lsb_pct step_max_pct step_min_pct span_pct pole_code7 c2_ff c3_ff
  let value = {$name}
  echo "{$name} = $&value"
end
.endc

.end
