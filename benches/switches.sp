switches: branch R x C over the signal range, and the phase-line load of one path

* Supplies and references
VDD vdd 0 {vdd}
VCM vcm 0 {vcm}
VCMI vcmi 0 {vrefn}
VRP vrefp 0 {vrefp}
VRN vrefn 0 {vrefn}

* Gates held on at the clock levels
VEN en 0 {vdd}
VENB enb 0 0

* Branch switches with the sizes used in the path. Each one has its own
* 5 mV source across it, so R = 5 mV / I.
VSIG sig 0 {vcm}
XTG1S sig t1 en enb vdd 0 tgate
XTG2S sig t2 en enb vdd 0 tgate w_n=8u l_n=0.35u w_p=16u l_p=0.18u ng_p=2
XTG2T sig t3 en enb vdd 0 tgate w_n=10u l_n=0.35u w_p=6u l_p=0.18u
VR1 t1 sig 5m
VR2 t2 sig 5m
VR3 t3 sig 5m

VTOP top 0 {vrefn}
XNS1 top t4 en 0 nswitch
XNS2 top t5 en 0 nswitch w_n=5u
VR4 t4 top 5m
VR5 t5 top 5m

* DAC held in its transfer phase, bit set by alter
VD d 0 {vdd}
VDB db 0 0
XDAC bp bn d db en enb vrefp vrefn vdd 0 dac
VBP bp 0 {vrefn+5m}
VBN bn 0 {vrefp+5m}

* Capacitors of one half, read by AC with the top plates held
XCAP c1t c1b c2t c2b vcmi vcm vcmi vcm vcmi vcm vcmi vcm 0 caparray
VC1T c1t 0 {vrefn}
VC2T c2t 0 {vrefn}
VC1B c1b 0 {vcm} ac 1
VC2B c2b 0 {vcm} ac 1

* One path wired as in the sampling and transfer phases, for the gate load
* of each phase line. Lines are driven through 100 ohm with 150 ps edges.
RINP inp_src inp 200
RINN inn_src inn 200
VINP inp_src 0 {vcm+0.1}
VINN inn_src 0 {vcm-0.1}
VOUTP outp 0 {vcm+0.1}
VOUTN outn 0 {vcm-0.1}

* Virtual grounds stand in for the OTA inputs (estimate, 1 kohm to VCMI)
RVGP vgp vcmi 1k
RVGN vgn vcmi 1k

XPC1SP inp c1bp p1 p1n vdd 0 tgate
XPC1SN inn c1bn p1 p1n vdd 0 tgate
XPN1SP c1tp vcmi p1e 0 nswitch
XPN1SN c1tn vcmi p1e 0 nswitch
XPDAC c1bp c1bn dbit dbitb p2 p2n vrefp vrefn vdd_dac 0 dac
XPN1TP c1tp vgp p2 0 nswitch
XPN1TN c1tn vgn p2 0 nswitch

XPC2SP outp c2bp p1 p1n vdd 0 tgate w_n=8u l_n=0.35u w_p=16u l_p=0.18u ng_p=2
XPC2SN outn c2bn p1 p1n vdd 0 tgate w_n=8u l_n=0.35u w_p=16u l_p=0.18u ng_p=2
XPN2SP c2tp vcmi p1e 0 nswitch w_n=5u
XPN2SN c2tn vcmi p1e 0 nswitch w_n=5u
XPC2TP vcm c2bp p2 p2n vdd 0 tgate w_n=10u l_n=0.35u w_p=6u l_p=0.18u
XPC2TN vcm c2bn p2 p2n vdd 0 tgate w_n=10u l_n=0.35u w_p=6u l_p=0.18u
XPN2TP c2tp vgn p2 0 nswitch w_n=5u
XPN2TN c2tn vgp p2 0 nswitch w_n=5u

XPCAP c1tp c1bp c2tp c2bp vgp outp c1tn c1bn c2tn c2bn vgn outn 0 caparray

VDAC vdd_dac 0 {vdd}
VDBIT dbit 0 {vdd}
VDBITB dbitb 0 0

