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

*Fix.* MP3's gate is fed from pg through a 500 kOhm, 0.8 pF low-pass (0.5 us), so the
path is gone at the loop's crossover. The ``core_loop`` bench covers it.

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

*Fix.* See the start-up and OTA section of the design review table for the reworked
cells; the toggle and ramp benches cover it.

High-current latch after toggling and fast supply ramps
-------------------------------------------------------

*Seen.* The first-cut circuit latched at 130 to 250 uA per output in the toggle bench at
tt and in the 1 us ramp bench at ss_cold, and the trim bench found the same state in
three of its sixteen runs.

*Cause.* When pg is pushed far enough down, the core runs at many times I0 and vbg rises
to about 1.3 V, above OTA1's input range. OTA1's gain collapses there, so the loop no
longer pulls pg back, and the core plus OTA1 has a second stable state.

*Fix.* See the design review table; the toggle and ramp benches cover it, and the trim
bench fails loudly on such a run because its error figure jumps to hundreds of percent.

Mirror mismatch above the plan's budget
---------------------------------------

*Seen.* Thirty mismatch draws of the converter and mirror alone gave 2.6 to 2.9% sigma on
the sourcing outputs and 3.3% on the sinking ones, against the plan's 1.5%.

*Cause.* MPV is a single W=12 L=2 unit, whose own 2% current sigma reaches all four
outputs, and the sinking copy and its diode add about 2.1% to the sinks.

*Fix.* None yet. The specification's row (sigma over mean at most 5%) is met with this
spread, and the trim range keeps 10% beyond the process spread for it. Larger units or a
multi-unit MPV would cost gate capacitance on vpg and wake-up time.
