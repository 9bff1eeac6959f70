# Model bench stopped on a trim that does not move the pole

With the P half of the trim bank wired to C2N's top plate instead of C2P's (the planted fault
`tests/faults/trim_top_plate_swapped.patch`), the step bench at tt read p = 0.93824 at code 0 and
0.93766 to 0.93780 at code 15 on the two paths: the two halves of the trim cancel, and the pole
stays near 0.938 at every code. Those codes were stepped with the bench's code list; the pick was
not run on them. The pick interpolated the pole against the code and raises an error when the
stepped poles do not rise with the code, so the model bench would have stopped there. A stop
prints no figure, so the pole rows and sndr_peak could not see the fault, and a crash does not
count as a caught fault.

The stand-in pick then returned the stepped code whose pole lay nearest the window's middle when
the poles did not rise code by code, and the bench went on to report that pole. Under the fault
it picked code 7 and printed pole_min = 0.93792, which trimmed_pole_low refused, and sndr_peak_db
fell from 55.21 to 47.74 dB.

The production trim replaced that pick. The bench now draws the pole against code through the
stepped codes whether or not it rises (`stepfit.pole_at_codes` with rising=False), so the model
part of a trim that does not act is still captured. The procedure refuses it (trim span: path A
is still dead at code 15), and the bench goes on at code 15, where the step gives pole_min =
0.93766 (tt), which trimmed_pole_low refuses, and sndr_peak_db = 48.28 dB
(`signoff sim signoff/trestle.toml model --corner tt --samples 0` on a patched copy).
`tests/test_stepfit.py` and `tests/test_parameters.py` cover a flat pole.
