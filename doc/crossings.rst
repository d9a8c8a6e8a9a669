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

.. include:: records/crossings.rst

Mismatch, 100 samples
---------------------

``signoff sim --samples`` runs the mismatch set at any corner that ``--corner`` names, so the
wake bench was run with 100 samples at ss_cold and ff_hot as well as toggle and ramp_fast at
tt.

.. include:: records/mismatch.rst
