Design failures
===============

Each failure below was met while building the first circuit. It gives what was seen,
the cause and the fix, and the run that shows the fix, so that the same trap is not
walked into twice. Figures are from the schematic with the res_xhigh_po coefficient
restored unless a line says otherwise.

Resistor temperature coefficient lost in ngspice
------------------------------------------------

*Seen.* A res_xhigh_po reads the same resistance at -20, 27 and 85 C, so the plain deck
shows a nearly flat core current (I0 at 0.73 of nominal at ss_cold instead of 0.65) and
a wrong post-trim drift.

*Cause.* The body of res_xhigh_po is an expression, and ngspice applies the card's tc1 and
tc2 only to plain resistors.

*Fix.* ``make netlists`` writes a copy of every leaf cell in which each body length is
scaled by the card's coefficient at the corner's temperature, with the sheet resistance
left as the kit's own parameter. Every bench simulates these copies, and the trim bench
writes a new copy for each temperature of its sweep. ``tests/test_netlist.py`` checks
the scaled resistance in ngspice at -20 and 85 C for res low and res high.

Positive path from pg through nbias to OTA1's output
-----------------------------------------------------

*Seen.* With the real OTA1 the core loop had 32 degrees of phase margin and 2 dB of gain
margin at tt, and I0 ran away to about 17 uA right after the start-up let go.

*Cause.* OTA1's second-stage sink is biased from nbias, which MP3 makes from pg. A fall of
pg raises nbias and so the sink current, which pulls pg further down. The gain of this
path is near one above the OTA's dominant pole.

