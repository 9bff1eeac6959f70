# OTA: common-mode feedback steered against the input common mode

The first cut steered part of the main tail into a third PMOS (XM9, gate at the CMFB node) so the CMFB could set the first-stage current. That device forms a differential pair with the input devices, so it compares the CMFB node with the input common mode, and C3 ties the input common mode to the output with a factor near 0.25. This adds a positive loop around the negative one, and the common-mode return ratio at the probe came out near -3.7 (phase 180 degrees at mid band). The CMFB node now drives a separate pair (XM9 against XM10P and XM10N, gates at VCMI) on its own 4-finger tail, and the measured common-mode loop has 43 to 47 dB at 1 kHz with 65 degrees or more of margin.

A weaker form of the same positive loop remains through the main tail's output conductance (about unity gain at low frequency). It is small near the common-mode crossover, so the bench refers the loop phase to 1 MHz.
