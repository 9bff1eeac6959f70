# Timestep too small on the supply node

The path_step deck at tt and the whole-modulator run at tt stopped with "Timestep too small ...
trouble with node vdd" after 2 us and 14.5 us of simulated time. The supply came from an ideal
source through 1 ohm with nothing else on the pin, so every clock edge's current spike moved the
supply node itself. A real bench has decoupling on the supply. Every whole-path and whole-circuit
deck now puts 100 pF on the supply pin behind the 1 ohm, and both runs went through.