*Fix.* A low-pass (250 kOhm of res_xhigh_po and 0.8 pF, about 0.25 us with the sink's gate)
sits between nbias and OTA1's sink, so the path is gone at the loop's crossover. It was
first placed on MP3's gate (500 kOhm, 0.8 pF), where it also delayed nbias and every OTA
tail during the start-up and cost 2.5 us of wake-up at ss_cold (see below). OTA2 has no
such path and takes the smallest parts. The ``core_loop`` bench covers it: 79 to 83
degrees at the three corners.

Trapezoidal ringing on the load currents
----------------------------------------

*Seen.* The wake bench found no wake-up time at tt and 21.6 us at ss_cold. The output
currents swung by 2% from one time step to the next.

*Cause.* A measurement failure, not a circuit one. Each output drives 2 pF, and with
trapezoidal integration the current into a capacitor rings at the time step.

*Fix.* Every simulation runs with ``method=gear`` (set once in ``signoff/mikab.toml``).
The wake-up time then read 3.0 us at tt and 4.4 us at ss_cold on the first-cut cells.

False operating points
----------------------

*Seen.* The whole circuit's DC operating point lands on a state with pg at -0.53 V, tb at
3.08 V and 300 uA per output, so the loop benches measured a circuit that does not exist.
With every net seeded from a few settled values, the operating point also fell into the
off state of the start-up's logic.

*Cause.* The res_xhigh_po model is a voltage-dependent expression, which admits solutions
far outside the rails, and a circuit with an enable-gated start-up has more than one DC
solution.

*Fix.* The AC, noise and input-range benches first bring the circuit up in a transient
from a supply ramp and seed every node of the operating point with the state reached
(``mikab.deck.nodesets``). Each of them checks that the four outputs are on before it
reports a figure, and fails otherwise.

Floating Miller plate and res_xhigh_po nulling resistor
-------------------------------------------------------

*Seen.* In the toggle bench at ss_cold, after a cut-short enable pulse, OTA1's capacitor
plate ``m`` sat at 260 to 670 V and its inner node at -0.97 V. The core stayed off with
pg at vdda.

*Cause.* The first-cut OTA opened its Miller capacitor from the output while off, so the
plate had no DC path, and the nulling resistor in series with it was a res_xhigh_po. The
resistor's expression let the floating branch wander to hundreds of volts.

*Fix.* Each Miller capacitor goes straight to its output, and both plates sit at vdda while
off, so every start begins from the same charge. The nulling resistors are res_high_po,
whose plain model has no such solution. Holding the open plate near its on-state level
was tried instead and dropped: an lvt follower let it drift up to vdda over a 20 us off
time, and a clamp to vssa drove x to 2.3 V and made a 60 uA latch at tt.

High-current latch after toggling and fast supply ramps
-------------------------------------------------------

*Seen.* The first-cut circuit latched at 130 to 250 uA per output in the toggle bench at
tt and in the 1 us ramp bench at ss_cold, and the trim bench found the same state in
three of its sixteen runs.

*Cause.* When pg is pushed far enough down, the core runs at many times I0 and vbg rises
to about 1.3 V, above OTA1's input range. OTA1's gain collapses there, so the loop no
longer pulls pg back, and the core plus OTA1 has a second stable state. The first-cut
start-up, with about 95 devices of detectors, holds and latches, also kept states across
short off times.

*Fix.* The start-up was cut to 27 devices plus a five-device nbias floor. Its kick is a copy of the
shortfall of I0 below 0.65 of a reference, so it fades out smoothly and holds no state,
and a sixth-size copy of I0 turns on a pull-up on pg above about 3 I0, before OTA1's inputs
leave their range. A bleed of 2.6% of I0 from tb keeps tb under ta while the core is still
at leakage levels, so OTA1 helps the kick instead of fighting it after a long off time.
The ramp and toggle benches now count no failure at any corner, nor in any of the 30
mismatch samples at tt.

Wake-up at ss_cold over 5 us
----------------------------

*Seen.* With the simpler start-up every start ended at the right current, but at ss_cold
each one settled in 5.4 to 5.9 us (wake bench 5.44 us).

*Cause.* Two effects fed each other. The pg kick dragged OTA1's inner node down through the
Miller capacitor, which turned OTA1's driver on against the kick, so pg stalled near 0.55 V
until about 1.6 us. Then the nbias kick faded while the low-pass on MP3's gate still lagged,
so both OTAs ran on 10 to 25% of their tail current and OTA2 slewed vpg slowly.

*Fix.* MP3's gate comes straight from pg and the low-pass moved to OTA1's sink (see above),
the nbias kick is three times stronger, an nbias floor at about 85% of I0 carries the OTA
tails while OTA1 takes over, and OTA1's Miller capacitor is 0.45 pF instead of 0.65 pF. A
stronger pg kick alone made it worse (6.7 us), because it dragged the inner node further.
The wake-up is now 2.25, 2.88 and 1.29 us at tt, ss_cold and ff_hot.

Replica kicks on vpg and vng
----------------------------

*Seen.* Kicks that park vpg and vng at the level of a diode replica fed from a copy of I0
were within 10 mV of the final vpg at release in the first cut, but with the simpler
start-up they were not near the right level at release time, and the wake-up was slower
with them than without.

*Cause.* Early in the start-up the replica's current follows the kicked I0, not the final
one, and the final vpg follows vbg over Rvi, which differs from I0 by up to a factor of 1.6
over the corners.

*Fix.* Removed. OTA2, biased from the kicked nbias, brings vpg within 2 mV of its final
value 2.7 us after en at ss_cold. The off-state clamps on vpg and vng stay.

Mirror mismatch above the plan's budget
---------------------------------------

*Seen.* Thirty mismatch samples of the whole circuit at tt (the wake bench in ``signoff
run``) give a sigma over mean of 2.2 and 2.3% on the sourcing outputs and 2.8 and 3.0% on
the sinking ones, against the plan's 1.5%.

*Cause.* MPV is a single W=12 L=2 unit, whose own current sigma of about 2% reaches all
four outputs, and the sinking copy and its diode add about 2% more to the sinks. OTA2's
degenerated input pair also has about 6 to 8 mV of offset sigma.

*Fix.* None yet. The specification's row (sigma over mean at most 5%) is met with this
spread, and the trim range keeps 10.2% beyond the process spread at ff_hot, about three
sigma of the sinks. Larger units or a multi-unit MPV would cost gate capacitance on vpg and
wake-up time.
