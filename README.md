# Mikab

Mikab is a microamp bias and reference block for SKY130. It delivers two sourcing and two
sinking 10 uA currents, trimmed at 27 C by five static pins, and is meant for a wearable
biopotential sensor that powers its front end in short bursts. The block is switched off
between bursts, so its main figure is the wake-up time: all four outputs must be within 1%
of their settled value 5 us after `en` rises. A `ready` output tells the host when the
outputs have arrived.

Every restart passes through the full off state. An enable qualifier ignores `en` low pulses
shorter than its filter's width and turns every longer one into an off state timed by its
restart timer. In its block testbench at tt, ss_cold and ff_hot the width is 16 to 20 ns and
the off state lasts at least 0.33 us; at -20 C and high supply the filter is narrower and the
off state shorter. An under-voltage lock-out holds the block off while the supply is
too low for the reference and restarts it through the same timer when the supply comes back.
The enable-gated start-up then brings the core up from that state.

Every block is hand-written SPICE at the transistor level, simulated in ngspice with the
kit's models. The reference (`mikab_bgr`: qualifier, lock-out, start-up, core, OTA1 and the
ready flag) is drawn by klayout.db scripts in `layout/`, checked for DRC and LVS, and every
bench simulates its extraction. The converter and the mirror bank are simulated as schematics.

## Block diagram

```
 en ──► mikab_qualifier  filter, Schmitt trigger, off-state latch, restart timer ──► enq, enb
             ▲ uvb        │ enf                                   (every clamp and switch)
             │            ▼
        mikab_uvlo   headroom replica of MP against a floor, trips at 1.40 to 1.47 V

 enb ─► mikab_startup ── kick on pg and nbias (fades out as I0 comes up), off-state clamps ──┐
                                                                                             │
 mikab_core  MP1 MP2 MP3 (gate pg) ◄─────────────────────────────────────────────────────────┘
              │    │    └─► nbias (OTA tails)          OTA1 (mikab_ota): tb, ta ─► pg
             ta   tb
             R2a  R2b            ta = vbg, about 0.71 V at 27 C
             Q1   R1 ─ Q2 (8 units)
                  │ vbg
 mikab_ready  copy of I0 from pg into a 5.4 by 10 um gate, threshold, latch ─► ready
 mikab_vi     OTA2 (mikab_ota, own compensation) forces vbg on vr ─► vpg ─► MPV + cascode ─► vr
              ─► Rvi + five-segment trim ladder ─► vssa   (2.5 uA)
 mikab_mirror vpg ─► cascoded PMOS x4 ─► isrc0, isrc1
              vpg ─► PMOS x1 ─► NMOS diode (vng) ─► cascoded NMOS x4 ─► isnk0, isnk1
```

The core runs I0 = dVEB / R1, about 1.5 uA at 27 C, and holds `ta` equal to `tb` through
OTA1. Its output `vbg` is VEB1 plus a small PTAT share (R2/R1 = 1/4, set by counts of one unit
strip), chosen so that vbg over a res_xhigh_po resistor, not vbg itself, is flat over
temperature. OTA2 forces vbg across Rvi (about 279 kOhm at the nominal code 18) through MPV,
and the mirror bank scales the 2.5 uA by four. The trim ladder spans 0.75 to 1.36 of the
nominal resistance in 31 steps of about 1.97%. The cascode biases (vpc, vnc) run at half
current. When `en` is low every gate is parked at its rail and the block draws only leakage.

Raw `en` reaches only the qualifier (`tests/test_enable.py`), and every other block sees the
qualified `enq` and `enb`. The lock-out's trip follows a replica of the reference's headroom
rather than a fixed voltage. Its falling trip lies at 1.40 to 1.47 V, its rising trip at most
1.51 V, with 37 to 50 mV of hysteresis, and it draws 0.29 to 0.86 uA when on and nothing with
`en` low (block testbench `benches/uvlo.sp` at tt, ss_cold, ff_hot and four crossings). In its
block testbench (`benches/qualifier.sp`) the qualifier's timer holds the off state for 0.39,
0.50 and 0.33 us at tt, ss_cold and ff_hot; no other corner of it is recorded. The timer's
L=18 pfet and the filter's starved pull-down run faster at -20 C and high supply, so there the
off state is shorter and the filter narrower than at ff_hot. `ready` is timed by a copy of I0
of about I0/14, so its delay follows the core over the corners, and it falls a few ns after
`enq`.

