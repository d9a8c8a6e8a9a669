..
   Not generated yet: `make mismatch` writes this file.

The 100-sample record has not been run to its end. A first run was stopped by hand partway,
to free the machine for the sign-off run, and its results were discarded. The 30-sample mismatch rows
of ``signoff run`` (ramp_fast and toggle at tt, and the four spread rows) are the mismatch
figures of this landing.
