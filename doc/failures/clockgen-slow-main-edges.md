# Clock generator: slow main phase edges in the lean cell

The first cut of the lean clock generator drove the main phase drivers straight from the request node, whose pull-up is a long PMOS that sets the early lead. The drivers then saw a ramp of several hundred picoseconds, and with drivers sized from a guessed drive current the bench measured 10 to 90 percent edges of up to 750 ps at tt. We put two small inverters between the request node and the main drivers, so only those gates see the slow ramp, and doubled the driver widths. The complement drivers also got a wider PMOS, because their input falls more slowly than it rises. The slowest edge is now 233 ps at tt and 360 ps at ss_hot.
