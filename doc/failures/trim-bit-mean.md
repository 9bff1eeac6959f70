# Trim refused good parts on the bit mean of one code

The first trim procedure took the bit mean of each path at each code over the large tone (4096
path samples of -6 dBFS, 20 kHz above the centre) and refused the capture above 0.1. On 90 model
parts at -65 dBFS, drawn as the 500-part study draws them, 87% of the parts were refused. A path
whose pole lies above 1 is chaotic, and over a 4096-sample stretch its bits can hold a bias of up
to 0.20 (10% of the codes with p above 1.01 and 2 to 5% of the others went over 0.1). The bias
comes and goes with the start state and the noise, so it says nothing about the capture. Taken
over the interleaved stream of both paths, the mean still refused 13% of the parts.

The procedure now takes each path's bit mean over the large tone at all 16 codes together. On the
same 90 parts it reached 0.055 at worst. A bit line that is stuck or biased at one code is still
caught: a stuck path loses the large tone, and a path with one bit in five forced high reads about
2 dB low. The share of bits that change is still checked code by code.
