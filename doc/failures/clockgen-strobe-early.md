# Clock generator: comparator strobe before the transfer switches were off

The strobe gate waited for PA2N to rise, which it does one inverter earlier than PA2 falls. At ff_cold the strobe reached a quarter of the supply 57 ps before PA2 had fallen under 10% of the supply (clockgen bench, schematic, before the repair), so the comparator's kickback could still reach C1 and C2 through the closing switches. The gate now senses PA2 itself through an inverter with a strong NMOS, whose low threshold waits for the switch gates to be nearly off. The same bench then gave the strobe 52 ps after the switches were off at ff_cold and 93 ps at tt. The bench prints this margin as strobe_lag_ps.
