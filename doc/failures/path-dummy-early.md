# Dummy input capacitors released on the late phase

With the strobe fixed, path_step at tt still fitted p = 0.953 at code 7. Replacing the OTA's
sampling-phase dummy capacitors by nothing raised it to 0.982, so they were taking charge off the
virtual ground. Their switches opened on P1, together with the bottom-plate transmission gates, whose
signal-dependent charge injection kicks the output and, through C3, the virtual ground. The dummies
carried away their share of that kick at every sampling edge, which the step fit reads as a pole
about 3% low. The OTA's P1 input is now driven by the early phase P1E, so the dummies leave with the
top plates before any bottom plate moves; p at code 7 became 0.989 in the same run.
