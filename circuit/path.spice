* path: one two-phase switched-capacitor path filter of the two-path resonator
.subckt path INP INN OUTP OUTN D DB VCM VCMI VREFP VREFN IBIAS P1 P1N P1E P2 P2N T3 T2 T1 T0 VDD VSS

* C1 = 1, C2 = 4, C3 = 2 units; C3 is the OTA's feedback capacitor in both phases
xcaps c1tp c1bp c2tp c2bp vgp outp c1tn c1bn c2tn c2bn vgn outn VSS caparray
* The OTA's dummy input capacitors leave the virtual ground on the early phase,
* with the top plates. On P1 they opened while the bottom-plate switches kicked
* the output and carried a share of that kick away (p read 0.953 at code 7).
* The NMOS half of the CMFB refresh gate follows P1E too, its PMOS half P1N.
xota vgp vgn outp outn VCM VCMI IBIAS P1E P1N P2 P2N VDD VSS ota

* sampling: C1 takes the input, C2 the output, top plates at VCMI (early)
xs1p INP c1bp P1 P1N VDD VSS tgate
xs1n INN c1bn P1 P1N VDD VSS tgate
xe1p c1tp VCMI P1E VSS nswitch
xe1n c1tn VCMI P1E VSS nswitch
xs2p outp c2bp P1 P1N VDD VSS tgate w_n=8u l_n=0.35u w_p=16u l_p=0.18u ng_p=2
xs2n outn c2bn P1 P1N VDD VSS tgate w_n=8u l_n=0.35u w_p=16u l_p=0.18u ng_p=2
xe2p c2tp VCMI P1E VSS nswitch w_n=5u
xe2n c2tn VCMI P1E VSS nswitch w_n=5u

* transfer: C1 bottom plates to the references by the bit, C2 cross-coupled
xdac c1bp c1bn D DB P2 P2N VREFP VREFN VDD VSS dac
xt1p c1tp vgp P2 VSS nswitch
xt1n c1tn vgn P2 VSS nswitch
xb2p c2bp VCM P2 P2N VDD VSS tgate w_n=10u l_n=0.35u w_p=6u l_p=0.18u
xb2n c2bn VCM P2 P2N VDD VSS tgate w_n=10u l_n=0.35u w_p=6u l_p=0.18u
xt2p c2tp vgn P2 VSS nswitch w_n=5u
xt2n c2tn vgp P2 VSS nswitch w_n=5u

* pole trim in parallel with C2
xtrimp c2bp c2tp T3 T2 T1 T0 VCMI VDD VSS trimbank
xtrimn c2bn c2tn T3 T2 T1 T0 VCMI VDD VSS trimbank

* wiring estimates: virtual ground runs and the output to the comparator
cwire_vgp vgp VSS 5f
cwire_vgn vgn VSS 5f
cwire_outp outp VSS 10f
cwire_outn outn VSS 10f
.ends path
