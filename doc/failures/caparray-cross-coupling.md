# Capacitor array: bottom plates coupling into other top plates

The first array ran each top plate's Metal4 bus east along its row channel and each bottom plate's Metal2 bus south along its column channel, so every bottom bus passed under the top buses of the rows it crossed. Extraction then gave up to 0.72 fF from one capacitor's bottom plate into another's top plate (C2BP to C2TN, and 0.39 fF from C2BP to C3TP). Such a coupling carries the bottom plate's step into the wrong virtual ground and acts like a change of C2, so 1 fF moves the pole by about 0.7% of C3. A Metal3 shield on VSS under the row channels cut it to 0.41 fF but added 8 fF from each top plate to VSS. We moved the bottom-plate buses under their own row's plates instead, where the Metal5 plates shield them and no top wire crosses them, and added Metal5 guards on VSS along both sides of every row channel. The largest such coupling is now 0.24 fF, each top plate has 9 to 14 fF to VSS, and the columns closed up from a 7.3 um to a 2 um gap.
