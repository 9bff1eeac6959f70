# OTA: sampling-phase margin with the path's own capacitors

The ota bench used to load the OTA with loose MIM units and a 10 fF estimate for the trim bank. With the path's own caparray and trimbank cells the output also carries the array's bottom-plate parasitics, the centre unit on C3 and the trim bank's switch junctions, and the sampling-phase margin at ff_cold fell by about 3 degrees (61.5 to 58.3 degrees on the repaired OTA, 63.9 to 60.8 degrees on the first circuit). The dummy input capacitors went from 15.6 to 21 um a side (about 1.8 times C1 + C2), which lowers the sampling-phase feedback factor from about 0.27 to 0.18 and leaves 65.0 degrees at ff_cold. The dummies are switched off the inputs in the transfer phase, so transfer settling did not move (38.2 ns at ss_cold in both cases).
