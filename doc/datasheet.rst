Mikab datasheet
===============

Mikab is a 10 uA bias and reference IP for SKY130. It delivers two sourcing and two sinking
10 uA currents, trimmed at 27 C by five static pins. All four outputs are within 1% of their
settled value 5 us after ``en`` rises, so the block can be switched off between the bursts of
the front end that it biases. When ``en`` is low the block draws
only leakage, below 1 nA.

A bandgap core (pnp_05v5 in a 1:8 ratio, res_xhigh_po) runs I0 = dVEB / R1, about 1.5 uA at
27 C, and OTA1 closes its loop. The core's output ``vbg`` (0.71 V at tt) carries just enough
PTAT share (R2/R1 = 1/4) that ``vbg`` over a res_xhigh_po resistor, rather than ``vbg``
itself, is flat over temperature. OTA2 forces ``vbg`` across Rvi through a PMOS pass device to
set 2.5 uA, and a cascoded mirror bank scales that by four into the outputs. Rvi ends in a
five-segment binary ladder, one segment a trim pin, which spans 0.77 to 1.33 of the nominal
resistance in 31 equal steps. The nominal code is 18, and a higher code gives more current.

The block rests on an enable-gated start-up. While ``en`` is low every gate is parked at its
rail and the cascodes hold the outputs off. When ``en`` rises, a kick on ``pg`` and ``nbias``
pulls the core out of its zero-current state and fades out as I0 comes up, and a floor holds
``nbias`` near 85% of I0 while OTA1 takes over. A supply-rise reset holds every clamp on for a
short time after a fast supply ramp, to limit the output spike when the supply comes back.

Mikab has no clocked logic, so it has no RTL, logic bench or OpenROAD flow.

Block diagram
-------------

::

    en ──► mikab_startup ── kick on pg and nbias, supply-rise reset, off-state clamps ──┐
                                                                                        │
    mikab_bgr     MP1 MP2 MP3 (gate pg) ◄─────────────────────────────────────────────────┘
                   │   │   └─► nbias (OTA tails)        OTA1 (mikab_ota): tb, ta ─► pg
                  ta  tb
                  R2a R2b           ta = vbg
                  Q1  R1 ─ Q2 (8 units)
                        │ vbg
    mikab_vi      OTA2 (mikab_ota) forces vbg on vr ─► vpg ─► MPV + cascode ─► vr
                  ─► Rvi + five-segment trim ladder ─► vssa   (2.5 uA)
    mikab_mirror  vpg ─► cascoded PMOS x4 ─► isrc0, isrc1
                  vpg ─► PMOS x1 ─► NMOS diode (vng) ─► cascoded NMOS x4 ─► isnk0, isnk1

``mikab_bias`` is the top level. ``mikab_bgr`` (start-up, core and OTA1) is drawn, and the
converter and the mirror bank are schematics.

Pins
----

SPICE order of ``mikab_bias``: ``vdda vssa en trim4 trim3 trim2 trim1 trim0 isrc0 isrc1 isnk0
isnk1``.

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
   * - ``en`` low time before a start
     - 0.2
     -
     -
     - us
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

The trim pins must be static while the block is on. The off time and the ramp times are the
extremes that the toggle and ramp testbenches drive, and shorter or longer ones have not been
simulated.

Electrical characteristics
--------------------------

