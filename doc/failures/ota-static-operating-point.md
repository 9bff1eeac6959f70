# Repaired OTA: no static operating point at some corners

With the repaired OTA (long mirror units, wide-swing cascode bias), ngspice could not find the first operating point of several decks. In the CI rehearsal the whole-modulator record at ss_hot stopped at its initial time point ("Transient op failed, timestep too small"), and `path_step` stopped the same way at tt, ss_hot and ff_cold and at three crossed corners. Gmin and source stepping both failed. On the ss_hot modulator deck, a nodeset of the path outputs at VCM and the CMFB nodes at VCMI converged, but to both outputs near the supply (1.036 V at 1.08 V).

In a static phase the switched-capacitor common-mode loop has no DC level. The CMFB node hangs on capacitors and only the 1e12 ohm shunts and gmin set it, which pulls it low, turns the CMFB device of the common-mode pair fully on and rails the outputs. The first OTA converged in the same decks by chance.

Fix: every deck that starts a path from its operating point now sets, through `.ic`, each path's outputs to VCM (with the bench's own differential state), its virtual grounds and its CMFB node to VCMI, which is where the loop settles. ngspice holds those nodes during the operating point and releases them at the first time step. The modulator bench writes these lines with `restart.path_start`, and `path_step` has them by hand. The settle bench, which had `.ic` on the outputs of its stepped path only, got the same lines for both paths. The startup bench ramps the supply from zero, and the model bench already started both paths through `.ic` on their outputs; both were left as they were. Recovery from a CMFB node at a rail, which the `.ic` start no longer exercises, is the ota_recover bench's case (ota_cm_recovery).

With the fix, the ss_hot modulator deck finds its operating point, and `path_step` runs at all four locked corners and at the four crossed ones.
