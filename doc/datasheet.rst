Mikab datasheet
===============

Mikab is a 10 uA bias and reference IP for SKY130. It delivers two sourcing and two sinking
10 uA currents, trimmed at 27 C by five static pins. All four outputs are within 1% of their
settled value 5 us after ``en`` rises, so the block can be switched off between the bursts of
the front end that it biases, and a ``ready`` output rises once they have arrived. When ``en``
is low the block draws only leakage, at most 2 nA.

A bandgap core (pnp_05v5 in a 1:8 ratio, res_xhigh_po) runs I0 = dVEB / R1, about 1.5 uA at
27 C, and OTA1 closes its loop. The core's output ``vbg`` (0.71 V at tt) carries just enough
PTAT share (R2/R1 = 1/4) that ``vbg`` over a res_xhigh_po resistor, rather than ``vbg``
itself, is flat over temperature. OTA2 forces ``vbg`` across Rvi through a PMOS pass device to
set 2.5 uA, and a cascoded mirror bank scales that by four into the outputs. Its cascode
biases (``vpc``, ``vnc``) run at half current. Rvi ends in a five-segment binary ladder, one
segment a trim pin, which spans 0.75 to 1.36 of the nominal resistance in 31 equal steps of
about 1.97%. The nominal code is 18, and a higher code gives more current.

The block rests on an enable-gated start-up, and every restart passes through the full off
state. Raw ``en`` reaches only the enable qualifier, which ignores low pulses shorter than its
filter's width and turns every longer one into an off state through a latch and a restart
timer. In its block testbench at tt, ss_cold and ff_hot the width is 16 to 20 ns and the off
state at least 0.33 us; at -20 C and high supply the filter is narrower and the off state
shorter (see Restarts). It hands the qualified enable (``enq`` and its complement ``enb``) to
every clamp. An under-voltage lock-out, whose trip follows a replica of the reference's headroom,
holds the block off while the supply is low and restarts it through the same timer. While the
block is off every gate is parked at its rail and the cascodes hold the outputs off. When
``enq`` rises, a kick on ``pg`` and ``nbias`` pulls the core out of its zero-current state and
fades out as I0 comes up, and a floor holds ``nbias`` near 85% of I0 while OTA1 takes over.
The ready flag times the start with a copy of I0, so its delay follows the core over the
corners.

Mikab has no clocked logic, so it has no RTL, logic bench or OpenROAD flow.

Block diagram
-------------

::

    en ──► mikab_qualifier  filter, Schmitt trigger, off-state latch, restart timer ──► enq, enb
                ▲ uvb        │ enf                                   (every clamp and switch)
                │            ▼
           mikab_uvlo   headroom replica of MP against a floor

    enb ─► mikab_startup ── kick on pg and nbias, off-state clamps ──┐
                                                                      │
    mikab_core    MP1 MP2 MP3 (gate pg) ◄─────────────────────────────┘
                   │   │   └─► nbias (OTA tails)        OTA1 (mikab_ota): tb, ta ─► pg
                  ta  tb
                  R2a R2b           ta = vbg
                  Q1  R1 ─ Q2 (8 units)
                        │ vbg
    mikab_ready   copy of I0 from pg into a gate capacitor, threshold, latch ─► ready
    mikab_vi      OTA2 (mikab_ota) forces vbg on vr ─► vpg ─► MPV + cascode ─► vr
                  ─► Rvi + five-segment trim ladder ─► vssa   (2.5 uA)
    mikab_mirror  vpg ─► cascoded PMOS x4 ─► isrc0, isrc1
                  vpg ─► PMOS x1 ─► NMOS diode (vng) ─► cascoded NMOS x4 ─► isnk0, isnk1

``mikab_bias`` is the top level. ``mikab_bgr`` (qualifier, lock-out, start-up, core, OTA1 and
ready) is drawn, and the converter and the mirror bank are schematics.

Pins
----

