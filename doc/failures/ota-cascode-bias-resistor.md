# OTA: mismatch runs stop at the operating point

The first repair of the sink reference lifted the cascode gates with a 10.7 um rhigh resistor between NC and NB, carrying the 4 uA reference current. Nominal runs were clean at every corner, but 3 of 8 mismatch seeds of the settle bench at ss_cold stopped with "timestep too small" (one at 0.52 us, two at the first time point), and one startup seed stopped at 0.96 us in the supply ramp. Seed 6 reproduced in a plain operating point, where gmin and source stepping both failed, and with an ideal resistor of the same value seeds 5 and 6 ran.

The cascode gates now come from a branch of their own, one 1 uA finger of XMB0 into a 1/12 um NMOS diode (XMBN). That did not cure it: 6 of 8 settle seeds at ss_cold now stop at the operating point, and startup seed 3 stops at 0.90 us. The first circuit's OTA put into the same failing decks converges. None of these changes to the repaired OTA or the deck converged on seeds 1 and 3: the old dummy capacitors, the old common-mode pair, two input-pair fingers, the old NMOS unit, the old PMOS unit, a self-biased cascode, nodesets on the path nodes, or itl1 = 500. The cause is still open. Note that the failure is in the solver's operating point of a deck full of floating switched-capacitor nodes, and that signoff reports each such run as failed.
