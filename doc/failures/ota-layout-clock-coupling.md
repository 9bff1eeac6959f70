# Drawn OTA: clock lines couple into the switched-capacitor CMFB

With the OTA extracted from its compact layout in every bench, the CI rehearsal read the output common mode 3 us after the supply ramp at 38.2, 33.3, 31.4 and 40.0 mV at tt, ss_cold, ss_hot and ff_cold (startup row, at most 25 mV), and the ota_recover bench saw the common mode settle about 31 mV above VCM, so it never came within 10 mV (ota_cm_recovery printed 10000 ns). The schematic OTA reads 10.4, 9.0, 6.8 and 12.8 mV and recovers in 1397 ns. The ota bench's static common-mode error stayed small (1.9 mV at ss_cold), because it does not clock the CMFB.

The extraction had coupling capacitors from the phase lines to every floating node of the switched-capacitor CMFB: 1.23 fF from P1 to SCP against 0.32 fF to SCN, 1.46 fF from P2 to CMC, 0.88 fF from P2 to SCP and 0.93 fF from P2 to SOP, 19 in all and 8.3 fF together. SCP and SCN sit on 15 fF, so when P1 falls and they float, a 1.2 V edge through 1.2 fF moves SCP by about 90 mV, and the charge that CS then carries into CMC no longer represents VCM - VCMI.

In a copy of the ota_recover deck at tt with those 19 capacitors removed from the extracted OTA (devices and every other wiring capacitor kept), the common mode settled at 3.2 and 2.0 mV and came back within 10 mV in 1272 ns. So the coupling was the whole cause.

## Attempts

All figures below are from `signoff extract signoff/core.toml ota` (the coupling, summed over the phase lines P1, P1N, P2 and P2N to SOP, SON, SCP, SCN, CMC and CMG) and from `signoff sim signoff/trestle.toml ota_recover --corner ss_cold,tt` with the extracted OTA.

1. P1, P2, P1N and P2N moved to the far ends of both bands of the channel (a scratch branch). The coupling hardly moved: 1.49 fF from P1 to SCP, 1.67 fF from P2 to CMC. Far-end tracks give the longest gate risers, so this was the wrong way round.
2. Found by listing every vertical wire near the CMFB switches: the jumpers that join the lower and upper tracks of SCP and CMC ran on Metal4 0.4 um beside the gate risers of P1 and P2 for 5 to 8 um. The jumpers of the floating nets now keep 3 um from every phase-line wire, their tracks are never neighbours of a phase line, and the floating nets take the tracks nearest the row. Coupling 3.9 fF; ota_recover at tt 1522 ns (0.8 and -1.5 mV), but at ss_cold the low-side release still ended 5.6 mV off and last crossed 10 mV at the final sample (10000 ns). Startup at the four corners: 7.3, 2.4, 1.8 and 8.5 mV, met.
3. The 3 um rule pushed the jumpers west of the switches, and the tracks that ran out to them crossed every gate riser of the switch row, about 0.05 fF each (P1 to CMC fell from 0.38 to 0.14 fF once the jumpers were planned east). But on their way east the tracks crossed the P2N riser of the CMC dummy switch instead: 2.75 fF in all, and ota_recover got worse, 11.8 mV at ss_cold and 9.2 mV at tt. Removing capacitors by group in copies of the deck showed the signs: P1 and P2N push the common mode up, P2 pushes it down, and about 20 mV per fF from P2N to CMC.
4. No gate riser of a phase line in the CMFB at all: the NMOS switches of the CMFB take P1 and P2 from Metal2 buses under the switch row, joined to the channel by the dummy input switches' own gate risers, and P2N from a bus that runs under the substrate ties and rises east of every CMFB wire. The held jumpers are planned near the middle of their own terminals. Coupling 1.02 fF, of which 0.10 fF from P2N to CMC (mostly the dummy switch's own wiring) and no other phase line over 0.06 fF to SCP, SCN, CMC or CMG. ota_recover: 1397 ns at ss_cold (3.0 and -0.2 mV at the end) and 1397 ns at tt (0.7 and -1.0 mV), the same recovery as the schematic OTA (1397 ns at both, 1.6 mV at ss_cold). DRC and LVS of `signoff run signoff/core.toml` pass.

The fourth layout is the one kept.