SPICE order of ``mikab_bias``: ``vdda vssa en trim4 trim3 trim2 trim1 trim0 isrc0 isrc1 isnk0
isnk1 ready``.

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 10 14 42

   * - pin
     - type
     - direction
     - min
     - max
     - description
   * - vdda
     - power
     - inout
     - 1.62 V
     - 1.98 V
     - supply
   * - vssa
     - ground
     - inout
     - 0 V
     - 0 V
     - ground
   * - en
     - digital
     - input
     - 0 V
     - vdda
     - high turns the block on
   * - trim4 .. trim0
     - digital
     - input
     - 0 V
     - vdda
     - static binary trim code, trim4 the most significant bit, nominal 18 (10010)
   * - isrc0, isrc1
     - analog
     - output
     - 0.45 V
     - vdda - 0.45 V
     - 10 uA sourced into the pin
   * - isnk0, isnk1
     - analog
     - output
     - 0.45 V
     - vdda - 0.45 V
     - 10 uA sunk from the pin
   * - ready
     - digital
     - output
     - 0 V
     - vdda
     - CMOS of the vdda domain, high once the outputs have settled, low while the block is
       off (50 fF in every testbench)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 10

   * - condition
     - min
     - typ
     - max
     - unit
   * - supply, vdda
     - 1.62
     - 1.8
     - 1.98
     - V
   * - temperature
     - -20
     - 27
     - 85
     - C
   * - output pin voltage
     - 0.45
     -
     - vdda - 0.45
     - V
   * - load on each output, as in every testbench (to mid-rail through 1 kOhm)
     -
     - 2
     -
     - pF
   * - load on ``ready``, as in every testbench
     -
     - 50
     -
     - fF
   * - ``en`` low pulse
     - none
     -
     -
     -
   * - supply ramp time, ``en`` tied high
     - 1
     -
     - 1000
     - us
   * - trim conditions
     -
     - 27 C, 1.8 V
     -
     -

The trim pins must be static while the block is on. ``en`` may fall for any time, because the
qualifier either ignores a pulse or turns it into a full restart (see Restarts). The testbenches
drive low pulses from 10 ns to 100 us. The ramp times are the extremes that the ramp
testbenches drive, and shorter or longer ones have not been simulated.

Electrical characteristics
--------------------------

Every figure below is from the ``signoff run signoff/mikab.toml`` that ``.ci/run`` made in a
clean clone of commit 9a861db, unless its section says otherwise. The rows judged by the
specification and by the project's own configuration are in its ``spec/values.csv``, and the
other figures are from the logs and waveforms of the named testbench in the same run
(``spec/BENCH/CORNER/``). Every testbench simulates **the extracted layout** of ``mikab_bgr``
(Magic's extraction, with the res_xhigh_po temperature coefficient restored at each corner),
with the converter and the mirror bank as schematics with estimated wire loads.

That run did not sign off (``SIGNOFF FAIL``). The trimmed error failed at tt, because one trim
point did not start (see the notes below), the ``ready`` row of the brownout testbench failed
at every corner, which is an open item, and the planted fault in the qualifier's timer could
not be applied, so it was not tested. The fault's patch and the simulator's gmin were mended
after that run. Two later clean-clone runs of the same circuit, of commits 782e8ea and 855c646,
ended ``SIGNOFF OPEN`` with only the open brownout ``ready`` row failing and every fault
caught, and gave the same figure in every row. The README gives their rows. Against the table
below they read a trimmed error of 1.77% at tt, an off-state current of 1.52, 1.23 and 3.33 nA
at tt, ss_cold and ff_hot (the larger gmin adds about 1.2 nA), a wake-up of 2.11 us at tt, and
toggle peaks of 107.3, 103.6 and 116.1%. Their other rows differ from the table in the fourth
digit at most. The datasheet was not rewritten from those runs.

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, res and cap high) and ff_hot
(ff, 1.98 V, 85 C, res and cap low). The typ column is tt, and min and max are the smallest and
largest figure over the three corners. Rows marked *mismatch* are the 30 fixed-seed mismatch
samples at tt instead, with the mean in the typ column. Limits marked as the project's own
come from ``signoff/mikab.toml``, not from the specification. These are simulated figures, not
measured limits.

