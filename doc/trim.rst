Trim at 27 C
============

Mikab leaves the wafer with its output current off by up to about 17% (the resistor
corners move Rvi, and with it every output). Five static pins set a 5-bit code that
shorts binary segments of Rvi's ladder, so a higher code gives less resistance and more
current. The ladder spans 0.77 to 1.33 of the nominal resistance in 31 equal steps, and
the nominal code is 18.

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
   verified current is within half a step of 10 uA plus the tester's own error. Half a step
   of current is 0.75% at the low codes and 1.05% at the high ones, because the current
   step grows as Rvi falls.

For example, at tt the block gives 10.117 uA at code 18, and with s = 1.787% the code is
18 + round(-1.17 / 1.787) = 17, which measures 9.939 uA.

The step is a ratio of strip counts, so it hardly moves with the process. The converter
block gives 1.787% at tt, 1.786% at ss_cold and 1.787% at ff_hot.

``model/trim.py`` holds the procedure (``production``) beside the successive-approximation
search (``search``) that the trim bench uses as its reference. The search takes six or
seven runs, one bit a run, and then compares the final code with the next one up.

Procedure against the search
----------------------------

The trim bench runs both on the transistors at every corner, with the extracted reference,
and the project's ``trim_procedure`` row requires the procedure's code to be within one
code of the search's. The step comes from the converter block at the bench's own corner.

==========  ===================  ======  =================  ===========
corner      I at code 18 (uA)    search  procedure          difference
==========  ===================  ======  =================  ===========
tt          10.117               17      17 (9.939 uA)      0
ss_cold     8.807                25      25 (10.065 uA)     0
ff_hot      11.888               7       7 (9.929 uA)       0
==========  ===================  ======  =================  ===========

The figures are from the trim bench's log (``spec/trim/CORNER/command.log``) of
``signoff run signoff/mikab.toml``, on the extracted reference, that ``.ci/run`` made in a
clean clone of commit 527dc8e.

The procedure leans on the ladder being linear. A wrong strip count in one segment would
bend it, and the procedure would then land a code or more off. The ``ladder_segment_count``
fault plants exactly such a slip, and the model bench catches it, because the model
takes its step from codes 0 and 31 as the procedure does.
