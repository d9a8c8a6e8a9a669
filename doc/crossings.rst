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
toggle bench's figure line is cut short by signoff's printout, so its failure count is read
from the row lines (startup_toggle). The locked row for the function at typical is printed as missed at
every crossing, as it must be, because the untrimmed current moves by 12 to 19% there. One
row of the project's own is missed: at sf an output peaks at 290% of its value after a 1 us
supply ramp, against the 150% that the project holds. It is listed in the open items and not
mended yet.

.. include:: records/crossings.rst

Mismatch, 100 samples
---------------------

``make mismatch`` asks ``signoff sim --samples 100`` for toggle and ramp_fast at tt and for
wake at ss_cold and ff_hot. Whether ``--samples`` serves ss_cold and ff_hot is not known yet,
because the record has not been run to its end.

.. include:: records/mismatch.rst
