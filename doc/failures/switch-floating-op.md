# Switches: operating point with every phase low

The first version of the phase-load part of the switches bench started with all phases low, so every capacitor top plate hung on off switches only. The operating point failed through gmin and source stepping and ngspice quietly fell back to a transient operating point. The bench now starts in the sampling phase, where every plate has a DC path, and measures each line's charge on its own rising edge later in the run.
