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
run``) give a sigma over mean of 2.4 and 2.2% on the sourcing outputs and 3.5 and 3.3% on
the sinking ones, against the plan's 1.5%. These are on the extracted reference, in the
clean-clone run of commit 0567367; the schematic gave 2.2 to 3.0% when this note was first
written.

*Cause.* MPV is a single W=12 L=2 unit, whose own current sigma of about 2% reaches all
four outputs, and the sinking copy and its diode add about 2% more to the sinks. OTA2's
degenerated input pair also has about 6 to 8 mV of offset sigma.

*Fix.* None yet. The specification's row (sigma over mean at most 5%) is met with this
spread, and the trim range keeps 10.07% beyond the process spread at ff_hot. That is
about three sigma of the sinks at ff_hot (the 100-sample record gives 8.9% there), but
less than three sigma of the sinks at tt (10.0 to 10.4%). Larger units or a multi-unit MPV would cost gate capacitance on vpg and
wake-up time.

Output spikes after a supply dip and on every turn-off
------------------------------------------------------

*Seen.* With the new ``peak_pct`` figures, the outputs of the schematic reached 2.6 to 3.5
times their settled value when the supply came back after 5 or 50 us at 0 V (ramp_fast,
258% at tt and 352% at ss_cold), and every start of the toggle bench read 142 to 193%.

*Cause.* Three effects. With en tied to vdda, enb stays low while the supply collapses, so no
off-state clamp fires, and nbias, vng, vnc and vbg keep 0.34 to 0.52 V through the dip while
pg, vpg and vpc fall to 0 V. On the supply's return OTA2, already biased, sees vbg against
vr = 0 and pulls vpg 76 mV below its level, with the cascodes open. In the toggle bench most
of the figure was the turn-off, not the restart: the vpg clamp lifted vpg at 0.3 V/ns while
the cascodes still conducted, and the edge coupled through the mirror units into the outputs
for about 2 ns. The humped restart after a short low pulse peaked at 110 to 119%, because
OTA2's vr side sat below its input range and only about 0.8 uA charged its Miller capacitor.

*Fix.* A supply-rise reset in the start-up: 0.8 pF from vdda to a 1 MOhm res_xhigh_po makes a
pulse on a fast rise, and enb becomes NAND(en, ready), so every clamp resets the block until
0.14 to 0.77 us after the top of a 1 us ramp. The vpc clamp is a short-channel W=2 device, so
the cascodes close before vpg moves, and OTA2's second stage runs 9 uA instead of 6. The worst
peak fell to 113 to 118% on the schematic, and on the extraction it is in the README. The cost
is 3.7 uA of supply current at tt and the settling after a fast ramp at ss_cold (3.2 to 4.3 us
on the schematic). A 10 us ramp, which the reset does not catch, still peaks at 138%.
Clamping both OTA inputs on enb brought the toggle peaks to 117% but let ramp_fast at ss_cold
run away, and a weak vpg clamp removed the turn-off spike but did not reset vpg in a 0.2 us
off time (212%). Both were dropped.

OTA input range read from numerical noise
-----------------------------------------

*Seen.* With OTA2's second stage at 9 uA, the ota_cm bench gave OTA2 a range of 23 mV about
its operating level at ff_hot (margin 6.1 mV), where the same OTA had read 310 mV.

*Cause.* A measurement failure. The test copy's feedback was a 1 GH inductor with the AC
signal through 1 F, which put twenty decades of admittance into one matrix. The 100 kHz gain
then jumped between 0 and 53 dB from one input level to the next, and the 3 dB rule found an
edge at the first jump.

*Fix.* 1 MH and 1 mF. The 100 kHz gain of OTA2 now falls smoothly with the input level
(11.4 to 9.2 dB from 0.54 to 0.58 V at ff_hot), and the margin reads 310 mV again.

Wake-up time moved by the time step
-----------------------------------

*Seen.* At ff_hot the wake bench read 1.06 us with its 20 ns step, 1.14 us at 5 ns and 1.19 us
at 1.25 ns.

*Cause.* The wake-up time is read where a small ringing tail crosses the 1% band, and the
default truncation error let gear integration step over most of that tail.

*Fix.* ``option trtol=0.05`` in the wake bench. With it, halving the 20 ns step moves the
figure by 0.08%, and it lies 0.13% from a 0.625 ns run.

OTA2 left out of the plain decks
--------------------------------

*Seen.* Once mikab_bgr was a listed cell, the wake bench stopped with "unknown subckt" for
OTA2 inside mikab_vi.