## Ports

SPICE order of `mikab_bias`: `vdda vssa en trim4 trim3 trim2 trim1 trim0 isrc0 isrc1 isnk0 isnk1 ready`.

| port | direction | description |
|---|---|---|
| vdda, vssa | supply | 1.62 to 1.98 V |
| en | input | high turns the block on, CMOS levels of vdda |
| trim4 .. trim0 | input | static binary code, nominal 18, a higher code gives more current |
| isrc0, isrc1 | output | 10 uA sourced into a pin from 0.45 V to vdda - 0.45 V |
| isnk0, isnk1 | output | 10 uA sunk, same range |
| ready | output | CMOS on vdda, high once the outputs have settled, low while the block is off (50 fF in every testbench) |

## Results

The datasheet (`doc/datasheet.rst`) gathers these figures with the pins, conditions,
timing, restarts, trim and layout.

The figures below come from one `signoff run signoff/mikab.toml`, the one that `.ci/run` made
in a clean clone of commit 855c646 with an empty HOME (`build/signoff/mikab/spec/values.csv`,
45 minutes for the whole of `.ci/run`, while a mismatch record ran beside it at the lowest
priority). Its circuit is the one of commit 782e8ea, whose clean-clone run gave the same figure
in every row to the printed digit; only the model and trim benches' block runs changed since.
That run also made the model's row, from the model bench. Every bench there simulates **the extracted layout** of the reference (Magic's
extraction of `mikab_bgr`, with the res_xhigh_po coefficient restored, one copy a corner),
with the converter and the mirror bank as schematics. Mismatch figures are from 30 fixed-seed
samples at tt, on the extraction. The schematic record (`doc/records/schematic.rst`, `make
schematic`) belongs to the design before the restart blocks and was not run again for this
design, so no schematic figures are given here.

The run ended in `SIGNOFF OPEN`: every row of the specification is met, every planted fault
is caught, and the one row that fails is the project's own ready_brownout, which stands in
`signoff/pending` (see below). `signoff run signoff/mikab_bgr.toml` in the same run is
`SIGNOFF PASS`.

| row (specification) | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| output deviation from 10 uA at code 18, untrimmed | 3% at tt, 20% | 1.14% | 13.4% | 16.7% | wake |
| wake-up time, all four outputs within 1% | at most 5 us (2 us stretch) | 2.11 us | 2.97 us | 1.22 us | wake |
| failed starts, 1 us supply ramps (3 starts) | 0 | 0 | 0 | 0 | ramp_fast |
| failed starts, 1 ms supply ramps (2 starts) | 0 | 0 | 0 | 0 | ramp_slow |
| failed starts, enable toggling (10 judged starts) | 0 | 0 | 0 | 0 | toggle |
| failed starts in 30 mismatch samples, ramps and toggling | 0 | 0 and 0 | | | ramp_fast, toggle |
| trimmed error, -20 to 85 C and 1.62 to 1.98 V | at most 5% (3% stretch) | 1.77% | 1.88% | 2.50% | trim |
| trim range beyond the untrimmed error at 27 C | at least 10% | 25.2% | 18.0% | 12.2% | trim |
| untrimmed spread, sigma over mean (30 samples) | at most 0.05 | 0.027 to 0.030 | | | wake |
| change over supply and output voltage | at most 1% | 0.074% | 0.278% | 0.107% | compliance |
| OTA input-range margin, smaller of the two OTAs | at least 0 mV | 259 mV | 303 mV | 189 mV | ota_cm |
| core loop phase margin | at least 50 deg | 74.5 deg | 76.6 deg | 73.8 deg | core_loop |
| converter loop phase margin | at least 50 deg | 93.1 deg | 93.1 deg | 94.6 deg | vi_loop |
| supply current, outputs excluded | at most 40 uA at tt | 33.1 uA | | | wake |
| off-state current | at most 100 nA | 1.52 nA | 1.23 nA | 3.33 nA | wake |
| output current noise, 1 Hz to 100 kHz | 10 nA stretch | 2.87 nA | | | noise |
| model against transistors, trimmed current over -20 to 85 C | at most 1% | 0.029% | | | model |

The project holds rows of its own beside the specification's, in `signoff/mikab.toml`. They
are not locked. A peak is the largest output current over its settled value. A ready fault is
a span of over 50 ns with `ready` high and an output outside 1% of its settled value, or a
judged start at which `ready` is not up within 5 us of `en`.

