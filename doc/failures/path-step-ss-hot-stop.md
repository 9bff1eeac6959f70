# path_step stopped at ss_hot

With the default reltol, path_step at ss_hot stopped at code 7 with "timestep too small ... node
vdd" at 1.27 us; with reltol 5e-4 two codes stopped at 0.27 us. This is the NaN stop of the
whole-modulator record (design review R18), which a tighter tolerance moves rather than cures. A
deck can't restart itself, and reltol 1e-4 went through at every code, so path_step now runs at
1e-4 (about 460 CPU s for three codes at ss_hot, against about 280 s at 5e-4). The model bench
steps the same path at 5e-4 and reruns a step that stops with 2.5e-4 and then 1e-4.
