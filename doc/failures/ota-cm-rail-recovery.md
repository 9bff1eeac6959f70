# OTA: common-mode loop with a right-half-plane pole

The common-mode return ratio is negative at low frequency (the design review, R22). The ota bench now prints the phase at 1 kHz beside the magnitude, and the repaired OTA reads about 180 degrees in both phase configurations at every corner (39 dB at tt), while the differential loop reads 0 to 13 degrees. The inner loop through C3, the input common mode and the tail is still positive, so the loop holds only while the common-mode pair has gain. In an ota_step mismatch run the reset left the first stage open, the outputs went to VDD, C3 lifted the inputs above 1 V and the common mode stayed there for about 100 ns before the refresh pulled it back.

The ota_recover bench forces the CMFB node to VSS and then to VDD for 100 ns each with the clocks running and measures how long the output common mode takes to return within 10 mV of VCM, sampled at the end of each transfer. Forced low, it returns in about 1.1 us, limited by the refresh of the CMFB capacitors (about 40% of the error a period). Forced high, the outputs and inputs swing between the rails for about 0.8 us before the loop takes hold, and the return takes up to 1.5 us. The ota_cm_recovery row holds the worst case to 2 us, 16 path periods.
