# Model bench stopped on a trim that does not move the pole

With the P half of the trim bank wired to C2N's top plate instead of C2P's (the planted fault
`tests/faults/trim_top_plate_swapped.patch`), the step bench at tt read p = 0.93824 at code 0 and
0.93766 to 0.93780 at code 15 on the two paths: the two halves of the trim cancel, and the pole
stays near 0.938 at every code. Those codes were stepped with the bench's code list; the pick was
not run on them. The pick interpolated the pole against the code and raises an error when the
stepped poles do not rise with the code, so the model bench would have stopped there. A stop
prints no figure, so the pole rows and sndr_peak could not see the fault, and a crash does not
count as a caught fault.

`stepfit.pick_code` now returns the stepped code whose pole lies nearest the window's middle when
the poles do not rise code by code, and the bench goes on to report that pole and the model's
figures at it. Under the fault the bench picks code 7 and prints pole_min = 0.93792, which the
row trimmed_pole_low refuses, and sndr_peak_db falls from 55.21 to 47.74 dB
(`signoff sim signoff/trestle.toml model --corner tt --samples 0` on a patched copy).
`tests/test_stepfit.py` covers a flat and a falling pole.