| row (project) | bound | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| peak after en rises | 150% | 100.2% | 100.1% | 116.6% | wake |
| peak of any start of the toggle bench | 150% | 107.3% | 103.6% | 116.1% | toggle |
| peak after a 1 us supply ramp | 150% | 100.2% | 100.1% | 120.6% | ramp_fast |
| peak over the en glitches | 150% | 110.2% | 103.6% | 110.1% | glitch |
| peak over the en glitches, 30 samples | 150% | 107.3 to 125.0% | | | glitch |
| segments not back within 1% after a glitch | 0 | 0 | 0 | 0 | glitch |
| peak over the supply sags | 150% | 103.2% | 101.6% | 113.5% | brownout |
| failed starts after a supply sag | 0 | 0 | 0 | 0 | brownout |
| en rising to ready rising | at most 5 us | 2.82 us | 4.13 us | 1.99 us | wake |
| ready faults in the wake-up | 0 | 0 | 0 | 0 | wake |
| ready faults over enable toggling | 0 | 0 | 0 | 0 | toggle |
| ready faults over the en glitches | 0 | 0 | 0 | 0 | glitch |
| ready faults over the supply sags | 0 | **13 (open)** | **12 (open)** | **17 (open)** | brownout |
| ready faults in 30 samples: wake, toggle, glitch | 0 | 0, 0, 0 | | | wake, toggle, glitch |
| supply current in 30 samples, outputs excluded | at most 40 uA | 29.3 to 36.9 uA | | | wake |
| trim range beyond the untrimmed error, kept for the 3-sigma spread | at least 11% | 25.2% | 18.0% | 12.2% | trim |
| production trim against the search, codes apart | 1 | 0 | 0 | 0 | trim |

The glitch bench drives `en` low for 10, 14, 18, 20, 22, 24, 26, 30 and 60 ns and 1 us, and
then two pulses of 30 and 14 ns into a start. The brownout bench sags the supply, with `en`
tied high, to 1.5, 1.45, 1.4, 1.35, 1.0 and 0 V, each for 10 us with 1 us edges. Both decks are
written by `benches/restarts.py`, which also writes the finer sweeps of the records
(`glitch_sweep`, `brownout_sweep`). The wake-up misses the 2 us stretch goal at tt and
ss_cold, and the noise meets its stretch goal. The noise figure includes the thermal noise of
the res_xhigh_po bodies, which ngspice leaves out, added by a noise twin across each body.

### Open items

`signoff/pending` lists what is not met or not built:

- `ready_brownout`. A supply edge of 1 us moves the outputs by 1.4 to 2.8% within 0.1 us,
  before the lock-out trips, so `ready` is high while they are out of band. The run counts 13,
  12 and 17 such faults. At ss_cold two of the 12 are late rises: after a 1 us supply ramp with
  `en` tied high, `ready` rises 5.2 to 5.3 us after the top of the ramp, because the restart
  timer only starts at the lock-out's release. The design failures (`doc/failures.rst`) give
  six attempts. The last, a supply-edge detector inside the ready flag, meets the row on the
  schematic at all three corners for 0.9 uA at tt, but its two coupling capacitors are pfets in
  wells of their own, which the restart layout cannot draw yet, so it is not in this design.
- `sf_restart_peak` and `ota_cm_fs`. The crossing record reads toggle and glitch peaks of 169.3%
  and 177.9% at sf, and the input-range bench at fs never brings the circuit up. Both causes
  were found (OTA2 slewing vpg before vpc comes down, and the qualifier's latch left half set
  by its own timer) and fixed, but the fixes were taken back out, see the next item.
- `startup_slow_state`. With those fixes and the timer running through the lock-out, the
  clean-clone CI run failed one toggle mismatch sample: the start-up released the core at a
  low-current state, from which it crept up for 5 us. The sample passes with the old qualifier,
  with the timer not switched by enq, or with the old mirror. The slow state is not analysed yet.
- `mismatch_record`. The mismatch record's glitch sweep printed no figures: 8 of its 20
  samples timed out beside CI. Its other parts were made on this design (see below).
- `ci_time`. `.ci/run` takes about 42 to 48 minutes on 8 cores, against an aim of 30. The
  30-sample sets need the 20 ns step ceiling: at 50 ns one toggle run blew up numerically.
