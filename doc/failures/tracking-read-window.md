# Tracking bench read the input through the sampling phase

The first tracking records read each transfer's charge from the virtual-ground integrator 30 ns
before the sampling edge and 95 ns after it, both in the middle of the sampling phase. At tt the
tone samples then missed the fitted network by 4e-4 of full scale on average and by up to 1e-3 in
a few segments, and the same segments missed by the same amount at reltol 1e-4 and 2e-5, so the
simulator's tolerance was not the cause.

While a path samples, the input reaches its virtual ground through about 0.1 fF of coupling, and
the integrator took that charge between the two reads. The bench changes the source between
segments, so a window that reached into the next segment took some of the next segment's input.
In a steady tone the same charge is 0.17% of the tone at tt, in phase with it and equal in both
paths to 1e-6.

The bench now reads the integrator in the non-overlap gaps on either side of P2, found from the
path's own P1 and P2, so each reading is the charge of one transfer. The residual fell to 1e-4 of
full scale, and what remains is the second harmonic of the held bit, which the fit now carries. The
charge of the sampling phase is left out of H.
