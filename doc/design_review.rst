Design review
=============

The plan had a review before any circuit was designed, from the specification and the plan
alone: concrete cases were worked through it by reading and calculation, and each fault that
could be shown is a row below (DR1 to DR9). A second reading of the plan and the
specification raised two more cases (R1 and R2). Every row names the bench or test that
covers it and its result now. Unless a row says otherwise, that result is from ``signoff run
signoff/mikab.toml`` in the clean-clone run of ``.ci/run`` on commit 527dc8e, on the extracted
reference with the res_xhigh_po coefficient restored, at the corners tt (1.8 V, 27 C),
ss_cold (ss, 1.62 V, -20 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap low);
the README gives the same rows on the schematic beside them. The layout plan had a review of
its own (DR10 to DR14, below), and a reading of the first landing's waveforms asked for three
repairs (W1 to W3).

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 12 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - result now
   * - DR1
     - OTA2 with OTA1's sizing crosses near 9 MHz, above its Miller zero and the vpg pole,
       so the converter loop has negative phase margin at every corner.
     - blocks vi_loop_margin
     - OTA2 keeps the two-stage Miller topology with its own parameters: a source-degenerated
       input pair (gm1 near 2/R), its own Miller capacitor and nulling resistor, and 6 uA in
       its second stage.
     - ``vi_loop`` at three corners
     - met: 92.9, 93.2 and 94.2 degrees at tt, ss_cold and ff_hot, crossover 1.2 to 2.0 MHz
       (OTA2's second stage now runs 9 uA)
   * - DR2
     - The core's loop factor is (gm/I of MP) times dVEB, 0.5 to 1.6, and the Miller zero was
       left out of the margin budget.
     - degrades margin
     - OTA1's capacitor and nulling resistor sized for that factor. A positive path from pg
       through MP3 and nbias to OTA1's second-stage sink, found in simulation, is broken by a
       low-pass inside mikab_ota between nbias and the gate of that sink (250 kOhm of
       res_xhigh_po and 0.8 pF, about 0.25 us). MP3's gate comes straight from pg, so nbias
       and every OTA tail follow I0 without lag during the start-up (see the design failures).
     - ``core_loop`` at three corners
     - met: 75.8, 77.8 and 75.5 degrees, crossover 1.2 to 2.0 MHz
   * - DR3
     - At ss_cold vpg must fall 1.15 V and vng rise 0.7 V from the rails, and a release at 5% of
       I0 leaves OTA1 to slew pg, so the wake-up takes 5.6 to 7 us.
     - blocks wake_time
     - Outputs turned off at the cascode gates, a start-up kick on pg and nbias that fades out
       as I0 passes about 0.65 of its final value (inside 30 to 80%), a floor that holds nbias
       near 85% of I0 while OTA1 takes over, and mirror units sized for the mismatch budget. The replica kicks on vpg and vng were built and then removed, because
       OTA2 biased by the kicked nbias brought vpg down sooner than either replica.
     - ``wake`` at ss_cold, ``toggle`` with a 0.2 us off time
     - met: 2.08, 2.98 and 1.29 us; no toggle failure, 0.2 us off times included
   * - DR4
     - A series ladder centred on code 16 reaches only -22.4% at ff_hot, 4.8 to 8.7% short of
       the row's 10% margin.
     - blocks trim_range
     - Ladder from 0.77 to 1.33 of the nominal resistance in 31 equal steps, nominal code 18.
     - ``trim`` at ff_hot and ss_cold
     - met: the range reaches 10.07% past the target at ff_hot (code 7) and 14.7% at ss_cold (code 25)
   * - DR5
     - R2/R1 = 0.72 was fitted with VEB at a fixed current and one tc1, which leaves a trimmed
       drift of -2.4 and +1.6% at ss_cold.
     - degrades margin
     - R2/R1 of 0.23 from the plan's refit with I0(T) and the corner's tc1. It was not swept
       again here; the restored deck confirms it, with the bow about equal at both ends of
       the range (-0.9 and -0.8% at tt, from 27 C to -20 and 85 C).
     - ``trim`` at every corner; ``tests/test_netlist.py`` checks the restored resistance at
       -20 and 85 C for res low and high
     - met: trimmed error 1.55, 1.02 and 2.60% over -20 to 85 C and 1.62 to 1.98 V; the restoring test passes.
       The drawn core sets R2/R1 = 1/4 by counts of one unit strip, and these figures are with that ratio
   * - DR6
     - With a pfet_01v8 mirror load, the OTAs' upper input edge at ss_cold is 0.69 to 0.93 V
       against an operating level of 0.80 V.
     - blocks ota_common_mode
     - pfet_01v8_lvt load and second stage.
     - ``ota_cm`` sweeping both edges at three corners, ``ramp_slow``
     - met: the smaller margin is 189 mV (OTA1 at ff_hot, from 0.42 to 1.52 V about 0.61 V); ramp_slow has no failure
   * - DR7
     - If every mismatch sample prints only ``failures = 0``, nothing shows that mismatch acts.
     - blocks the start-up mismatch rows
     - The ramp and toggle benches print the settled currents of every judged start.
     - ``startup_ramp_fast_mismatch``, ``startup_toggle_mismatch``
     - met: no failure in any of 30 samples of either row, each printing its settled currents (2 to 3% spread)
   * - DR8
     - A toggle bench that judges a 1 us pulse 5 us after it began fails a working block.
     - blocks startup_toggle
     - Judged starts stay on for 10 us; pulses of 1 to 5 us and off times from 0.2 us are
       interruptions before judged starts.
     - ``toggle``; ``tests/test_post.py`` counts starts on known waveforms
     - met: ten judged starts and six interruptions a run, no failure at any corner
   * - DR9
     - A failure band of 8 to 12 uA lies 1.7% from the ff_hot current.
     - degrades margin
     - Band of 7 to 13 uA.
     - the ramp and toggle benches
     - applied in ``mikab/post.py``; settled currents lie between 8.65 and 11.65 uA at the corners
   * - R1
     - Only the trim and model benches restored the res_xhigh_po coefficient, so wake-up,
       start-up and loop benches ran with I0 at 0.73 of nominal at ss_cold instead of 0.65,
       and at 1.40 instead of 1.62 at ff_hot, hiding about 11% of slew and bandwidth.
     - blocks wake_time on silicon
     - Every bench simulates the coefficient-restored copies (``make netlists``), at the
       corner's temperature and sheet resistance. The wake-up budget is redone below with I0 at
       0.65 of nominal.
     - every bench
     - fixed: I0 is 0.65 of nominal at ss_cold in every bench, and every figure here comes from those copies
   * - R2
     - With a plain Miller OTA2 (Cc about 32 pF) vpg slews at 46 mV/us at ss_cold, so a vpg
       left 0.2 V off takes 4.4 us to correct.
     - blocks wake_time
     - OTA2's degenerated pair (gm1 near 2/R) lets its Miller capacitor shrink to about 2.5 pF
       against the review's 32 pF. Both of its plates start from vdda, 0.2 to 0.4 V from their
       on-state difference, and the nbias kick and floor give OTA2 nearly its full tail current
       from 1 us after en. Replica-derived kicks on vpg were tried and removed (see DR3).
     - ``wake`` at ss_cold, ``toggle``
     - met: wake-up 2.98 us at ss_cold; on the schematic of the first landing vpg was within
       2 mV by 2.7 us

Wake-up budget at ss_cold
-------------------------

The plan budgeted the wake-up at ss_cold with I0 at 0.73 of nominal from a plain deck. With
the coefficient restored I0 is 0.65 of nominal there, and the measured sequence after en
rises, from the wake bench's deck of the first landing's sign-off run on the schematic, with
the inner nets saved, is:

.. list-table::
   :header-rows: 1

   * - event at ss_cold
     - time after en (us)
   * - reference current up, kick starts to pull pg down
     - 0.5
   * - pg within 5 mV of its final value
     - 1.9
   * - nbias within 2 mV
     - 2.1
   * - vbg within 1 mV
     - 2.6
   * - vpg within 2 mV
     - 2.7
   * - all four outputs within 1%, 2 pF each at mid-rail
     - 2.88
   * - margin against 5 us
     - 2.1

At tt pg, nbias, vbg and vpg are within those bands by 1.6, 1.7, 1.7 and 1.6 us, and the
outputs by 2.25 us.

Layout of mikab_bgr
-------------------

The layout plan and its work order had a review of their own, from the specification, the
plan, the kit notes, the sign-off rules and the landed cells and benches, that looked for
faults between the drawn block, its extraction and the benches.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by, and result
   * - DR10
     - A restored extraction given as the cell's ``extracted`` is refused, because signoff holds
       each resistor's W and L to the layout's within 1%. Falling back to Magic's plain
       extraction leaves I0 12% high at ss_cold and 13% low at ff_hot.
     - blocks rows 1, 2 and 6 on the extraction
     - ``make netlists`` restores ``build/extracted/mikab_bgr.spice`` once per corner, and
       ``signoff/mikab.toml`` names that copy with the cell's ``netlist`` key.
       ``signoff/mikab_bgr.toml`` keeps DRC, LVS and one row of its own on Magic's extraction.
     - ``tests/test_extraction.py`` (the copy equals the extraction but for the res_xhigh_po
       lengths, at every corner): passes; every bench of the models configuration runs on the
       copy, and every locked row is met there (the model's since the model bench, which runs
       its block and whole-circuit runs on the same copies)
   * - DR11
     - A fault patched into a cell of the drawn block stops reaching the simulation once the
       extraction is simulated.
     - blocks the planted circuit faults
     - The layout scripts read every device size from the cell files (``layout/reader.py``),
       and the start-up fault's ``build`` is ``make netlists``, which redraws, extracts and
       restores.
     - the fault ``kick_reference_width`` in ``signoff/mikab.toml``: caught, the narrower
       start-up mirror redrawn, extracted and restored fails the wake-up row; and the layout
       fault ``pnp_middle_vias`` in ``signoff/mikab_bgr.toml``: caught by LVS
   * - DR12
     - On the flat extraction a break that moves only the devices driven from OTA1's inner
       nodes leaves the Miller capacitor and the couplings on pg, and measures the Miller loop.
     - blocks row 6 after extraction
     - ``benches/loop.py --touching xota1_ pg`` moves the pg terminal of every element that
       also touches an ``xota1_*`` net.
     - ``tests/test_loop_break.py``: on the flattened schematic the rule moves exactly
       ``xota1_xdrv``, ``xota1_xsink`` and ``xota1_xcc``, and its margin agrees with the
       instance break within one degree: passes; core_loop 75.5 to 77.8 degrees on the
       restored extraction
   * - DR13
     - Command benches inlined ``cells/mikab_bgr.spice`` while signoff's netlist already
       defined mikab_bgr. ngspice keeps the first definition without a word.
     - blocks core_loop, ota_common_mode and the analog row
     - ``mikab.deck.body`` leaves out an include whose subcircuits signoff supplies, every
       netlist helper refuses a subcircuit defined twice, ``ota_cm`` takes OTA1 at mikab_ota's
       defaults, and the analog row's bench adds the restored schematics of mikab_vi (with
       OTA2) and mikab_mirror.
     - ``tests/test_deck.py``, ``tests/test_netlist.py``: pass; core_loop and ota_cm met at
       three corners. The refusal also caught a bundle that defined mikab_ota twice in the
       first try of ``make schematic``
   * - DR14
     - A temperature moved inside a corner keeps the resistors restored for the corner's
       temperature, so ss at 85 C run as ss_cold would read the outputs about 24% low.
     - degrades the crossing record
     - Every corner carries ``corner_temp``. The restoring step marks each subcircuit with the
       temperature it was restored for, every deck prints the simulated temperature and
       ``corner_temp``, and every bench fails unless the three agree. The crossings are corners
       of their own in ``crossings/mikab_crossings.toml``.
     - ``tests/test_temperature.py``; ``signoff sim signoff/mikab.toml wake --corner tt
       --at temp=85`` fails with "simulated at 85 C, but corner_temp is [27.0]"