- `mikab_nano`. The nanoamp range for the sleep timer is not built.

Beyond the three locked corners, `doc/crossings.rst` holds the crossings of process, supply
and temperature, made again on commit 782e8ea with the finer restart sweeps. The mismatch
record (`doc/records/mismatch.rst`) was made on this design: 50 samples of the wake-up at
ss_cold and at ff_hot (wake-up 2.83 to 3.80 us and 1.08 to 1.52 us, ready 3.63 to 4.62 us and
1.81 to 2.18 us, no ready fault) and 20 samples of the brownout sweep at tt (no failed start,
peaks 103.2 to 107.4%, 30 to 36 ready faults of the open class). Its glitch sweep printed no
figures, because 8 of its 20 samples ran at the lowest priority beside CI and timed out after
30 minutes. The model record below is from the design before the restart blocks.

### Layout

The drawn reference, `signoff run signoff/mikab_bgr.toml` in the same clean clone: no DRC error
in either deck (KLayout and Magic), LVS matched (156 devices and 10 ports), area 15274 um²
(138.15 by 110.56 um), and a core loop margin on Magic's plain extraction, without the
resistor coefficient, of 74.4, 78.8 and 70.9 degrees at tt, ss_cold and ff_hot. Of the planted
faults, a narrower start-up reference mirror (`kick_reference_width`) fails the wake-up row
(6.55 us at ss_cold), a pnp array with its middle vias left out (`pnp_middle_vias`) fails LVS,
and a unit strip missing from the MSB segment of the trim ladder (`ladder_segment_count`)
bends the trim step that the model takes from codes 0 and 31, so the model row fails (1.83% at
tt). The restart timer's capacitor at a tenth of its area (`qualifier_timer_capacitor`) lets
the glitch bench's restarts peak at 212 to 466% over the three corners, so peak_glitch fails.

![Layout of mikab_bgr](doc/mikab_bgr.png)

The core is at the lower left: the pnp array (Q1 in the centre, the eight Q2 around it, a ring
of dummies), MP1 to MP3 above it as two W=3 units each, interleaved with a dummy at each end,
and the unit-strip resistors with a dummy strip at each end and the nbias diode to its right. The
start-up is above the core and OTA1 at the lower right. The qualifier, the lock-out and the
ready flag (`layout/mikab_restart.py`) are turned by 180 degrees and placed above OTA1, right
of the routing channel, in stacked pairs of NMOS and PMOS rows. The channel with the pins runs
up between the two halves.

![Wake-up at three corners](doc/wake.png)

![Trimmed output against temperature](doc/trim.png)

The two plots above are drawn by `doc/plots.py` from the clean-clone run of commit 9a861db, on
the extracted reference of the same circuit, and were not drawn again. The outputs stay off
until vpg comes down, the sourcing outputs passing 1 uA 0.48, 0.74 and 1.55 us after `en` at ff_hot, tt and ss_cold, and settle within 1% well before 5 us.
At ff_hot the sourcing outputs spike to 117% of their settled value for about 12 ns on the way
up. The trim codes found at 27 C are 17, 24 and 8 at tt, ss_cold and ff_hot. The failed point
at tt (-20 C, 1.62 V) lies far below the trim plot's axis and is not shown.

## Model

`model/` is a Python model of the output current, its trim, spread, wake-up and noise. Each
output is four times the converter current, and that is the core's output over Rvi:

    I(T, code) = 4 (VEB1(T) + (R2/R1) dVEB(T) + Vos(T)) / Rvi(T, code) (1 + e_mirror(T))

Every parameter comes from block simulations that the `model` bench (`benches/model.py`) runs
at the corner it is given, on the same restored netlists as every other bench. The reference
alone (`mikab_bgr`, extracted) is run at six temperatures from -20 to 85 C, and gives VEB1,
dVEB, R2/R1 from the drops across R2b and R1 (which carry one current), and the core's offset.
The converter with the mirror bank as its load runs on that vbg and nbias, and gives OTA2's
offset, Rvi from vr over the pass device's current, the mirror errors, and Rvi at codes 0 and
31, whose difference over 31 is the trim step. `.noise` of the two blocks, with the
resistor-body twins, gives the noise. The fits are physical: VEB follows
VG0 - (VG0 - VEB(T0)) T/T0 - eta Ut ln(T/T0), dVEB is Ut ln N, and Rvi carries a tc1 and tc2.

