# Trim bank: leaker on the series node

The first trim bank was a bridge: the binary bits of minimum MIMs met at one node X, which reached B through a 7-unit series capacitor, with an off NMOS from X to VCMI as its DC path. With the leaker's gate at VCMI, X fell up to 0.17 V below VCMI on a step and the leaker conducted, so code 15 came out 4.5% light and the steps fell from 0.447% to 0.426% of C3. With the gate at VSS the leak dropped to about 1e-17 A, far below the simulator's current tolerance, so X settled anywhere between 0.2 and 0.5 V depending on the code and the steps still spread by 1.3%. We replaced the bridge with difference pairs (each low bit swaps a minimum MIM for a slightly larger one, and both plates of every capacitor are always driven), which leaves no series node at all. The trimbank bench now shows steps of 0.435% to 0.450% of C3 at every corner.
