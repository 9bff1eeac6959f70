# Model bench refused a repeated code beside another code

The model bench steps both paths in one transient. When one path had no new code left it stepped
its untrimmed code again, and the bench required the same pole as before to prove that the sample
kept its mismatch draw across the reset. At tt, seed 5, path B at code 7 gave p = 0.993085 beside
path A at code 7 and 0.992974 beside path A at code 8, and the run stopped. The two paths share
the references (50 ohm, no decoupling in the bench), the supply and the time steps, so the other
path's code moves the pole by about 1e-4. A mismatch redraw moves it by 1e-3 or more.

The bench now demands the same pole only when the same pair of codes is stepped again (a manual
run at seed 1 with codes 7,7, 8,8 and 7,7 repeated every pole to five digits), keeps the first
fit of a code and prints how far a later one lay from it.
