# Step fit read the state before the DAC release

The first two-amplitude path_step records were fitted with the state read 2 ns before the end of
each transfer, as the one-amplitude fit had done. Inside a stretch with the bit held the fit left
about 0.06 mV of residual, but the transfer after the bit changed missed by 3 mV, and the first
transfer after reset by 1 to 4 mV. Between the end of the transfer and the sampling edge the output
moves by about 2.3 mV with the bit of the transfer just finished (the DAC and transfer switches
opening), so the charge that C2 takes is not the state that was read, and the error follows the
previous bit rather than the present one.

The fit now reads the state and the input 5 ns before the sampling phase falls, which is what C2
and C1 take. With that reading every transfer, the one after the bit change included, fits to
0.03 to 0.07 mV at tt, and the DAC level is exactly bit-locked. The first transfer of the record
is still disturbed by the start after reset (path A's output common mode sits near VDD while RSTN
is low), so it is run but not fitted.