*Cause.* signoff supplies the netlists of the cells that a deck's own text names. mikab_ota
had been named only by the hand-written mikab_bgr, which the deck no longer includes.

*Fix.* OTA2's restored copy is written into mikab_vi's (``make netlists``), and mikab_ota is
no longer a listed cell. The schematic keys of mikab_bgr and mikab_vi list the files that
define their subcircuits, because signoff checks that a schematic is complete.

A mismatch sample stopped on the time step
------------------------------------------

*Seen.* In ``signoff run`` one of the 30 ramp_fast samples at tt (sample 30) stopped with
"Timestep too small" 0.4 us after the top of the first supply ramp, so the mismatch row had
no value. The same deck ran through in ngspice started on its own, without that mode.

*Cause.* signoff runs ngspice in its HSPICE compatibility mode (``ngbehavior=hsa``), and the
deck failed only there. The step is taken while the supply-rise reset lets enb go and the
whole block turns on at once.

*Fix.* ``option trtol=0.05`` in the ramp_fast bench, as in the wake bench. Sample 30 then runs
through in that mode, and so did all 30 samples in ``signoff sim signoff/mikab.toml ramp_fast
--corner tt``. The toggle and ramp_slow benches keep the default.

Supply-dip spike at the sf crossing
-----------------------------------

*Seen.* In the crossing record (``make crossings``) the sourcing outputs at sf (1.8 V, 27 C)
reach 282% of their settled value for about 0.1 us when the supply comes back after 50 us at
0 V (290% in an earlier record with the default ``trtol``), and 160% after 5 us at 0 V;
ss_passives_low reads 155%. The bound of the project's own row is 150%; tt and ff_hot
read 133 and 132%. All three starts still settle, within 2.5 us. In the 100-sample mismatch
record (``make mismatch``) at tt, 3 samples of ramp_fast peak above 150%, the highest at 154%.

*Cause.* Read from the ramp_fast deck of the sf crossing with the inner nets saved. The
emitter nets of the core keep their charge while the supply is at 0 V, and the supply's rise
lifts them further: at the end of the reset vbg (Q1's side) sits at 0.55 V and Q2's emitter at
0.40 V. When enb falls OTA1 sees the core already out of balance and pulls pg down at once,
and OTA2 sees vbg far above vr, so its sink, biased by the kicked nbias through a short
low-pass (a 4 um strip and a 4 by 4 um capacitor), drags vpg and vpc down before the converter loop has any current to compare. vr
then overshoots to 1.1 V and the sources follow vpg. In a wake from en, vbg starts near 0.2 V
and is within 40 mV of its level before vpg comes down, so the same sink does no harm.

*Tried.* Each on the sf crossing's ramp_fast deck of the earlier record (default ``trtol``,
289% as it stood), peak of the three starts and settling:

- vbg pulled to vssa while enb is high: 159%, but the core then starts from an imbalance the
  other way and the outputs take 3.9 to 5.2 us to settle;
