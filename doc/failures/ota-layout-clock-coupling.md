# Drawn OTA: clock lines couple into the switched-capacitor CMFB

With the OTA extracted from its compact layout in every bench, the CI rehearsal read the output common mode 3 us after the supply ramp at 38.2, 33.3, 31.4 and 40.0 mV at tt, ss_cold, ss_hot and ff_cold (startup row, at most 25 mV), and the ota_recover bench saw the common mode settle about 31 mV above VCM, so it never came within 10 mV (ota_cm_recovery printed 10000 ns). The schematic OTA reads 10.4, 9.0, 6.8 and 12.8 mV and recovers in 1397 ns. The ota bench's static common-mode error stayed small (1.9 mV at ss_cold), because it does not clock the CMFB.

The extraction has coupling capacitors from the phase lines to every floating node of the switched-capacitor CMFB: 1.23 fF from P1 to SCP against 0.32 fF to SCN, 1.46 fF from P2 to CMC, 0.88 fF from P2 to SCP and 0.93 fF from P2 to SOP, 19 in all. SCP and SCN sit on 15 fF, so when P1 falls and they float, a 1.2 V edge through 1.2 fF moves SCP by about 90 mV, and the charge that CS then carries into CMC no longer represents VCM - VCMI. In the track order of the lower band of the Metal3 channel, the phase lines P2, P1 and P2N come right after SOP and SON and before SCP and SCN.

In a copy of the ota_recover deck at tt with those 19 capacitors removed from the extracted OTA (devices and every other wiring capacitor kept), the common mode settled at 3.2 and 2.0 mV and came back within 10 mV in 1272 ns. So the coupling is the whole cause.

A first try moved P1, P2, P1N and P2N to the far ends of both bands of the channel (a scratch branch, `signoff run signoff/core.toml` passed DRC, LVS and extraction). The coupling hardly moved: 1.49 fF from P1 to SCP, 1.67 fF from P2 to CMC and now 2.05 fF from P2N to SON. So it most likely sits at the CMFB switches themselves, where each gate riser stands next to the riser of the floating node that the switch serves, and not in the channel; we have not yet checked that wire by wire.

Not mended yet. The next layout must give the CMFB switches' gate and floating-node risers distance or a shield, and make the coupling of the two halves equal. A larger CS, or dummy switches that take back the coupled charge, would make the CMFB less sensitive to what is left. Until then startup and ota_cm_recovery are on the pending list.