* Phases: the run starts in sampling so that every plate has a DC path.
* P1E falls at 3 ns, P1 at 4 ns, P2 is high from 6 to 14 ns, and P1E and
* P1 rise again at 16 ns.
RP1 p1_src p1 100
RP1N p1n_src p1n 100
RP1E p1e_src p1e 100
RP2 p2_src p2 100
RP2N p2n_src p2n 100
VP1 p1_src 0 pwl(0 {vdd} 4n {vdd} 4.15n 0 16n 0 16.15n {vdd})
VP1N p1n_src 0 pwl(0 0 4n 0 4.15n {vdd} 16n {vdd} 16.15n 0)
VP1E p1e_src 0 pwl(0 {vdd} 3n {vdd} 3.15n 0 16n 0 16.15n {vdd})
VP2 p2_src 0 pwl(0 0 6n 0 6.15n {vdd} 14n {vdd} 14.15n 0)
VP2N p2n_src 0 pwl(0 {vdd} 6n {vdd} 6.15n 0 14n 0 14.15n {vdd})

.option method=gear reltol=1e-4

.control
set num_threads=1

* Threshold shifts. Local sigma is 3.9 mV um (NMOS) and 2.2 mV um (PMOS)
* over sqrt(W L), from the kit's mismatch parameters. A positive delvto
* raises |Vt| on both types in PSP, which is the direction that hurts.
* Scalars are kept in variables because each analysis opens a new plot.
op
let x = v(vdd)
set vddv = $&x
let x = v(vcm)
set vcmv = $&x
let x = v(vcmi)
set vcmiv = $&x
let x = v(vrefp)
set vrefpv = $&x
let x = v(vrefn)
set vrefnv = $&x
foreach dev xtg1s.xmn xtg2s.xmn xtg2t.xmn xns1.xm xns2.xm xdac.xspn xdac.xsnn
  let area = @n.{$dev}.nsg13_lv_nmos[w] * @n.{$dev}.nsg13_lv_nmos[l] * 1e12
  let shift = 3 * 3.9e-3 / sqrt(area)
  alter @n.{$dev}.nsg13_lv_nmos[delvto] = $&shift
end
foreach dev xtg1s.xmp xtg2s.xmp xtg2t.xmp xdac.xspp xdac.xsnp
  let area = @n.{$dev}.nsg13_lv_pmos[w] * @n.{$dev}.nsg13_lv_pmos[l] * 1e12
  let shift = 3 * 2.2e-3 / sqrt(area)
  alter @n.{$dev}.nsg13_lv_pmos[delvto] = $&shift
end

* Capacitors
ac lin 1 1meg 1meg
let x = abs(i(vc1t)) / (2 * pi * 1e6)
set c1 = $&x
let x = abs(i(vc2t)) / (2 * pi * 1e6)
set c2 = $&x

* Bottom-plate gates over VCM +/- 0.25 V
let lo = $vcmv - 0.25
let hi = $vcmv + 0.25
dc vsig $&lo $&hi 5m
let x = vecmax(5m / abs(i(vr1)))
set rtg1s_max = $&x
let x = vecmin(5m / abs(i(vr1)))
set rtg1s_min = $&x
let x = vecmax(5m / abs(i(vr2)))
set rtg2s_max = $&x
let x = vecmin(5m / abs(i(vr2)))
set rtg2s_min = $&x

* The C2 transfer gate only ever settles to VCM, so it gets VCM +/- 50 mV
let lo = $vcmv - 0.05
let hi = $vcmv + 0.05
dc vsig $&lo $&hi 5m
let x = vecmax(5m / abs(i(vr3)))
set rtg2t_max = $&x

* Top-plate switches over VCMI +/- 30 mV, the virtual ground's drift
let lo = $vcmiv - 0.03
let hi = $vcmiv + 0.03
dc vtop $&lo $&hi 5m
let x = vecmax(5m / abs(i(vr4)))
set rns1_max = $&x
let x = vecmax(5m / abs(i(vr5)))
set rns2_max = $&x

