Crossings and the long mismatch run
===================================

The locked corners are tt, ss_cold (ss, 1.62 V, -20 C, res and cap high) and ff_hot (ff,
1.98 V, 85 C, res and cap low). They do not reach every combination that the specification's
ranges allow, so each block's shortest bench was run once at the crossings below, outside CI,
on the restored extraction of the drawn reference and the restored schematics of the other
blocks. Each crossing is a corner of its own in ``crossings/mikab_crossings.toml``, with its
own ``corner_temp``, so the resistors are restored for the temperature that is simulated.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - supply
     - temperature
     - res and cap
   * - ss_hot
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ff_cold
     - ff
     - 1.98 V
     - -20 C
     - low
   * - ss_passives_low
     - ss
     - 1.62 V
     - -20 C
     - low
   * - ff_passives_high
     - ff
     - 1.98 V
     - 85 C
     - high
   * - sf, fs
     - sf, fs
     - 1.8 V
     - 27 C
     - typical

The whole circuit is judged by wake, toggle and ramp_fast, the loops by core_loop and vi_loop,
the OTAs by ota_cm and the mirror by compliance. The tables are written by ``make crossings``
and ``make mismatch`` (``mikab/records.py``) with the command of each run, and every failure
is kept in them. Each row line gives the verdict of a locked row at that crossing. Rows that
the specification names at typical alone (the function at typical, the supply current) are
printed there too, but the crossings are not held to them.

Crossings
---------

At every crossing the block starts with no failure in ramp_fast and toggle, wakes in at most
2.7 us, keeps its OTAs inside their input range (52.8 mV of margin at ss_hot is the least) and
its compliance within 1%. The core loop has the least margin at ff_cold, 53.6 degrees against
the 50 that the specification asks, and the converter loop keeps 82 degrees or more. The
toggle peak stays within 123% (ss_hot). The locked row for the function at typical is printed
as missed at every crossing but sf and fs, as it must be, because the untrimmed current moves
by 12 to 19% there. One row of the project's own is missed at two crossings: after a supply
dip an output peaks at 282% of its value at sf and at 155% at ss_passives_low, against the 150%
that the project holds. It is listed in the open items with the mismatch samples that also
miss it (see the design failures, supply-dip spike). With the ramp bench's ``trtol=0.05`` the
sf figure is settled against the time step: a 5 ns maximum step gives 280.5% against 281.1% at
20 ns. An earlier record, made with the default ``trtol``, read 290% at sf and 144% at
ss_passives_low.

.. include:: records/crossings.rst

Mismatch, 100 samples
---------------------

``make mismatch`` runs ``signoff sim --samples 100``, fixed seeds, on the extracted reference:
toggle and ramp_fast at tt, and wake at ss_cold and ff_hot, which ``--samples`` serves as it
serves tt. No sample of any of the four runs fails a start: none of the 100 ramp_fast and 100
toggle samples at tt fails. The wake-up spreads from 2.84 to 3.80 us at ss_cold and from 1.04
to 1.56 us at ff_hot, inside the 5 us row, and the untrimmed spread (sigma over mean) is 0.027
to 0.038 at ss_cold and 0.022 to 0.030 at ff_hot against the row's 0.05. The peak after a
supply dip at tt reaches 114 to 154% over the samples, and 3 of the 100 samples exceed the
project's own 150%; that case is open in ``signoff/pending`` with the sf crossing (see the
design failures, supply-dip spike). The toggle peak stays within 118% and the wake peak within
102% at ss_cold and 132% at ff_hot. The rows printed with each run judge its nominal deck;
the function row at typical is printed at ss_cold and ff_hot too and reads missed there, as it
must, because the untrimmed current is 13 to 17% off at those corners.

.. include:: records/mismatch.rst
