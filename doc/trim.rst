Trim at 27 C
============

Mikab leaves the wafer with its output current off by up to about 17% (the resistor
corners move Rvi, and with it every output). Five static pins set a 5-bit code that
shorts binary segments of Rvi's ladder, so a higher code gives less resistance and more
current. The ladder spans 0.75 to 1.36 of the nominal resistance (Rvi at code 18) in 31
equal steps of about 1.96% of it, and the nominal code is 18.

Production procedure
--------------------

The trim needs two measurements and no search, because the model knows the step.

1. Power the block at 1.8 V and 27 C, set the nominal code 18, raise ``en`` and wait
   25 us.
2. Measure one output (or the mean of the four, as the benches do), ``I18``.
3. Compute the code

   .. math::

      code = 18 + \mathrm{round}\left(\frac{1 - I_{18} / 10\,\mu A}{s}\right)

   and clip it to 0 to 31. Here ``s`` is the model's trim step, the ladder's mean step
   over Rvi at code 18. We take the mean step from Rvi at codes 0 and 31, which the
   converter block gives directly. The current goes as 1/Rvi and Rvi falls linearly with
   the code, so the formula is exact for a linear ladder, and only the rounding is left.
4. Set the code, wait 25 us and measure again to verify. The part passes when the
   verified current is within half a step of 10 uA plus the tester's own error. The
   current step grows as Rvi falls. The datasheet gives measured steps from 1.64% (codes 8
   to 9 at ff_hot) to 2.32% (codes 25 to 26 at ss_cold), so half a step of current is
   0.82% near code 8 and 1.16% near code 25.

For example, at tt the converter block gives s = 1.957%. Any current at code 18 from half a
step to one and a half steps above 10 uA, about 10.10 to 10.29 uA, gives
18 + round((1 - I_18 / 10 uA) / 1.957%) = 18 - 1 = 17, the code that the procedure and the
search both found at tt in the run below.

The step is a ratio of strip counts, so it hardly moves with the process. The converter
block gives 1.957% at tt, 1.956% at ss_cold and 1.957% at ff_hot.

``model/trim.py`` holds the procedure (``production``) beside the successive-approximation
search (``search``) that the trim bench uses as its reference. The search takes six or
seven runs, one bit a run, and then compares the final code with the next one up.

Procedure against the search
----------------------------

The trim bench runs both on the transistors at every corner, with the extracted reference,
and the project's ``trim_procedure`` row requires the procedure's code to be within one
code of the search's. The step comes from the converter block at the bench's own corner.

==========  ============  ======  =========  ===========
corner      model step s  search  procedure  difference
==========  ============  ======  =========  ===========
tt          1.957%        17      17         0
ss_cold     1.956%        24      24         0
ff_hot      1.957%        8       8          0
==========  ============  ======  =========  ===========

The codes and steps are those of the trim bench in the ``signoff run signoff/mikab.toml``
that ``.ci/run`` made in a clean clone of commit 855c646, on the extracted reference, as the
README gives them. That run's currents at code 18 and at the codes found are not given here.

The procedure leans on the ladder being linear. A wrong strip count in one segment would
bend it, and the procedure would then land a code or more off. The ``ladder_segment_count``
fault plants exactly such a slip, and the model bench catches it, because the model
takes its step from codes 0 and 31 as the procedure does.