* DAC, both bits
let x = $vrefpv + 5m
alter vbn dc = $&x
op
let x = max(5m / abs(i(vbp)), 5m / abs(i(vbn)))
set rdac1_max = $&x
let x = min(5m / abs(i(vbp)), 5m / abs(i(vbn)))
set rdac1_min = $&x
alter vd dc = 0
alter vdb dc = $vddv
let x = $vrefpv + 5m
alter vbp dc = $&x
let x = $vrefnv + 5m
alter vbn dc = $&x
op
let x = max($rdac1_max, max(5m / abs(i(vbp)), 5m / abs(i(vbn))))
set rdac_max = $&x
let x = min($rdac1_min, min(5m / abs(i(vbp)), 5m / abs(i(vbn))))
set rdac_min = $&x

* Phase-line load of one path on each rising edge, and the drive power of
* two paths at 8 MHz
tran 10p 20n
linearize i(vp1) i(vp1n) i(vp1e) i(vp2) i(vp2n) i(vdac)
let dt = time[1] - time[0]
let rise_p1 = (time ge 15.9n) * (time le 19n)
let rise_p1n = (time ge 3.9n) * (time le 6n)
let rise_p2 = (time ge 5.9n) * (time le 9n)
let rise_p2n = (time ge 13.9n) * (time le 16n)
let cycle = time ge 2n
let q_p1 = mean(i(vp1) * rise_p1) * length(time) * dt
let q_p1n = mean(i(vp1n) * rise_p1n) * length(time) * dt
let q_p1e = mean(i(vp1e) * rise_p1) * length(time) * dt
let q_p2 = mean(i(vp2) * rise_p2) * length(time) * dt
let q_p2n = mean(i(vp2n) * rise_p2n) * length(time) * dt
let q_dac = mean(i(vdac) * cycle) * length(time) * dt
let cg_p1_ff = abs(q_p1) / $vddv * 1e15
let cg_p1n_ff = abs(q_p1n) / $vddv * 1e15
let cg_p1e_ff = abs(q_p1e) / $vddv * 1e15
let cg_p2_ff = abs(q_p2) / $vddv * 1e15
let cg_p2n_ff = abs(q_p2n) / $vddv * 1e15
let qsum = abs(q_p1) + abs(q_p1n) + abs(q_p1e) + abs(q_p2) + abs(q_p2n) + abs(q_dac)
let drive_uw = 2 * 8e6 * $vddv * qsum * 1e6

* Worst R x C of each branch
let tau_c1_sample_ns = ($rtg1s_max + $rns1_max) * $c1 * 1e9
let tau_c1_transfer_ns = ($rdac_max + $rns1_max) * $c1 * 1e9
let tau_c2_sample_ns = ($rtg2s_max + $rns2_max) * $c2 * 1e9
let tau_c2_transfer_ns = ($rtg2t_max + $rns2_max) * $c2 * 1e9
let tau_max_ns = max(max(tau_c1_sample_ns, tau_c1_transfer_ns), max(tau_c2_sample_ns, tau_c2_transfer_ns))
let r_tg_c1_sample_max_kohm = $rtg1s_max / 1e3
let r_tg_c1_sample_min_kohm = $rtg1s_min / 1e3
let r_tg_c2_sample_max_kohm = $rtg2s_max / 1e3
let r_tg_c2_sample_min_kohm = $rtg2s_min / 1e3
let r_tg_c2_transfer_max_kohm = $rtg2t_max / 1e3
let r_ns_c1_max_kohm = $rns1_max / 1e3
let r_ns_c2_max_kohm = $rns2_max / 1e3
let r_dac_max_kohm = $rdac_max / 1e3
let r_dac_min_kohm = $rdac_min / 1e3
let c1_ff = $c1 * 1e15
let c2_ff = $c2 * 1e15

foreach name tau_c1_sample_ns tau_c1_transfer_ns tau_c2_sample_ns tau_c2_transfer_ns tau_max_ns r_tg_c1_sample_max_kohm r_tg_c1_sample_min_kohm r_tg_c2_sample_max_kohm r_tg_c2_sample_min_kohm r_tg_c2_transfer_max_kohm r_ns_c1_max_kohm r_ns_c2_max_kohm r_dac_max_kohm r_dac_min_kohm c1_ff c2_ff cg_p1_ff cg_p1n_ff cg_p1e_ff cg_p2_ff cg_p2n_ff drive_uw
  let value = {$name}
  echo "{$name} = $&value"
end
.endc

.end
