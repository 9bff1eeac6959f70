# Whole modulator stops with "timestep too small"

With reltol = 5e-4, 100 pF of supply decoupling and a 1e12 ohm shunt on every node, the
whole-modulator record ran through at tt and ff_cold but stopped with "Timestep too small ...
trouble with node vdd" at ss_cold (8.52 us) and ss_hot (6.77 us). An earlier version of this
note blamed the slow corners and proposed a tighter tolerance there. That was wrong.

At the stop the whole solution vector is NaN. ngspice retries each smaller step from the failed
iterate, and the PSP model has no limiting, so every retry fails as well; vdd is only the first
node that the step control checks. The circuit is not at fault, and a tighter tolerance only
moves the stop to another instant. Which step goes wrong depends on the exact sequence of time
steps: adding the checkpoint breakpoints below made the tt record, which had run through in one
piece, stop at 6.3967 us, and moved the ss_hot stop to 1.3966 us.

The record now runs with a checkpoint every 16 CLK periods, a quarter period before a rising
edge, where `wrnodev` writes every node voltage. A run that stops is continued from its last
good checkpoint by a new ngspice run whose sources are shifted in time and whose nodes start
from that state through `.ic`, without `uic`, so that the devices' internal nodes come from the
operating point. In a short run at tt, a restart with the same options followed the path outputs
of the uninterrupted run within 6 uV over the next 0.4 us. It follows so closely that a restart
with the same options repeated the tt stop at the same instant, so the segment after the
checkpoint is run again with reltol = 2.5e-4 (then 1e-4), and the record goes on with 5e-4 from
the next checkpoint. The bench prints how many restarts it made and where.

Two runs show how this behaves. At ss_hot, restarts with the usual options from 31.004 us and
from 32.004 us both stopped at 32.8964 us, 1.4 ns after a rising CLK edge, while the clock
generator's request_qb_n node was rising through its long PMOS and active_qb was switching; the
last accepted step was 0.21 ns. From the 32.004 us state, reltol = 2.5e-4, reltol = 1e-4 and a
0.5 ns step limit each ran past that instant. At tt, `make segment-check` ran the 512-sample
record once in one piece and once restarted at every one of its 33 checkpoints: all 512 bits
were the same, the path outputs before each sampling edge differed by at most 207 uV (58 uV
median), and both read 40.99 dB. The restarted record took 1633 CPU s against 1582 CPU s.

A segment run again with a tighter tolerance follows a slightly different trajectory. In the CI
rehearsal the tt record stopped at 6.3967 us and ran the next segment with reltol = 2.5e-4; its
path outputs stayed within 0.3 mV of the record in one piece until one bit came out the other way
at sample 164, and it read 38.41 dB against 40.99 dB, inside the scatter of a 512-sample reading.
