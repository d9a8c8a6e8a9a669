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

The whole circuit is judged by wake, toggle, ramp_fast and the two restart sweeps, the loops by core_loop and vi_loop,
the OTAs by ota_cm and the mirror by compliance. The tables are written by ``make crossings``
and ``make mismatch`` (``mikab/records.py``) with the command of each run, and every failure
is kept in them. Each row line gives the verdict of a locked row at that crossing. Rows that
the specification names at typical alone (the function at typical, the supply current) are
printed there too, but the crossings are not held to them.

Crossings
---------

The record below was made by ``make crossings`` on the design of commit 782e8ea (the restart
blocks in place), with the finer restart sweeps of the records: en low pulses from 10 to 60 ns
in 2 ns steps (glitch_sweep) and supply sags in 25 mV steps from 1.55 to 1.30 V and to 1 V and
0 V (brownout_sweep). At every crossing the block starts with no failure in ramp_fast, toggle,
the glitch sweep and the brownout sweep, and the loops and the compliance hold their rows. The
OTAs' input range holds at five crossings; at fs the ota_cm bench stopped because its settling
transient did not bring the circuit to its on state, so that crossing has no input-range figure.
The same crossing's wake, ramp and toggle benches start normally. It is listed in the open items. The core loop has the least margin at ff_cold, 51.6 degrees against
the 50 that the specification asks. The locked row for the function at typical is printed as
missed at every crossing but sf and fs, as it must be, because the untrimmed current moves by 12
to 19% there.

The supply-dip spike of the earlier design is gone: after a 1 us supply ramp the outputs peak
at 100.3% at sf and 100.2% at ss_passives_low, against 282% and 155% before the lock-out. One
miss of the project's own rows is new at sf: the toggle bench peaks at 169.3% and the glitch
sweep at 177.9%, against the 150% that the project holds; it is listed in the open items and
has not been analysed yet. As at the locked corners, the brownout sweep counts ready faults at
every crossing (the open item of supply edges against ready).

.. include:: records/crossings.rst

Mismatch, 100 samples
---------------------

The record below is from the design before the restart blocks (commit 8b95873) and was not
made again for this design; it stays open in ``signoff/pending``. ``make mismatch`` now runs
the restart sweeps at tt (20 samples) and the wake-up at ss_cold and ff_hot (50 samples). For
this design the 30 fixed-seed samples at tt of ``signoff run`` stand in: no failed start in
ramp_fast or toggle, ramp_fast peaks of at most 107.2%, glitch peaks of 107.3 to 125.0%, no ready
fault in wake, toggle or glitch, and a supply current of 29.3 to 36.9 uA (README).

.. include:: records/mismatch.rst