Every figure below is from the ``signoff run signoff/mikab.toml`` that ``.ci/run`` made in a
clean clone of commit 527dc8e. The rows judged by the specification are in its
``spec/values.csv``, and the other figures are from the logs of the named testbench in the same
run (``spec/BENCH/CORNER/``). Every testbench simulates **the extracted layout** of
``mikab_bgr`` (Magic's extraction, with the res_xhigh_po temperature coefficient restored at
each corner), with the converter and the mirror bank as schematics with estimated wire loads.

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, res and cap high) and ff_hot
(ff, 1.98 V, 85 C, res and cap low). The typ column is tt, and min and max are the smallest and
largest figure over the three corners. Rows marked *mismatch* are the 30 fixed-seed mismatch
samples at tt instead, with the mean in the typ column. These are simulated figures, not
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
     - specification's limit
     - testbench
   * - output current, untrimmed
     - code 18, settled, any output
     - 8.67
     - 10.12
     - 11.68
     - uA
     -
     - wake
   * - output deviation from 10 uA, untrimmed
     - code 18, worst output
     - 1.20
     - 1.20
     - 16.75
     - %
     - 3 at tt, 20
     - wake
   * - output current, trimmed
     - code found at 27 C, -20 to 85 C, 1.62 to 1.98 V, any output
     - 9.74
     - 9.94
     - 10.10
     - uA
     -
     - trim
   * - trimmed error
     - as above, worst output against 10 uA
     - 1.02
     - 1.55
     - 2.60
     - %
     - 5 (3 stretch)
     - trim
   * - output current at code 0
     - 27 C, 1.8 V
     - 6.66
     - 7.65
     - 8.99
     - uA
     -
     - trim
   * - output current at code 31
     - 27 C, 1.8 V
     - 11.46
     - 13.17
     - 15.48
     - uA
     -
     - trim
   * - trim range beyond the untrimmed error
     - 27 C, 1.8 V, smaller side
     - 10.07
     - 23.46
     - 23.46
     - %
     - at least 10
     - trim
   * - trim step
     - 27 C, 1.8 V, between adjacent codes next to the code found
     - 1.47
     - 1.79
     - 2.09
     - %
     -
     - trim
   * - output change over supply and output voltage
     - 1.62 to 1.98 V, outputs 0.45 V to vdda - 0.45 V
     - 0.084
     - 0.084
     - 0.240
     - %
     - 1
     - compliance
   * - wake-up time
     - ``en`` rising to all four outputs within 1% of their settled value
     - 1.29
     - 2.08
     - 2.98
     - us
     - 5 (2 stretch)
     - wake
   * - peak output after ``en`` rises
     - over the settled value
     - 100.1
     - 100.1
     - 107.8
     - %
     - 150 (project's own)
     - wake
   * - settling after a 1 us supply ramp
     - ``en`` tied high, from the top of the ramp, slowest of three starts
     - 1.43
     - 2.41
     - 4.81
     - us
     -
     - ramp_fast
   * - peak output after a 1 us supply ramp
     - over the settled value, largest of three starts
     - 102.7
     - 133.5
     - 133.5
     - %
     - 150 (project's own)
     - ramp_fast
   * - failed starts
     - 1 us and 1 ms supply ramps, 10 judged starts of ``en`` toggling
     - 0
     - 0
     - 0
     -
     - 0
     - ramp_fast, ramp_slow, toggle
   * - supply current, on
     - less the current of the sourcing outputs
     - 24.95
     - 35.40
     - 52.29
     - uA
     - 40 at tt
     - wake
   * - supply current, off
     - ``en`` low
     - 0.09
     - 0.21
     - 0.69
     - nA
     - 100
     - wake
   * - output current noise
     - isrc0, code 18, 1 Hz to 100 kHz, tt only
     -
     - 2.88
     -
     - nA rms
     - 10 (stretch)
     - noise
   * - core loop phase margin
     - crossover 1.16 to 1.96 MHz
     - 75.5
     - 75.8
     - 77.8
     - deg
     - at least 50
     - core_loop
   * - converter loop phase margin
     - crossover 1.25 to 2.00 MHz
     - 92.9
     - 92.9
     - 94.2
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
     - 9.57
     - 10.11
     - 10.83
     - uA
     -
     - wake
   * - untrimmed spread, sigma over mean, *mismatch*
     - each output, 30 samples
     - 0.022
     -
     - 0.035
     -
     - 0.05
     - wake
   * - wake-up time, *mismatch*
     - 30 samples
     - 1.60
     - 1.98
     - 2.23
     - us
     - 5 (2 stretch)
     - wake
   * - supply current, on, *mismatch*
     - 30 samples
     - 32.1
     - 35.0
     - 39.0
     - uA
     - 40
     - wake
   * - failed starts, *mismatch*
     - 1 us supply ramp and ``en`` toggling, 30 samples each
     - 0
     - 0
     - 0
     -
     - 0
     - ramp_fast, toggle

Notes on the table:

- The trimmed rows use the code that the trim testbench's successive-approximation search finds
  on the transistors at 27 C and 1.8 V: 17 at tt, 25 at ss_cold and 7 at ff_hot. The lowest
  trimmed current is at ff_hot, 85 C and 1.62 V, and the highest at ss_cold, 85 C and 1.98 V.
- The supply current is a row of the specification at tt only. At ff_hot it is 52.3 uA, and
  a host that budgets its supply at the fast and hot corner must allow for it.
- The sinking outputs spread more than the sourcing ones (sigma over mean 0.035 and 0.033
  against 0.024 and 0.022), because the one-unit sinking copy and its diode add their own
  mismatch. Three sigma of the worst output is 10.4%, against the specification's 15%.
- The noise figure includes the thermal noise of the res_xhigh_po bodies, which ngspice leaves
  out and the noise testbench adds through a noise twin across each of the 52 bodies. Without
  it the figure is 2.78 nA.
- The converter loop's margin is that of the schematic converter, closed through the extracted
  reference.

The same rows on the schematic of ``mikab_bgr`` are in the schematic record (``make
schematic``). The extraction moves the wake-up time by at most 0.18 us (2.26, 3.00 and 1.33 us
on the schematic) and lowers the core loop margin by 3.4 to 5.4 degrees (80.0, 83.2 and 78.9
degrees on the schematic). The untrimmed and trimmed currents agree within 0.02%.

The model
---------

The model is a Python error model of the output current, trim step, mismatch spread, wake-up
and noise (``model/``), fitted to block simulations at the same corner: the extracted
reference alone over six temperatures, and the converter with the mirror bank as its load.
It is held against the whole circuit on the trimmed current over temperature. The figures
below are model figures, kept apart from the transistor figures above. They come from the
model bench, which ``signoff run`` runs at tt for the row model_agreement, and from ``make
model-records`` (``doc/records/model.rst``), which runs the same bench at the three corners
with 30 seeded mismatch samples of each block.

.. list-table::
   :header-rows: 1
   :widths: 34 26 14 12 14

   * - model figure
     - conditions
     - value
     - specification's limit
     - run
   * - model against transistors
     - after trim at 27 C, 8 temperatures from -20 to 85 C, worst output
     - 0.028% (tt), 0.042% (ss_cold), 0.068% (ff_hot)
     - 1% at tt
     - model bench; ``make model-records``
   * - trimmed error
     - -20 to 85 C in 1 C steps, 1.8 V, worst output
     - 1.57% (tt, code 17), 1.11% (ss_cold, code 25), 2.53% (ff_hot, code 7)
     -
     - ``make model-records``
   * - untrimmed spread, 3 sigma over mean
     - tt, code 18, worst output (snk0)
     - 9.33% (transistors 10.42%)
     - 15%
     - ``make model-records``
   * - wake-up time
     - tt, from the reference block's start alone
     - 1.40 us (transistors 2.08 us)
     -
     - model bench
   * - output current noise
     - tt, isrc0, 1 Hz to 100 kHz
     - 2.81 nA (noise testbench 2.88 nA)
     - 10 nA (stretch)
     - model bench
   * - yield against 10 uA +-5%
     - 10,000 model samples of process and mismatch, trimmed at 27 C, -20 to 85 C, 1.8 V
     - 99.95% (44.2% untrimmed)
     - 
     - ``make model-records``

The model's wake-up time is short of the transistors' because it takes its time constant from
the reference's own start and leaves out OTA2 bringing ``vpg`` down, which adds about 0.7 us
at tt. Its noise is 2.6% low because the converter block runs on a quiet ``nbias``. The
yield treats ss_cold and ff_hot as the 3-sigma points of one combined process and resistor
axis, carries no mismatch of the temperature drift, and leaves the supply out, which the
compliance row bounds at 0.24%. Five of the 10,000 samples fail, at most by 0.44%.

Enable and wake-up
------------------

``en`` is a CMOS input of the vdda domain. In the wake testbench it rises through 1 kOhm with a
10 ns edge after 20 us low, and each output drives 2 pF held at mid-rail through 1 kOhm. The
wake-up time runs from ``en`` crossing vdda/2 to the moment the last of the four outputs
enters the 1% band around its settled value and stays there. The sourcing outputs settle 30 to
40 ns before the sinking ones at every corner.

.. figure:: wake.png

   Output current after ``en`` rises at the three corners, code 18, extracted reference
   (wake testbench of the signoff run of commit 527dc8e). The vertical line is 5 us.

The outputs stay off until ``vpg`` comes down. The sourcing outputs pass 1 uA 0.48, 0.75 and
1.53 us after ``en`` at ff_hot, tt and ss_cold, and the sinking ones 0.70, 1.08 and 2.18 us.
The sourcing outputs then rise in two steps at tt and ss_cold, and at ff_hot they spike to 108%
of their settled value for about 10 ns on the way up. Every start settles well before 5 us.

A start need not wait for the block to rest. The toggle testbench drives ten judged starts,
each on for 10 us, after off times from 0.2 to 100 us, and between them six pulses of 1 to
5 us that are cut short. Every judged start settles, in 1.72 to 2.07 us at tt, 2.20 to 2.98 us
at ss_cold and 1.21 to 1.29 us at ff_hot, and no output of the toggle testbench exceeds 106%
of its settled value, turn-off included.

With ``en`` tied to vdda the block also starts from the supply alone. After a 1 us ramp the
outputs settle within 2.41 us at tt, 4.81 us at ss_cold and 1.43 us at ff_hot, counted from
the top of the ramp. The first start at ss_cold is the slow one, and 4.81 us leaves little
margin against 5 us.

Trim
----

The untrimmed current moves by up to 17% with the process and resistor corners, so every part is trimmed
once at 27 C and 1.8 V. A production test measures one output at the nominal code 18,
computes the code from the model's trim step, sets it and measures again. The procedure, its
formula and a worked example are in the trim page (``doc/trim.rst``).

The trimmed figures of this datasheet come from the trim testbench's successive-approximation
search on the transistors, one bit a run. The same testbench runs the production procedure
beside it at every corner, and a row of the project's own (``trim_procedure``) requires the
two to land within one code. In the run named here they land on the same code at all three
corners (17, 25 and 7), with a model step of 1.787, 1.786 and 1.787% of Rvi per code.

.. figure:: trim.png

   Trimmed isrc0 against temperature at each supply (triangles 1.62 and 1.98 V, circles and
   line 1.8 V), at the code found at 27 C, extracted reference (trim testbench of the signoff
   run of commit 527dc8e). Solid grey lines are +-5%, dotted ones +-3%. The model's curve at
   tt (dotted, a model figure) and the transistor points it is checked against (crosses) come
   from the model testbench's record in the same run (``spec/model/tt/model.json``).

.. figure:: trim_code.png

   isrc0 against the trim code at 27 C and 1.8 V, every code that the search and the
   production procedure measured plus codes 0 and 31, extracted reference (trim testbench of
   the signoff run of commit 527dc8e). The dashed lines are the ideal ladder, I(code) =
   I(18) (1.33 - 0.56 18/31) / (1.33 - 0.56 code/31), through the nominal code. The ringed
   points are the codes found.

The ladder follows the ideal line closely. At every corner the points lie within -0.23%
(code 31) and +0.14% (code 0) of it. The search visits adjacent codes
only next to the code it finds, and the steps measured there are:

.. list-table::
   :header-rows: 1

   * - corner
     - codes
     - step measured
     - ideal ladder
   * - tt
     - 16 to 17, 17 to 18
     - 1.73%, 1.79%
     - 1.77%, 1.80%
   * - ss_cold
     - 24 to 25, 25 to 26
     - 2.02%, 2.09%
     - 2.06%, 2.10%
   * - ff_hot
     - 6 to 7, 7 to 8
     - 1.47%, 1.57%
     - 1.50%, 1.52%

The residual after trim is at most half a step, so up to about 1.05% at ss_cold. The rest of
the trimmed error is the bow over temperature, which is largest at ff_hot (-1.9% from 27 C to
85 C at code 7).

Noise and mismatch
------------------

.. figure:: noise.png

   Output current noise density of isrc0 at tt and code 18, a model figure from the model
   testbench's record (``spec/model/tt/model.json``) in the signoff run of commit 527dc8e,
   with the integrated figure of the noise testbench on the extracted reference in the same
   run for comparison. The shaded band is 1 Hz to 100 kHz.

.. figure:: spread.png

   Untrimmed outputs at code 18 of the 30 mismatch samples at tt, extracted reference (wake
   testbench of the signoff run of commit 527dc8e). The red bars are the outputs without
   mismatch, and the black bars the mean and three sigma of each output.

Beyond the three corners
------------------------

The locked corners do not reach every combination of the specification's ranges. The
crossing record (``make crossings``, ``doc/crossings.rst``) runs the shortest testbench of each
block at ss_hot, ff_cold, ss_passives_low, ff_passives_high, sf and fs on the same extracted
reference. There the block starts every time, wakes in at most 2.7 us and keeps its OTAs in
range, and the core loop margin falls to 53.6 degrees at ff_cold. The mismatch record
(``make mismatch``, 100 samples) spreads the wake-up to 3.80 us at ss_cold.

One case is open. After a 1 us supply ramp from 0 V an output peaks at 282% of its settled
value at the sf crossing, 155% at ss_passives_low and up to 154% in 3 of the 100 mismatch
samples at tt. That is above the project's own bound of 150%, though every one of those starts
settles. The design failures (``doc/failures.rst``, supply-dip spike) give the cause and the
attempts, and the case stays in ``signoff/pending`` (``supply_dip_peak``). A start from ``en``
with the supply already up peaks at 107.8% at most (wake testbench), but a supply dip with
``en`` held low has not been simulated.

Layout
------

``mikab_bgr`` (start-up, core and OTA1) is drawn by the klayout.db scripts in ``layout/``.
Its area is 11576 um² (129.66 by 89.28 um). ``signoff run signoff/mikab_bgr.toml`` finds no DRC
error in either deck and a matched LVS, as the README records for the clean-clone run. The
converter and the mirror bank are not drawn yet, so the area of the whole IP is not known.

.. figure:: mikab_bgr.png

   Layout of mikab_bgr, drawn from the GDS by ``doc/layout_plot.py``.

The core is at the lower left. The pnp array is a 5 by 5 common-centroid array with Q1 at the
centre, the eight Q2 units around it and a ring of dummies. MP1 to MP3 are interleaved above it
with a dummy at each end, and the core resistors are unit strips of res_xhigh_po with a dummy
strip at each end, so that R2/R1 is a ratio of strip counts. The nbias diode is to the right
of the strips. The start-up, with its reset capacitor and resistor, is at the top, OTA1 at the
lower right, and the routing channel with the pins runs up between them. The block's pins are
``vdda vssa en enb vbg nbias vpg vng``.

Plots
-----

``python3 doc/plots.py RUN`` draws the plots above (except the layout) from the folder of a
finished ``signoff run signoff/mikab.toml``, by default ``build/signoff/mikab``. It needs
matplotlib. ``doc/layout_plot.py`` draws the layout under ``$PYTHON_EXE`` after ``make gds``.