- vbg and Q2's side both pulled to vssa: 166%, settling 2.2 us;
- OTA2's sink low-pass with a strip of 15, 20 and 34 um and a capacitor of 14, 20 and 20 um a
  side (the last is OTA1's, about 0.25 us): 224, 167 and 135%; the last settles in 3.0 us at
  sf and moves the wake-up at ss_cold from 2.98 to 3.59 us;
- both clamps with the 20 and the 34 um low-pass: 211 and 156%.

*Fix.* None yet. The one change that meets 150% at sf costs 0.6 us of wake-up at ss_cold, the
specification's main figure, for a spike that follows a supply collapse. The case stays open in
``signoff/pending`` (``supply_dip_peak``) with its best figure of 135% at sf.

False operating point in the model's converter block
----------------------------------------------------

*Seen.* In the first model record (``make model-records``) one of the 30 mismatch samples of
the converter block at ff_hot (seed 8) settled with the ladder's top at -0.89 V, the pass
device at 8.7 uA and the outputs at 35 uA. The block accepted it, because it checked only that
the currents lay between 1 and 100 uA, and the sigma of Rvi at ff_hot read 12.4% instead of
about 0.7%.

*Cause.* The block held vbg and nbias at their levels from t = 0. When en rose, OTA2, with
its full tail current at once, pulled vpg to ground, and vr overshot to 1.76 V. Coming down
from there, the res_xhigh_po ladder fell into the false solution described under false
operating points above. Seed 19 at ff_hot, rerun from its own deck, settled normally in plain
ngspice and on the false solution in the HSPICE compatibility mode that signoff selects,
which is how the benches run. In the whole circuit nbias and vbg rise with the core
after en, and no such overshoot is seen.

*Fix.* The block's vbg and nbias now ramp up after en, as the core's do, and every converter
run fails unless the ladder's top lies between ground and vr and vr is within 50 mV of vbg.
A first fix that ramped vbg alone still left seed 19 at ff_hot on the false solution; with
both ramps vr no longer overshoots and that sample settles with the ladder's top at 0.16 V.
The record was then made again (``make model-records``, ``doc/records/model.rst``): every
one of the 30 samples at each corner passed the check, and the sigma of Rvi reads 0.68% at
all three corners.

The noise run of the same block (``benches/model_stage_noise.sp``) still settles from
quiet sources held from t = 0, because its operating point needs their DC values. It is
guarded instead: its outputs must lie between 5 and 20 uA, and its transconductance from
vbg must agree with the settled current over vbg within 20%.

Restarts from a half-done off state
-----------------------------------

*Seen.* On the landed design an en low pulse shorter than the off-state reset (a few ns to
about 0.2 us) left the clamps half done, and the sourcing outputs reached 3.5 to 7 times their
settled value for about a microsecond. A supply sag with en high gave 4 to 10 times on its
return. With the qualifier's placeholder (plain buffers) in place of the real cell, the new
glitch bench read 291% and the brownout bench 922% at tt on the schematic of the reference.

*Cause.* Both are restarts from a state that is neither on nor off. Raw en drove some clamps
directly and others through the start-up's logic, so a short pulse reset only part of the
block, and a collapsing supply cannot drive any clamp at all.

*Fix.* Every restart now passes through the full off state. The enable qualifier filters en
low pulses under about 20 ns and turns every longer one into at least 0.33 us of off state
(a latch and a timer), and the lock-out holds the block off below 1.40 to 1.47 V and restarts it
through the same timer once the supply is back. Raw en reaches only the qualifier
(``tests/test_enable.py``). The glitch and brownout benches cover both classes at every corner.

Turn-off spikes from the qualifier's sharp edges
-------------------------------------------------

*Seen.* With the real qualifier every restart of the glitch bench still peaked at 159% (sources)
and, once the enq edge was slowed, at 138% (sinks), 1 to 2 ns after the latch set. The first
wake after a long off time peaked at 103%.

*Cause.* The spike came at the turn-off, not the restart. Raw en had reached the vpc clamp
through 1 kOhm with a 10 ns edge, while enq and enb are logic edges of 1 to 3 ns. The clamps
then moved vpc, vnc and vng by 0.7 to 1.2 V in about a nanosecond, and the cascodes' and
units' gate capacitance pushed that charge through the outputs into their 2 pF loads.

*Fix.* The cascode clamps are slow on purpose: the vpc clamp is W=1 L=0.5 (vpc up in about
5 ns, still before the vpg clamp) and the vnc clamp W=0.42 L=4, and the vpg and vng clamps are
W=0.42 L=1. The qualifier's timer keeps every off state at least 0.33 us, so the slower clamps
still finish. Turn-off peaks fell to 113 to 117% at tt (glitch bench, schematic of the
reference).

Outputs moved by fast supply edges while ready is high
------------------------------------------------------

*Seen.* In the brownout bench the outputs leave their 1% band for 0.2 to 0.8 us at every supply
edge, while ready is still high: 1.4 to 2.1% at tt and up to 2.8% at ff_hot for sags that do
not trip the lock-out (edges of 0.25 to 0.55 V/us), and before the lock-out trips on the deeper
ones. The outputs are back within 0.05% on the sag's plateau. The ready rows of the wake,
toggle and glitch benches are met.

*Cause.* A `.ac` run of the whole circuit with the supply as the input shows the converter loop
passing supply ripple to the outputs at 1%/V at 100 kHz, rising 20 dB a decade to about 1.1/V
near 3 MHz, above the loop's crossover. On a 1 us edge OTA2 cannot keep vpg one VSG below vdda:
at 0.25 V/us MPV's VSG drops 0.9 mV within 0.1 us of the edge's start, vr falls 9.5 mV behind
vbg and the outputs 1.3%.

*Tried.* Each on one sag from 1.8 to 1.55 V with 1 us edges at tt (schematic of the reference),
worst output deviation against 1.27% before:

- vpg's 100 fF wire estimate referred to vdda, as for a line shielded by the supply: 1.19%;
- 1.8 pF of MIM, and then 2 pF of PMOS gate, from vpg to vdda: 1.46 and 1.44%, because the
  converter loop slows more than the divider improves;
- 0.25 pF of PMOS gate from OTA2's inner node to vdda: 1.66%;
- OTA2's Miller capacitor at half its area: 1.11%;
- a supply-slope detector that would hold ready low: at the sub-microamp bias it could
  have, a capacitively coupled detector needs 40 to 50 mV of supply change to decide, and the
  outputs leave their band after about 20 mV.
- a supply-edge detector inside the ready flag, not merged. A falling edge is coupled by 1 pF onto
  a node held one VGS below nbias, a rising one by 1.5 pF onto a diode fed from a copy of I0, and
  either holds ready low until the node has tracked back, about 0.3 to 0.4 us after the edge. On
  the schematic of the reference it meets the row at tt, ss_cold and ff_hot (brownout 0, 0 and 0,
  ramp_fast 0 at tt), costs 0.9 uA at tt and 1.7 uA at ff_hot, and delays ready by 0.6 us at tt.
  Its two coupling capacitors are pfets in accumulation, each in a well of its own on its
  detector node. Drawn instead as inversion capacitors in vdda's well, the brownout bench read
  2 faults at ss_cold, and as nfets 5, 2 and 1 at tt, ss_cold and ff_hot. The restart layout
  draws every pfet in rows under one vdda well.

*Fix.* Not merged in this cut. The detector needs its two capacitors drawn in wells of their
own, or as MIM capacitors, and then a run on the extraction and the 20 mismatch samples of the
brownout sweep, because its thresholds leave little margin at ss_cold. The row
``ready_brownout`` stays in ``signoff/pending`` with its figures.

A mismatch sample that never started
------------------------------------

*Seen.* In 30 fixed-seed mismatch samples of the wake bench at tt (schematic of the reference),
sample 20 drew 36 uA with every output at zero for 20 us, and then stopped on "Timestep too
small" with vbg at -290 V. It ran through when ngspice was started by hand, and failed again
under signoff's HSPICE compatibility mode.

*Cause.* The transient's first operating point is taken with the supply at 0 V, where every
net of the block floats on the simulator's gmin. In that sample the solver landed on a
res_xhigh_po false solution with OTA1's tail node at 1.2 MV, and during the supply ramp vbg
and Q1's emitter fell to -0.28 V, from where the core never started. The state is the
simulator's, not the circuit's.

*Fix.* Every transient that starts from an unpowered block starts from its zero state
(``tran ... uic``): the decks, the settling runs of the AC and noise benches, and the model's
block runs. Sample 20 then started and settled like the others. The zero state alone was not
enough: in the next clean-clone run one trim point (tt, -20 C, 1.62 V) left nbias at -0.98 V and
vpg at 2.7 V from the first steps of the supply ramp, and every output stayed at zero, so the
trimmed error read 100%. Every simulation now also runs with gmin at 1e-11 S instead of ngspice's
1e-12 S (``[spice]`` in both configurations). That trim point and sample 20 then run normally;
the extra conductance adds about 1 nA to the off-state current.

A third case came with a qualifier change that was later taken out (the timer running through
the lock-out). The model's block
run of the reference alone at ss_cold, at a 50 ns step ceiling, left vbg at -6 V and pg above
vdda during the supply ramp, with en still low, and stopped on "Timestep too small" at 1.96 us.
At 20 ns, the ceiling of every whole-circuit bench, the same deck stays in its off state, so the
block runs of the model and trim benches now use 20 ns. The ceiling cannot go up to save CI time
either: with 50 ns one toggle run at tt read a peak of 2e7 % and a failed start, and with 100 ns
the turn-off peaks rose from 107 to 116% (toggle) and from 110 to 120% (glitch).

Schematic and drawing of the core's current sources
---------------------------------------------------

*Seen.* On the extraction, ready rose 0.73 us later at ss_cold than on the schematic (4.96
against 4.23 us), 40 ns short of its 5 us bound, while the wake-up hardly moved.

*Cause.* MP1 to MP3 were one W=6 device each in the schematic and two W=3 units each in the
drawn ABCCBA row. The units fall in another model bin, so pg sat 19 mV higher on the
extraction, and the ready flag's small copy of I0, which does not share that bin, ran weak.

*Fix.* The schematic now holds MP1 to MP3 as the drawn units, and the ready capacitor is
sized against the extraction. It went from W=8 to 5.4 um in two steps: the second because a
restart after a glitch adds the qualifier's timer (0.5 us at ss_cold) ahead of the ready delay,
and ready came 4.97 to 5.0 us after en there. The figures are in the README.

Ready late after the supply came back at ss_cold
------------------------------------------------

*Seen.* In the brownout bench at ss_cold on the extraction, ready rose 5.27 us after the supply
came back above 99% of vdd at power-up and 5.31 us after the sag to 0 V, over its 5 us bound.

*Cause.* The qualifier's restart timer was held reset while the lock-out held the block off, so
every return of the supply put the timer's 0.5 us at ss_cold ahead of the start and of the
ready delay.

*Tried.* The timer running while the lock-out holds the block off, as it does while en is
low, since the clamps work there too. A short trip still gives the full timer, because the timer
only counts from the trip. On the schematic of the reference the outputs then settled 3.44 us
after the supply's return at power-up and 2.97 us after the sag to 0 V at ss_cold (4.12 and
3.49 us before), and ready was up within 5 us of both.

