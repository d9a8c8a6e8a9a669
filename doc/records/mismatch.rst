..
   Not generated yet: `make mismatch` writes this file.

The 100-sample record has not been run to its end. A first run was stopped by hand partway,
because a ramp_fast sample of the sign-off run had stopped on "Timestep too small" under
OpenMP's default thread count, and its results were discarded. The 30-sample mismatch rows
of ``signoff run`` (ramp_fast and toggle at tt, and the four spread rows) are the mismatch
figures of this landing.