Repairs after the first landing
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by, and result
   * - W1
     - The outputs overshoot on a cold wake (11% at tt), rise in humps after a short low
       pulse on en (40 to 70%), and spike to 2.6 to 4.4 times their value when the supply
       comes back after 5 or 50 us at 0 V.
     - degrades the host's bias on every burst
     - A supply-rise reset that holds enb high until 0.14 to 0.77 us after a fast supply
       rise, and a faster vpc clamp, so that the cascodes close before vpg moves; OTA2's
       second stage at 9 uA (see the design failures, output spikes).
     - ``peak_pct`` of wake, toggle and ramp_fast, rows of the project's own in
       ``signoff/mikab.toml`` with a bound of 150%: met, at most 107.8% after en, 106.0% in the
       toggle bench and 133.5% after a supply dip. Missed after a supply dip at the sf and ss_passives_low
       crossings (282% and 155%) and in 3 of 100 mismatch samples at tt (up to 154%), which stays open in
       ``signoff/pending``
   * - W2
     - The table said that the low-pass of DR2 sat on MP3's gate; mikab_ota puts it ahead of
       OTA1's second-stage sink.
     - wrong record
     - DR2 reworded.
     - this table
   * - W3
     - The wake bench's 20 ns step moved the wake-up time by about 1% against a finer step.
     - a figure off by more than its resolution
     - ``trtol=0.05`` in the wake bench. At ff_hot, halving the 20 ns step moves the wake-up
       time from 1.1912 to 1.1921 us (0.08%), and a 0.625 ns step gives 1.1928 us. With
       the default ``trtol`` a 20 ns step read 1.06 us.
     - ``benches/wake.sp``