*Fix.* Not in the landed design: it was taken out with the other qualifier and mirror changes
after the slow start below.

Qualifier latch held half set at fs
-----------------------------------

*Seen.* In the crossing record the input-range bench at fs never brought the drawn reference up.
With en tied to the supply, enq stayed at 4 mV for the whole 40 us settling run, while the
latch node enl and keep both sat at 0.80 V and the timer at 0 V.

*Cause.* The timer was charged and reset by enl itself. As the timer ran out, keep fell and enl
began to rise, and the half-risen enl already cut the timer's charge and started its reset. The
set input was withdrawn before the latch had switched and left it at its balance point. A
physical latch would leave that point on noise within nanoseconds, but gear integration at a
20 ns step holds it there, and the start depended on it.

*Tried.* The timer's three switches on enq, after the buffer's two stages, so the timer keeps
pushing until the latch has switched. The same deck with only those three gates changed in the
drawn netlist brought the circuit up (vbg 0.706 V).

*Fix.* Not in the landed design, for the reason below. The fault is the design's, and the
simulator settings are left alone.

A slow start in one mismatch sample
----------------------------------

*Seen.* Three changes were made together: the restart timer running through the lock-out and
switched by enq (both above), and a smaller vpc triode device in the mirror with a narrower
vpc clamp, which brought the sf crossing's toggle peak from 169 to 125% on the extraction. The
single runs at the locked corners and the crossing record showed no failed start and no peak
over 150% on that design, but its clean-clone CI run (commit 614c979) failed. In toggle mismatch sample 28 at tt, the start after a 0.2 us off time
settled in 5.8 us and the next one never settled: pg stayed near 0.8 V instead of 0.63 V and
nbias crept from 0.29 to 0.66 V over 5 us. The same run stopped ramp_slow at ss_cold on
"Timestep too small" near the lock-out's trip, and the vi_loop bench's settling run at ss_cold
left the outputs off.