The bench then trims the model at 27 C, predicts every output at the trimmed code at eight
temperatures from -20 to 85 C at 1.8 V (five of them between the fitted points), and runs the
whole circuit at the same code and temperatures. In the clean-clone run at tt the model trims
to code 17, as the trim bench's search does, and the largest difference is 0.029% (row
model_agreement, at most 1%). The fit gives R2/R1 = 0.2500, VG0 = 1.135 V, eta = 2.90,
ln N = 2.137 (N = 8.5 against the drawn 8, which the base currents and the emitter resistance
explain), a total offset of -0.05 mV, and Rvi of 377.3 kOhm at code 0 with a step of
5.46 kOhm, tc1 = -2.457e-3 /K and tc2 = 2.62e-6 /K².

The model's wake-up adds the converter loop's settling to the core's. The reference's wake
transient gives the core's delay and time constant. The converter block runs with vbg and
nbias arriving in 0.2 us, so its run holds the converter loop's own settling, and that is
counted from the core's delay. The bench prints the model's figure (wake_us), the whole
circuit's at the same corner (wake_circuit_us) and the gap. The goal was agreement within 15%,
and it is reported only. The model bench's block runs now use the 20 ns step ceiling of the
whole-circuit benches, because at 50 ns the reference alone once left its off state for a false
one at ss_cold (see the design failures). With that, `signoff sim signoff/mikab.toml model
--corner ss_cold` and `--corner ff_hot` on this design give 3.04 us against 2.97 us (+2.4%) and
1.40 us against 1.22 us (+14.5%), and the clean-clone run gives 1.98 us against 2.11 us at tt (-5.9%), from 1.45 us for the core
alone and 1.25 us for the converter alone.

The model's noise is 2.79 nA against the noise bench's 2.87 nA, because the converter block
runs on a quiet nbias. Both are model figures and gate nothing.

`make model-records` runs the model bench at the three corners with 30 seeded mismatch samples
of each block, and writes `doc/records/model.rst`: the trimmed current on a 1 C grid at every
corner, the yield over 10,000 model samples of mismatch and process spread against the
specification's 5%, and the noise spectrum. The record there was made on the design before the
restart blocks and the wider ladder, and was not run again for this design.

The production trim (`model/trim.py`, `doc/trim.rst`) measures once at code 18, computes the
code from the model's step and measures again. The trim bench runs it beside its own search at
every corner, and a row of the project's own requires the two to land within one code. In the
clean-clone run they give the same code at all three corners (17, 24 and 8), with a model step
of 1.957, 1.956 and 1.957% of Rvi per code.

## Running it

Two commands, from the project's root on a machine with the tools below:

| command | what it does |
|---|---|
| `make sim` | the main job: the whole circuit at the typical corner (the wake bench), with the reference drawn, extracted and restored first |
| `make test` | what CI runs: the Python tests, then `signoff run` whole on `signoff/mikab_bgr.toml` and `signoff/mikab.toml` |

`bash .ci/run` does the same on a fresh machine and prints the open items first. Records too
long for CI are make targets whose results are committed:

| command | what it writes |
|---|---|
| `make crossings` | each block's shortest bench at the crossings of process, supply and temperature, with the glitch and brownout sweeps (`doc/records/crossings.rst`, summed up in `doc/crossings.rst`) |
| `make mismatch` | the restart sweeps at tt and the wake-up at ss_cold and ff_hot over fixed-seed mismatch samples (`doc/records/mismatch.rst`) |
| `make model-records` | the model at the three corners (`doc/records/model.rst`) |
| `make schematic` | the whole circuit with the reference's schematic in place of its extraction (`doc/records/schematic.rst`) |
| `make branches` | the supply current of each block at tt on the restored schematics, printed as a table for the datasheet (`doc/branches.py`) |

The block testbenches of the qualifier and the lock-out (`benches/qualifier.sp`,
`benches/uvlo.sp`) are benches of `crossings/mikab_crossings.toml` and run by hand, for
example `signoff sim crossings/mikab_crossings.toml uvlo --corner tt --samples 0`.

The project needs:

