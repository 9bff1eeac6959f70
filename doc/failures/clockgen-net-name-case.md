# Clock generator: internal clock merged with the CLK port

The first cut of the clock generator named its buffered internal clock `clk`. SPICE node names are not case sensitive, so that net was the `CLK` port itself, and the reset gating in front of it did nothing. The divider toggled on the first CLK edge during reset, RSTN then forced q high while qb stayed high, and with both state buffers low the non-overlap logic of each path oscillated at about 350 MHz until the next edge. We renamed the internal clocks `clock` and `clock_n`, and checked every internal net of the three cells against their port names without regard to case.