*Cause.* Not found yet. The start-up released the core at a low-current state from which the
loop creeps up. Sample 28 on three builds with one change left out each (the old qualifier,
the qualifier without the enq switch, the old mirror) started normally, so the changes moved
the trajectory rather than adding a fault of their own.

*Fix.* None yet. The three changes were taken back out, so the landed design is the one whose
CI run passed every mismatch sample, and the slow state is an open item.

A glitch at the filter's edge that moved the outputs
----------------------------------------------------

*Seen.* On the extraction at ss_cold, en low pulses of 26 and 30 ns neither restarted the block
nor left it alone: the outputs moved by 1.3% for 0.3 us while ready stayed high. The block
testbench of the qualifier, on its own with 60 fF loads, showed no such window in 2 ns steps.

*Cause.* The filter node stopped just short of its inverter's threshold when en came back, and
the inverter gave a runt on filtb. enq was itself the latch node, and with its wire and clamp
gates the NOR pulled it half down and let it go before keep could latch. The half-low enq
moved the cascode and OTA clamps.

*Fix.* A Schmitt trigger on the filter node, so filtb either stays low or switches fully, and
the latch on a light node (enl) with a two-stage buffer onto enq. The filter's pull-down went
from L=10 to 7 to keep the width near 20 ns against the Schmitt's lower threshold. The block
testbench now reads no dip of enq in any filtered pulse, and the glitch bench on the extraction
no ready fault at any corner.
