# Whole modulator stops at the slow corners

With reltol = 5e-4, 100 pF of supply decoupling and a 1e12 ohm shunt on every node, the whole
modulator runs through at tt and ff_cold but stops with "Timestep too small ... trouble with node
vdd" at ss_cold (8.52 us) and ss_hot (6.77 us). Every stop so far, at every corner and with every
option set, came 1.3 to 3.3 ns after a rising CLK edge, where one phase has fallen, the comparator
strobe rises and the other phase has not yet risen. The comparator inputs were large at the stops
(about 0.1 to 0.27 V), so a metastable decision is not the cause. Before the shunt, the stops moved
with the options (4.4 us at ss_cold, 33.96 us at ss_hot) rather than disappearing. The cause is not
found yet. A 7.5 us run at ss_hot with reltol = 2e-4 went past the stop at 6.77 us (652 CPU s
with other runs on the machine), which makes a tighter tolerance at the slow corners the next thing
to try on a full record, at about twice the CPU time. The rows main_corners and path_swing
stay open at ss_cold and ss_hot until it is.