- ngspice 45, Magic, Netgen and KLayout, and the SKY130 kit under `$PDK_ROOT/sky130A`;
- a Python with `klayout.db` for the layout scripts, named by `$PYTHON_EXE` (`.ci/run` takes the
  tools' own, or installs klayout from PyPI);
- Python 3.11 with NumPy and pytest (`make` installs the two packages); `doc/plots.py` also
  needs matplotlib;
- `signoff`, the project's sign-off command. It runs DRC, LVS and extraction of the drawn
  block, every bench at every corner and the mismatch sets, and holds each figure to the
  specification's limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed
  off. `SIGNOFF OPEN` means that everything that failed is on the list of open items in
  `signoff/pending`.

## Layout of the project

| path | contents |
|---|---|
| `cells/` | one hand-written subcircuit a block: mikab_qualifier, mikab_uvlo, mikab_startup, mikab_core, mikab_ota, mikab_ready, mikab_bgr, mikab_vi, mikab_mirror, mikab_bias |
| `layout/` | the klayout.db scripts of the drawn reference: one a block (`mikab_restart.py` draws the qualifier, the lock-out and the ready flag together), `mikab_bgr.py` placing and wiring the four, `devices.py` with the device primitives and `reader.py`, which reads every device size from the cell files |
| `benches/` | ngspice decks, one a bench, and the command benches (trim, model, loop gain, input range, noise) that assemble their own decks; `restarts.py` writes the glitch and brownout decks and their sweeps; `qualifier.sp` and `uvlo.sp` are the block testbenches of the qualifier and the lock-out; `blocks.py` and `model_noise.py` hold the block runs that the model and trim benches share |
| `mikab/` | coefficient-restored netlists, the temperature check, deck assembly, the waveform measurements and the records outside CI |
| `model/` | the error model (`equations.py`), its fit to the block runs (`fit.py`), the trim search and the production trim (`trim.py`), and the model records (`records.py`) |
| `signoff/` | the specification's limits (a copy of the locked file), the two configurations and the open items |
| `crossings/` | the corners of the crossing record, the restart sweeps and the two block testbenches, in a configuration that CI does not run |
| `tests/` | pytest tests of every measurement and netlist step, and of the reach of raw `en` (`test_enable.py`); `tests/cases/` holds their inputs and `tests/faults/` the planted faults |
| `doc/` | the datasheet (`datasheet.rst`), the trim procedure (`trim.rst`), the design review table, the design failures, the crossing, mismatch, schematic and model records (`doc/records/`, written by `mikab/records.py` and `model/records.py`), the supply current by block (`branches.py`), and the plots, which `doc/plots.py` (from a finished run) and `doc/layout_plot.py` (from the GDS) generate |

## Simulation notes

ngspice drops the temperature coefficient of res_xhigh_po, so `make netlists` writes a copy of
every leaf cell and of the extraction, one a corner, in which each resistor body carries the
card's tc1 and tc2 at that corner's temperature and sheet resistance. Every bench simulates
these copies, and every figure in this file comes from them. The trim bench writes its own
copy for each temperature of its sweep. Each copy marks the temperature it was restored for,
every deck prints the temperature it simulates and the corner's `corner_temp`, and every bench
fails unless the three agree, so a temperature moved with `--at` cannot reuse resistors
restored for another. Every simulation uses gear integration, because trapezoidal
integration rings on the current into the 2 pF loads.

Every transient starts from the zero state of the unpowered block (`tran ... uic`). The
operating point with the supply at 0 V is degenerate, and in one mismatch sample the solver
found a false state from which the core never started (see the design failures).

The drawn reference carries the wire capacitance that Magic extracts. The schematics of the
converter and the mirror bank carry estimated wire capacitance on their long nets (vpg and vng
100 fF, vbg, nbias, enq and enb 30 fF), and every MOS carries its junction areas and
perimeters. `ready` drives 50 fF in every bench.

The extraction is flat, so the core loop is opened by connectivity: the pg terminal of every
element that also touches one of OTA1's inner nets (`xota1_*`) moves to the driver side. On a
flattened schematic that rule moves exactly OTA1's driver, sink and Miller capacitor, and its
margin agrees with the instance break within one degree (`tests/test_loop_break.py`).

The AC, noise and input-range benches do not trust ngspice's operating point of this circuit,
which can land on a false solution. They bring the circuit up in a transient first, seed every
node with the state it reached, and check that the outputs are on before they report.

Mikab has no clocked logic, so it has no RTL, logic bench or OpenROAD flow.