.. list-table::
   :header-rows: 1
   :widths: 24 22 7 7 7 6 14 13

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - limit
     - testbench
   * - output current, untrimmed
     - code 18, settled, any output
     - 8.66
     - 10.11
     - 11.67
     - uA
     -
     - wake
   * - output deviation from 10 uA, untrimmed
     - code 18, worst output
     - 1.14
     - 1.14
     - 16.69
     - %
     - 3 at tt, 20
     - wake
   * - output current, trimmed
     - code found at 27 C, -20 to 85 C, 1.62 to 1.98 V, any output, tt without its failed point
     - 9.75
     - 9.91
     - 10.01
     - uA
     -
     - trim
   * - trimmed error
     - as above, worst output against 10 uA, every point
     - 1.88
     - 100 (failed)
     - 100
     - %
     - 5 (3 stretch)
     - trim
   * - output current at code 0
     - 27 C, 1.8 V
     - 6.51
     - 7.47
     - 8.78
     - uA
     -
     - trim
   * - output current at code 31
     - 27 C, 1.8 V
     - 11.80
     - 13.55
     - 15.93
     - uA
     -
     - trim
   * - trim range beyond the untrimmed error
     - 27 C, 1.8 V, smaller side
     - 12.15
     - 25.23
     - 25.23
     - %
     - at least 10 (11, project's own)
     - trim
   * - trim step
     - 27 C, 1.8 V, between adjacent codes next to the code found
     - 1.64
     - 1.96
     - 2.32
     - %
     -
     - trim
   * - output change over supply and output voltage
     - 1.62 to 1.98 V, outputs 0.45 V to vdda - 0.45 V
     - 0.073
     - 0.073
     - 0.278
     - %
     - 1
     - compliance
   * - wake-up time
     - ``en`` rising to all four outputs within 1% of their settled value
     - 1.22
     - 2.10
     - 2.97
     - us
     - 5 (2 stretch)
     - wake
   * - ``ready`` delay
     - ``en`` rising to ``ready`` rising
     - 1.99
     - 2.82
     - 4.14
     - us
     - 5 (project's own)
     - wake
   * - peak output after ``en`` rises
     - over the settled value
     - 100.1
     - 100.2
     - 116.7
     - %
     - 150 (project's own)
     - wake
   * - settling after a 1 us supply ramp
     - ``en`` tied high, from the top of the ramp, slowest of three starts
     - 1.54
     - 2.71
     - 4.12
     - us
     -
     - ramp_fast
   * - peak output after a 1 us supply ramp
     - over the settled value, largest of three starts
     - 100.1
     - 100.2
     - 120.6
     - %
     - 150 (project's own)
     - ramp_fast
   * - peak output over ``en`` glitches
     - low pulses of 10 ns to 1 us and pulses during a start
     - 103.6
     - 110.4
     - 110.4
     - %
     - 150 (project's own)
     - glitch
   * - peak output over supply sags
     - sags to 1.5 V down to 0 V, 1 us edges
     - 101.6
     - 103.2
     - 113.5
     - %
     - 150 (project's own)
     - brownout
   * - failed starts
     - 1 us and 1 ms supply ramps, 10 judged starts of ``en`` toggling, 7 starts around supply sags
     - 0
     - 0
     - 0
     -
     - 0
     - ramp_fast, ramp_slow, toggle, brownout
   * - outputs not back after a glitch
     - within 1% at the end of each of 12 segments
     - 0
     - 0
     - 0
     -
     - 0 (project's own)
     - glitch
   * - supply current, on
     - less the current of the sourcing outputs
     - 23.15
     - 33.12
     - 49.28
     - uA
     - 40 at tt
     - wake
   * - supply current, off
     - ``en`` low
     - 0.16
     - 0.31
     - 1.95
     - nA
     - 100
     - wake
   * - output current noise
     - isrc0, code 18, 1 Hz to 100 kHz, tt only
     -
     - 2.87
     -
     - nA rms
     - 10 (stretch)
     - noise
   * - core loop phase margin
     - crossover 1.13 to 1.91 MHz
     - 73.8
     - 74.5
     - 76.6
     - deg
     - at least 50
     - core_loop
   * - converter loop phase margin
     - crossover 1.23 to 2.00 MHz
     - 93.1
     - 93.1
     - 94.6
     - deg
     - at least 50
     - vi_loop
   * - OTA input-range margin
     - smaller of the two OTAs (OTA1 at every corner)
     - 188.6
     - 258.7
     - 302.5
     - mV
     - at least 0
     - ota_cm
   * - output current, untrimmed, *mismatch*
     - code 18, any output, 30 samples
     - 9.61
     - 10.10
     - 10.81
     - uA
     -
     - wake
   * - untrimmed spread, sigma over mean, *mismatch*
     - each output, 30 samples
     - 0.027
     -
     - 0.030
     -
     - 0.05
     - wake
   * - wake-up time, *mismatch*
     - 30 samples
     - 1.51
     - 2.02
     - 2.30
     - us
     - 5 (2 stretch)
     - wake
   * - ``ready`` delay, *mismatch*
     - 30 samples
     - 2.56
     - 2.84
     - 3.11
     - us
     - 5 (project's own)
     - wake
   * - supply current, on, *mismatch*
     - 30 samples
     - 29.3
     - 32.9
     - 36.9
     - uA
     - 40 (project's own)
     - wake
   * - peak output over ``en`` glitches, *mismatch*
     - 30 samples
     - 107.3
     - 111.4
     - 124.8
     - %
     - 150 (project's own)
     - glitch
   * - failed starts, *mismatch*
     - 1 us supply ramp and ``en`` toggling, 30 samples each
     - 0
     - 0
     - 0
     -
     - 0
     - ramp_fast, toggle
   * - ``ready`` faults, *mismatch*
     - wake, toggle and glitch testbenches, 30 samples each
     - 0
     - 0
     - 0
     -
     - 0 (project's own)
     - wake, toggle, glitch

Notes on the table:

- The trimmed rows use the code that the trim testbench's successive-approximation search finds
  on the transistors at 27 C and 1.8 V: 17 at tt, 24 at ss_cold and 8 at ff_hot.
- At tt the trim testbench's point at -20 C and 1.62 V (code 17) never started. Its four
  outputs stayed below 0.1 nA for the 25 us after ``en`` rose, and the testbench reports a
  trimmed error of 100%. The other eight points at tt lie within 1.78% of 10 uA, and the
  trimmed rows for tt above leave that point out. The design failures (``doc/failures.rst``)
  trace it to a false solution of the unpowered block during the supply ramp, which the
  simulator, not the circuit, settled on. Both configurations now run with gmin at 1e-11 S,
  which clears that point and adds about 1 nA to the off-state current. The figures here are
  from before that change.
- The lowest trimmed current is at ff_hot, 85 C and 1.62 V, and the highest at ss_cold, 85 C
  and 1.98 V.
- The supply current is a row of the specification at tt only. At ff_hot it is 49.3 uA, and
  a host that budgets its supply at the fast and hot corner must allow for it. The off current
  is highest at ff_hot (1.95 nA).
- The sinking outputs spread more than the sourcing ones (sigma over mean 0.028 and 0.030
  against 0.027 and 0.027), because the one-unit sinking copy and its diode add their own
  mismatch. Three sigma of the worst output is 8.9%, against the specification's 15%.
- The noise figure includes the thermal noise of the res_xhigh_po bodies, which ngspice leaves
  out and the noise testbench adds through a noise twin across each body. Without it the
  figure is 2.77 nA.
- The converter loop's margin is that of the schematic converter, closed through the extracted
  reference.

The schematic record (``make schematic``, ``doc/records/schematic.rst``) was made on the design
before the restart blocks and was not run again for this design, so this datasheet gives no
schematic figures.

The model
---------

The model is a Python error model of the output current, trim step, mismatch spread, wake-up
and noise (``model/``), fitted to block simulations at the same corner: the extracted
reference alone over six temperatures, and the converter with the mirror bank as its load.
It is held against the whole circuit on the trimmed current over temperature. The figures
below are model figures, kept apart from the transistor figures above. They come from the
model testbench, which the clean-clone run runs at tt for the row model_agreement.

.. list-table::
   :header-rows: 1
   :widths: 34 26 14 12 14

   * - model figure
     - conditions
     - value
     - specification's limit
     - run
   * - model against transistors
     - tt, after trim at 27 C (code 17), 8 temperatures from -20 to 85 C, worst output
     - 0.029%
     - 1%
     - model testbench
   * - trimmed error
     - tt, code 17, -20 to 85 C in 5 C steps, 1.8 V, worst output
     - 1.80%
     -
     - model testbench
   * - wake-up time
     - tt, the core's settling plus the converter loop's, counted from the core's delay
     - 2.09 us (transistors 2.10 us, gap -0.84%)
     - reported only (goal 15%)
     - model testbench
   * - output current noise
     - tt, isrc0, 1 Hz to 100 kHz
     - 2.79 nA (noise testbench 2.87 nA)
     - 10 nA (stretch)
     - model testbench

The model's wake-up is the sum of two settling errors. The reference's own start gives the
core's delay and time constant (1.84 us alone at tt). The converter block, run with ``vbg``
and ``nbias`` arriving in 0.2 us, gives the converter loop's own settling (1.23 us alone), and
that is counted from the core's delay. The model's noise is 2.6% low because the converter
block runs on a quiet ``nbias``. ``make model-records`` (``doc/records/model.rst``) runs the
same testbench at the three corners with 30 seeded mismatch samples of each block and gives
the yield over 10,000 model samples. That record was made on the design before the restart
blocks and the wider ladder, and was not run again for this design.

Enable, wake-up and ready
-------------------------

``en`` is a CMOS input of the vdda domain. In the wake testbench it rises through 1 kOhm with a
10 ns edge after 20 us low, each output drives 2 pF held at mid-rail through 1 kOhm, and
``ready`` drives 50 fF. The wake-up time runs from ``en`` crossing vdda/2 to the moment the
last of the four outputs enters the 1% band around its settled value and stays there. The
sourcing outputs settle 30 to 40 ns before the sinking ones at every corner. After a long off
time the qualifier's timer has run out, so ``enq`` follows ``en`` within a few ns and adds
almost nothing to the wake-up.

.. figure:: wake.png

   Output current after ``en`` rises at the three corners, code 18, extracted reference
   (wake testbench of the clean-clone signoff run of commit 9a861db). The vertical line is 5 us.

The outputs stay off until ``vpg`` comes down. The sourcing outputs pass 1 uA 0.48, 0.74 and
1.55 us after ``en`` at ff_hot, tt and ss_cold, and the sinking ones 0.70, 1.08 and 2.20 us.
The sourcing outputs then rise in two steps at tt and ss_cold, and at ff_hot they spike to 117%
of their settled value for about 12 ns on the way up. Every start settles well before 5 us.

A start need not wait for the block to rest. The toggle testbench drives ten judged starts,
each on for 10 us, after off times from 0.2 to 100 us, and between them six pulses of 1 to
5 us that are cut short. Every judged start settles, in 1.83 to 2.10 us at tt, 2.43 to 2.97 us
at ss_cold and 1.25 to 1.49 us at ff_hot, and no output of the toggle testbench exceeds 116%
of its settled value, turn-off included.

With ``en`` tied to vdda the block also starts from the supply alone. The lock-out holds it off
until the supply has passed its rising trip, and the start then goes through the restart
timer. After a 1 us ramp the outputs settle within 2.71 us at tt, 4.12 us at ss_cold and
1.54 us at ff_hot, counted from the top of the ramp. The first start at ss_cold is the slow
one.

``ready`` is timed by a copy of I0, about I0/14, that charges a 5.4 by 10 um gate into a
threshold and a latch. The copy carries nothing until the core's current comes up, so the
delay counts from the start-up's release and follows the core over the corners. ``ready``
falls a few ns after ``enq`` falls.

.. list-table::
   :header-rows: 1

   * - corner
     - ``en`` to outputs settled
     - ``en`` to ``ready``
     - ``en`` falling to ``ready`` falling
   * - tt
     - 2.10 us
     - 2.82 us
     - 29 ns
   * - ss_cold
     - 2.97 us
     - 4.14 us
     - 38 ns
   * - ff_hot
     - 1.22 us
     - 1.99 us
     - 25 ns

The rise times are the wake testbench's (``t_ready_us``), and in the 30 mismatch samples at tt
they lie between 2.56 and 3.11 us. The fall times are read from the glitch testbench's
waveforms in the same run, for pulses that restart the block, and hold the filter's delay
ahead of ``enq``. ``ready`` stays high through every ``en`` pulse that the filter ignores. After
a restart from a short glitch, the timer's off state comes ahead of the ready delay, and
``ready`` rises 3.2, 4.8 and 2.3 us after ``en`` returns at tt, ss_cold and ff_hot.

``ready`` is not reliable while the supply moves fast. A supply edge of 1 us moves the outputs
out of their 1% band for 0.1 to 0.8 us before the lock-out trips or any detector at
sub-microamp bias could decide, and ``ready`` stays high meanwhile. The brownout testbench
counts 13, 10 and 17 such spans at tt, ss_cold and ff_hot, and the 1 ms ramp testbench one at
tt and ss_cold. After a 1 us supply ramp with ``en`` tied high, ``ready`` rises 3.4 to 3.5 us
after the top of the ramp at tt and 2.3 to 2.4 us at ff_hot, but 5.2 to 5.3 us at ss_cold, later
than the 5 us that a start from ``en`` meets. When the supply collapses to 0 V in 1 us at
ss_cold, nothing drives ``ready`` low, and it is left at 0.65 to 1 V after the supply has gone.
The row ``ready_brownout`` stays in ``signoff/pending``. The design failures
(``doc/failures.rst``) give the cause of the out-of-band spans and the attempts, but not the
late rise at ss_cold or the ``ready`` level left after a collapse.

Restarts
--------

Every restart passes through the full off state, whether it comes from ``en`` or from the
supply. The qualifier and the lock-out were sized in their block testbenches
(``benches/qualifier.sp`` and ``benches/uvlo.sp``, run through
``crossings/mikab_crossings.toml`` outside the clean-clone run). There the filter sets the
latch from 16, 18 and 20 ns at ff_hot, tt and ss_cold, and the timer holds the off state for
0.33 us at ff_hot, 0.39 us at tt and 0.50 us at ss_cold. These are the only corners of the
qualifier's testbench on record. Its timer's L=18 pfet and its filter's starved pull-down run
faster at -20 C and high supply, so there the filter is narrower and the off state shorter than
at ff_hot. The lock-out's falling trip lies at 1.40 to 1.47 V and its rising trip at most
1.51 V over the three corners and four crossings, with 37 to 50 mV of hysteresis. The
lock-out draws 0.29 to 0.86 uA when on and nothing with ``en`` low. The table gives what the
whole circuit does in the glitch, brownout and ramp testbenches of the clean-clone run.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - event
     - what the block does
     - clean-clone run, tt / ss_cold / ff_hot
   * - ``en`` low for less than the filter's width
     - nothing, the outputs stay within 1% and ``ready`` stays high
     - ignored up to 20 / 26 / 18 ns, peak at most 100.7%
   * - ``en`` low for longer
     - off for the timer's time (at least 0.33 us at the three corners, shorter at -20 C and
       high supply), then a start from the full off state
     - restarts from 22 / 30 / 20 ns, peak 110.4 / 103.6 / 110.1%, every segment back within 1%
   * - ``en`` low again during a start
     - the start begins again, through the timer
     - pulses of 30 and 14 ns into a start, covered by the peak above
   * - supply sag that stays above the trip
     - stays on, the outputs move with the supply's edges and are back within about 0.1% on the plateau
     - sag to 1.5 V, outputs move by up to 2.4 / 1.3 / 2.5% at the edges with ``ready`` high
       (open item)
   * - supply sag below the trip
     - off, then a restart through the timer once the supply is back above the rising trip
     - sags to 1.45 V and below trip, ``ready`` back 2.8 to 3.5 / 4.4 to 5.3 / 1.8 to 2.4 us
       after the supply is back, peak 103.2 / 101.6 / 113.5%
   * - supply ramp with ``en`` high
     - held off by the lock-out, then a start through the timer
     - outputs settled 2.71 / 4.12 / 1.54 us after the top of a 1 us ramp, peak 100.2 / 100.1 /
       120.6%, no failed start

At ff_hot the sag to 1.45 V lies between the trips. The lock-out trips on the falling edge and
releases with the supply still at 1.45 V, so the block restarts on the plateau (``ready`` up
again 7.9 us into the sag) and sees the supply's rising edge while on. The peak of
113.5% is that restart's, at 1.45 V.

.. figure:: glitch.png

   isrc0, isnk0, ``en`` and ``ready`` around the 30 ns ``en`` low pulse of the glitch
   testbench at tt, extracted reference (clean-clone signoff run of commit 9a861db). The
   outputs are off while the timer runs, return in a clean start, and settle by about 2 us.
   ``ready`` rises 3.23 us after ``en`` returns.

Trim
----

The untrimmed current moves by up to 17% with the process and resistor corners, so every part
is trimmed once at 27 C and 1.8 V. A production test measures one output at the nominal code
18, computes the code from the model's trim step, sets it and measures again. The procedure,
its formula and a worked example are in the trim page (``doc/trim.rst``).

The trimmed figures of this datasheet come from the trim testbench's successive-approximation
search on the transistors, one bit a run. The same testbench runs the production procedure
beside it at every corner, and a row of the project's own (``trim_procedure``) requires the
two to land within one code. In the clean-clone run they land on the same code at all three
corners (17, 24 and 8), with a model step of 1.957, 1.956 and 1.957% of Rvi per code. The
trim range reaches at least 12.2% beyond the untrimmed error at every corner, which leaves
room for the transistors' 3-sigma mismatch spread (the project's own row asks for 11%).

.. figure:: trim.png

   Trimmed isrc0 against temperature at each supply (triangles 1.62 and 1.98 V, circles and
   line 1.8 V), at the code found at 27 C, extracted reference (trim testbench of the
   clean-clone signoff run of commit 9a861db). Solid grey lines are +-5%, dotted ones +-3%. The
   model's curve at tt (dotted, a model figure) and the transistor points it is checked against
   (crosses) come from the model testbench's record in the same run
   (``spec/model/tt/model.json``). The point at tt, -20 C and 1.62 V, which did not start, lies
   far below the axis and is not shown.

.. figure:: trim_code.png

   isrc0 against the trim code at 27 C and 1.8 V, every code that the search and the
   production procedure measured plus codes 0 and 31, extracted reference (trim testbench of
   the clean-clone signoff run of commit 9a861db). The ringed points are the codes found. The
   dashed lines are the ladder of the earlier design, I(code) = I(18) (1.33 - 0.56 18/31) /
   (1.33 - 0.56 code/31), which ``doc/plots.py`` still draws. The present ladder spans 0.75 to
   1.36, so codes 0 and 31 lie about 2% below and 3% above those lines.

Against the present ladder, taken as the model's Rvi at tt (377.3 kOhm at code 0 and
5.46 kOhm a code) through each corner's point at code 18, every measured point lies within
0.05%. The search visits adjacent codes only next to the code it finds, and the steps measured
there are:

.. list-table::
   :header-rows: 1

   * - corner
     - codes
     - step measured
     - ladder
   * - tt
     - 16 to 17, 17 to 18
     - 1.90%, 1.96%
     - 1.92%, 1.96%
   * - ss_cold
     - 24 to 25, 25 to 26
     - 2.24%, 2.32%
     - 2.27%, 2.32%
   * - ff_hot
     - 8 to 9, 9 to 10
     - 1.64%, 1.70%
     - 1.66%, 1.69%

The residual after trim is at most half a step, so up to about 1.2% at ss_cold. The rest of
the trimmed error is the bow over temperature, which is largest at ff_hot (-1.8% from 27 C to
85 C at code 8).

Noise and mismatch
------------------

.. figure:: noise.png

   Output current noise density of isrc0 at tt and code 18, a model figure from the model
   testbench's record (``spec/model/tt/model.json``) in the clean-clone signoff run of commit
   9a861db, with the integrated figure of the noise testbench on the extracted reference in
   the same run for comparison. The shaded band is 1 Hz to 100 kHz.

.. figure:: spread.png

   Untrimmed outputs at code 18 of the 30 mismatch samples at tt, extracted reference (wake
   testbench of the clean-clone signoff run of commit 9a861db). The red bars are the outputs
   without mismatch, and the black bars the mean and three sigma of each output.

Supply current by block
-----------------------

The table splits the supply current at tt by block, with each block's vdda pin fed through
its own 0 V source in the wake testbench's deck. It comes from **the schematic** (the restored
schematics of every block, the reference included), not from the clean-clone run. It was
printed by ``make branches`` (``doc/branches.py``, ``signoff sim build/branches/branches.toml
branches --corner tt --samples 0 --out build/branches/run``) on the cells of commit 782e8ea.
The clean-clone run's total on the extraction is 33.1 uA.

.. list-table::
   :header-rows: 1

   * - block
     - uA at tt
   * - converter (OTA2, MPV, Rvi)
     - 15.45
   * - mirror bank, less the sourced outputs
     - 5.22
   * - enable qualifier
     - 0.00
   * - under-voltage lock-out
     - 0.51
   * - start-up
     - 2.33
   * - core (MP1 to MP3)
     - 4.71
   * - OTA1
     - 5.40
   * - ready
     - 0.00
   * - total, outputs excluded
     - 33.61

Beyond the three corners
------------------------

The locked corners do not reach every combination of the specification's ranges. The
crossing record (``make crossings``, ``doc/crossings.rst``) runs the shortest testbench of each
block at ss_hot, ff_cold, ss_passives_low, ff_passives_high, sf and fs on the same extracted
reference, and the mismatch record (``make mismatch``) runs fixed-seed samples beyond the 30 of
CI. The crossing record was made again on commit 782e8ea. The mismatch record was made on the
circuit of that commit, but its glitch sweep printed no figures, because 8 of its 20 samples
timed out while CI ran beside it. The README gives its other figures.
The finer restart sweeps (``glitch_sweep``, en pulses from 10 to 60 ns in
2 ns steps, and ``brownout_sweep``, sags in 25 mV steps through the lock-out's trips) are part
of the crossing record, which was made again on this design; the mismatch record was not.

The crossing record was made again on commit 782e8ea with the finer restart sweeps
(``doc/crossings.rst``). The supply-dip peak of the earlier design reads 100.3% at sf and
100.2% at ss_passives_low there. At sf the toggle and glitch peaks reach 169.3% and 177.9%,
above the project's bound of 150% (open in ``signoff/pending``). At the slow corner (ss, res
and cap high) at -20 C and 1.98 V, restarts after short off times fail the same bound, as at
sf; the crossing record holds no point at -20 C and 1.98 V for ss or tt.

Layout
------

``mikab_bgr`` (qualifier, lock-out, start-up, core, OTA1 and ready) is drawn by the klayout.db
scripts in ``layout/``. In the clean-clone run of commit 9a861db, ``signoff run
signoff/mikab_bgr.toml`` finds no DRC error in either deck (KLayout and Magic), and LVS matches
156 devices and the 10 ports. The area is 15274 um² (138.15 by 110.56 um). The converter and
the mirror bank are not drawn yet, so the area of the whole IP is not known.

.. figure:: mikab_bgr.png

   Layout of mikab_bgr, drawn from the GDS by ``doc/layout_plot.py``.

The core is at the lower left. The pnp array is a 5 by 5 common-centroid array with Q1 at the
centre, the eight Q2 units around it and a ring of dummies. MP1 to MP3, two W=3 units each,
are interleaved above it with a dummy at each end, and the core resistors are unit strips of
res_xhigh_po with a dummy strip at each end, so that R2/R1 is a ratio of strip counts. The
strips and the nbias diode are to the right of the array. The start-up is above the core and
OTA1 at the lower right. The qualifier, the lock-out and the ready flag are drawn together by
``layout/mikab_restart.py``, turned by 180 degrees and placed above OTA1, right of the routing
channel, in stacked pairs of NMOS and PMOS rows. The channel with the pins runs up between the
two halves. The block's pins are ``vdda vssa en enq enb vbg nbias vpg vng ready``.

Plots
-----

``python3 doc/plots.py RUN`` draws the plots above (except the layout) from the folder of a
finished ``signoff run signoff/mikab.toml``, by default ``build/signoff/mikab``. It needs
matplotlib. ``doc/layout_plot.py`` draws the layout under ``$PYTHON_EXE`` after ``make gds``.