Clean restarts, the ready flag and the nanoamp range
----------------------------------------------------

The plan's sections on clean restarts and the nanoamp range had a review of their own, from
the specification, the plan, the kit notes and the landed cells, by reading and calculation.
DR19 and DR21 belong to the nanoamp range, which is not built yet, and stay open with it. The
results of this table are from ``signoff run signoff/mikab.toml`` in the clean-clone run of
``.ci/run`` on commit 782e8ea, on the extracted reference; the rows above keep the figures of
527dc8e, and the README has the present ones.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 12 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - result now
   * - DR15
     - Holding the outputs off through vpc and vnc until ready cuts MPV's cascode too, so vr
       falls, OTA2 drives vpg to vssa and every unit sees a VSG near vdda on release.
     - blocks the peak and ready rows
     - The outputs are not gated. Every restart passes through the full off state instead:
       the enable qualifier turns any en low pulse over about 20 ns into at least 0.33 us of
       off state, and the lock-out restarts the block through the same timer after a sag.
     - ``glitch`` and ``brownout`` peak rows at three corners
     - met: peak 110.4, 103.6 and 110.1% in the glitch bench and 103.2, 101.6 and 113.5% in
       the brownout bench at tt, ss_cold and ff_hot, up to 124.8% in 30 glitch samples
   * - DR16
     - ready a fixed 0.2 to 0.5 us after the start-up's release is high at ss_cold while the
       core and converter loops still need about 2.5 us.
     - blocks the ready row
     - ready is timed by a copy of I0 (about I0/14 into a 5.4 by 10 um gate), which carries
       nothing until the core's current comes up, so the delay counts from the start-up's
       release and tracks the core over the corners.
     - ready rows of wake, toggle, glitch and brownout, 30 samples at tt
     - met in wake, toggle and glitch at three corners and in 30 samples at tt; ready rises
       2.82, 4.14 and 1.99 us after en against wake-up times of 2.10, 2.97 and 1.22 us. Missed
       in brownout, where supply edges move the outputs first (``signoff/pending``)
   * - DR17
     - A 10 ns en pulse that the qualifier filters still reached the OTAs' and the mirror's
       clamps on raw en, lifting pg and cutting the output cascodes for about 0.5 us.
     - blocks the glitch row
     - One qualifier at the top of mikab_bgr makes enq and enb for every clamp and switch.
       A netlist test checks that only the qualifier's gates see en.
     - ``tests/test_enable.py``; ``glitch`` with pulses of 10 to 18 ns
     - met: the netlist test passes; pulses of 10 to 18 ns leave the outputs and ready alone
       at every corner
   * - DR18
     - One current-starved inverter into a capacitor as filter and stretcher gives an off time
       of (T - 20 ns)(1 + Idn/Iup), 30 to 75 ns for pulses of 22 to 25 ns.
     - blocks the glitch row
     - A regenerative qualifier: the filtered edge sets a latch (enq is a NOR of the filtered
       en, the lock-out and the latch), and a separate timer of 7.4 by 7.4 um of gate charged
       through a W=0.42 L=18 device releases it after 0.33 us at ff_hot, 0.39 us at tt and
       0.50 us at ss_cold. A Schmitt trigger on the filter node and a light latch node keep
       a pulse just short of the filter's width from pulling enq half down. In the block
       testbench the filter sets the latch from 16, 18 and 20 ns at ff_hot, tt and ss_cold. A
       planted fault draws the timer's capacitor at a tenth of its area.
     - ``glitch`` at three corners (10 to 30 ns around the filter, 60 ns and 1 us); the
       crossing and mismatch records' sweep from 10 to 60 ns in 2 ns steps;
       ``benches/qualifier.sp``; fault ``qualifier_timer_capacitor``
     - met: no failed restart and peaks as for DR15; the fault fails peak_glitch
   * - DR19
     - The nanoamp range needs about 89 MOhm of res_xhigh_po and 150 um2 mirror units, so the
       area and the 25 nA goal cannot both hold.
     - blocks the nanoamp area and supply goals
     - Core near 12 to 14 nA, supply limit 50 nA, area 25,000 um2.
     - the nanoamp rows, once built
     - open: the nanoamp range is not built (``signoff/pending``)
   * - DR20
     - A lock-out with a fixed trip of 1.25 to 1.55 V against a block that loses regulation at
       1.30 to 1.35 V at ss_cold.
     - degrades the brownout row
     - The trip follows a replica of the reference's headroom: a diode of MP's kind puts a
       node one VSG below vdda, and the lock-out trips when that node falls under the floor
       that OTA1's sink needs, about 0.3 V. The whole circuit loses 1% of its current at about
       1.26 V at every corner, and the falling trip lies at 1.40 to 1.47 V over the three
       corners and four crossings, with 37 to 50 mV of hysteresis (``benches/uvlo.sp``).
     - ``brownout`` with depths from 1.5 to 1.35 V in 50 mV steps, and to 1 V and 0 V; the
       crossing record's sweep in 25 mV steps from 1.55 to 1.30 V
     - met: no failed start after any sag; brownout peaks as for DR15
   * - DR21
     - ``coexist`` with an ideal supply and one cycle cannot fail.
     - degrades the isolation row
     - vdda through a real source impedance, ten bursts.
     - ``coexist``, once the nanoamp range is built
     - open: not built
   * - DR22
     - At -20 C and 1.98 V the qualifier runs faster (narrower filter, shorter off state), and
       restarts at ss peak over 150%.
     - degrades the peak rows
     - None in the circuit; the datasheet states it.
     - no run
     - open

The qualifier adds almost nothing to the wake-up after a long off time, because its timer ran
out during the off time and enq follows en within 5 to 8 ns (``benches/qualifier.sp``). The
wake-up on the extraction reads 2.10, 2.97 and 1.22 us at tt, ss_cold and ff_hot, against 2.08,
2.98 and 1.29 us before the restart blocks. After a 1 us supply ramp the lock-out's release and
the restart timer come first, and the first start settles within 4.12 us of the top at ss_cold.
