# Mikab

Mikab is a microamp bias and reference block for SKY130. It delivers two sourcing and two
sinking 10 uA currents, trimmed at 27 C by five static pins, and is meant for a wearable
biopotential sensor that powers its front end in short bursts. The block is switched off
between bursts, so its main figure is the wake-up time: all four outputs must be within 1%
of their settled value 5 us after `en` rises. The enable-gated start-up that makes this
safe is the heart of the design.

Every block is hand-written SPICE at the transistor level, simulated in ngspice with the
kit's models. The reference (start-up, core and OTA1, `mikab_bgr`) is drawn by klayout.db
scripts in `layout/`, checked for DRC and LVS, and every bench simulates its extraction. The
converter and the mirror bank are simulated as schematics.

## Block diagram

```
 en ──► mikab_startup ── kick on pg and nbias (fades out as I0 comes up), supply-rise reset,
                         off-state clamps ──────────────────────────────────────────────────┐
                                                                                             │
 mikab_bgr   MP1 MP2 MP3 (gate pg) ◄──────────────────────────────────────────────────────────┘
              │    │    └─► nbias (OTA tails)          OTA1 (mikab_ota): tb, ta ─► pg
             ta   tb
             R2a  R2b            ta = vbg, about 0.70 V at 27 C
             Q1   R1 ─ Q2 (8 units)
                  │ vbg
 mikab_vi     OTA2 (mikab_ota, own compensation) forces vbg on vr ─► vpg ─► MPV + cascode ─► vr
              ─► Rvi + five-segment trim ladder ─► vssa   (2.5 uA)
 mikab_mirror vpg ─► cascoded PMOS x4 ─► isrc0, isrc1
              vpg ─► PMOS x1 ─► NMOS diode (vng) ─► cascoded NMOS x4 ─► isnk0, isnk1
```

The core runs I0 = dVEB / R1, about 1.5 uA at 27 C, and holds `ta` equal to `tb` through
OTA1. Its output `vbg` is VEB1 plus a small PTAT share (R2/R1 = 1/4, set by counts of one unit strip), chosen so that
vbg over a res_xhigh_po resistor, not vbg itself, is flat over temperature. OTA2 forces vbg
across Rvi (about 281 kOhm at the nominal code 18) through MPV, and the mirror bank scales the
2.5 uA by four. When `en` is low every gate is parked at its rail and the block draws only
leakage.

## Ports

SPICE order of `mikab_bias`: `vdda vssa en trim4 trim3 trim2 trim1 trim0 isrc0 isrc1 isnk0 isnk1`.

| port | direction | description |
|---|---|---|
| vdda, vssa | supply | 1.62 to 1.98 V |
| en | input | high turns the block on, CMOS levels of vdda |
| trim4 .. trim0 | input | static binary code, nominal 18, a higher code gives more current |
| isrc0, isrc1 | output | 10 uA sourced into a pin from 0.45 V to vdda - 0.45 V |
| isnk0, isnk1 | output | 10 uA sunk, same range |

## Results

The datasheet (`doc/datasheet.rst`) gathers these figures with the pins, conditions,
timing, trim and layout.

The figures below come from one `signoff run signoff/mikab.toml`, the one that `.ci/run` made
in a clean clone of commit 527dc8e with an empty HOME (`build/signoff/mikab/spec/values.csv`).
That run also made the model's row, from the model bench.
Every bench there simulates **the extracted layout** of the reference (Magic's extraction of
`mikab_bgr`, with the res_xhigh_po coefficient restored, one copy a corner), with the
converter and the mirror bank as schematics. Beside each figure, in brackets, is the same row
on **the schematic** of the same cells, restored the same way, from `make schematic`
(`doc/records/schematic.rst`): `signoff sim` of a copy of the configuration that names the
restored schematic of mikab_bgr in place of its extraction. There the core loop is opened at
OTA1's instance, which agrees with the flat rule within one degree
(`tests/test_loop_break.py`). Mismatch figures are from 30 fixed-seed samples at tt, on the
extraction. The model's own figures are in the section on the model below.

| row (specification) | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| output deviation from 10 uA at code 18, untrimmed | 3% at tt, 20% | 1.20% (1.21%) | 13.3% (13.3%) | 16.8% (16.8%) | wake |
| wake-up time, all four outputs within 1% | at most 5 us (2 us stretch) | 2.08 us (2.26 us) | 2.98 us (3.00 us) | 1.29 us (1.33 us) | wake |
| failed starts, 1 us supply ramps (3 starts) | 0 | 0 (0) | 0 (0) | 0 (0) | ramp_fast |
| failed starts, 1 ms supply ramps (2 starts) | 0 | 0 (0) | 0 (0) | 0 (0) | ramp_slow |
| failed starts, enable toggling (10 judged starts) | 0 | 0 (0) | 0 (0) | 0 (0) | toggle |
| failed starts in 30 mismatch samples, ramps and toggling | 0 | 0 and 0 | | | ramp_fast, toggle |
| trimmed error, -20 to 85 C and 1.62 to 1.98 V | at most 5% (3% stretch) | 1.55% (1.54%) | 1.02% (1.04%) | 2.60% (2.60%) | trim |
| trim range beyond the untrimmed error at 27 C | at least 10% | 23.5% (23.4%) | 14.7% (14.7%) | 10.07% (10.07%) | trim |
| untrimmed spread, sigma over mean (30 samples) | at most 0.05 | 0.022 to 0.035 | | | wake |
| change over supply and output voltage | at most 1% | 0.084% (0.084%) | 0.240% (0.234%) | 0.114% (0.115%) | compliance |
| OTA input-range margin, smaller of the two OTAs | at least 0 mV | 259 mV (259 mV) | 303 mV (303 mV) | 189 mV (189 mV) | ota_cm |
| core loop phase margin | at least 50 deg | 75.8 deg (80.0 deg) | 77.8 deg (83.2 deg) | 75.5 deg (78.9 deg) | core_loop |
| converter loop phase margin | at least 50 deg | 92.9 deg (92.8 deg) | 93.2 deg (93.1 deg) | 94.2 deg (93.5 deg) | vi_loop |
| supply current, outputs excluded | at most 40 uA at tt | 35.4 uA (36.0 uA) | | | wake |
| off-state current | at most 100 nA | 0.21 nA (0.13 nA) | 0.09 nA (0.05 nA) | 0.69 nA (0.65 nA) | wake |
| output current noise, 1 Hz to 100 kHz | 10 nA stretch | 2.88 nA (2.88 nA) | | | noise |
| model against transistors, trimmed current over -20 to 85 C | at most 1% | 0.028% | | | model |

Rows of the project's own configuration, not of the specification: the largest output current
of every start over its settled value, at most 150%, and the production trim's code against
the trim bench's search, at most one code apart.

| row (project) | bound | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| peak after en rises | 150% | 100.1% (103.3%) | 100.1% (100.3%) | 107.8% (106.0%) | wake |
| peak of any start of the toggle bench | 150% | 106.0% (112.5%) | 100.2% (113.0%) | 104.2% (108.9%) | toggle |
| peak after a 1 us supply ramp | 150% | 133.5% (117.5%) | 102.7% (117.6%) | 132.4% (119.0%) | ramp_fast |
| production trim against the search, codes apart | 1 | 0 | 0 | 0 | trim |

The wake-up misses the 2 us stretch goal at tt and ss_cold, and the trimmed error meets the 3%
stretch goal. The noise figure includes the thermal noise of the res_xhigh_po bodies, which
ngspice leaves out, added by a noise twin across each body. Beyond the three locked corners,
`doc/crossings.rst` holds the crossings of process, supply and temperature and the 100-sample
mismatch record. No start fails in any of the 100 samples of toggle and ramp_fast at tt, and
the wake-up spreads to at most 3.80 us at ss_cold. After a supply dip an output peaks at 282%
at the sf crossing, 155% at ss_passives_low and up to 154% in 3 of the 100 samples at tt,
above the project's own 150%; that case stays open in `signoff/pending` (see the design
failures).

The drawn reference, `signoff run signoff/mikab_bgr.toml` in the same clean clone: no DRC error
in either deck, LVS matched, area 11576 um² (129.66 by 89.28 um), and a core loop margin on
Magic's plain extraction, without the resistor coefficient, of 75.7, 80.1 and 72.3 degrees at
tt, ss_cold and ff_hot. The three planted faults were caught: a narrower start-up reference
mirror (`kick_reference_width`) fails the wake-up row, a pnp array with its middle vias left out
(`pnp_middle_vias`) fails LVS, and a unit strip missing from the MSB segment of the trim ladder
(`ladder_segment_count`) bends the trim step that the model takes from codes 0 and 31, so the
model row fails.

![Layout of mikab_bgr](doc/mikab_bgr.png)

The core is at the lower left: the pnp array (Q1 in the centre, the eight Q2 around it, a ring
of dummies), MP1 to MP3 interleaved with a dummy at each end above it, and the unit-strip
resistors with a dummy strip at each end and the nbias diode to its right. The start-up, with
its reset capacitor and resistor, is at the top, OTA1 at the lower right, and the routing
channel with the pins runs up between them.

![Wake-up at three corners](doc/wake.png)

![Trimmed output against temperature](doc/trim.png)

The two plots above are drawn by `doc/plots.py` from the same clean-clone run, on the extracted
reference. The outputs stay off until vpg comes down and settle within 1% well before 5 us.
The sourcing outputs rise in two steps at tt and ss_cold, and at ff_hot they spike to 108% of
their settled value for about 10 ns on the way up. The trim codes
found at 27 C are 17, 25 and 7 at tt, ss_cold and ff_hot.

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
resistor-body twins, gives the noise, and the reference's wake transient gives its start-up
time constant. The fits are physical: VEB follows VG0 - (VG0 - VEB(T0)) T/T0 - eta Ut ln(T/T0),
dVEB is Ut ln N, and Rvi carries a tc1 and tc2.

The bench then trims the model at 27 C, predicts every output at the trimmed code at eight
temperatures from -20 to 85 C at 1.8 V (five of them between the fitted points), and runs the
whole circuit at the same code and temperatures. At tt the model trims to code 17, as the trim
bench's search does, and the largest difference is 0.028% (row model_agreement, at most 1%).
The fit gives R2/R1 = 0.2500, VG0 = 1.135 V, eta = 2.90, ln N = 2.137 (N = 8.5 against the drawn
8, which the base currents and the emitter resistance explain), a total offset of -0.05 mV, and
Rvi of 368.5 kOhm at code 0 with a step of 4.98 kOhm, tc1 = -2.457e-3 /K and tc2 = 2.62e-6 /K².

The model's wake-up time is 1.40 us at tt against 2.08 us on the transistors, because it takes
the time constant from the reference alone and leaves out OTA2 bringing vpg down. Its noise is
2.81 nA against the noise bench's 2.88 nA, because the converter block runs on a quiet nbias.
Both are model figures and gate nothing.

`make model-records` runs the model bench at the three corners with 30 seeded mismatch samples
of each block, and writes `doc/records/model.rst`: the trimmed current on a 1 C grid at every
corner, the yield over 10,000 model samples of mismatch and process spread against the
specification's 5%, and the noise spectrum. There the model agrees with
the transistors within 0.028, 0.042 and 0.068% at tt, ss_cold and ff_hot, its trimmed error on
the 1 C grid is 1.57, 1.11 and 2.53%, and 99.95% of the 10,000 trimmed samples stay within 5%
(44.2% untrimmed). The model's untrimmed spread at tt, three sigma of the worst output, is 9.33%
against 10.42% on the transistors.

The production trim (`model/trim.py`, `doc/trim.rst`) measures once at code 18, computes the
code from the model's step and measures again. The trim bench runs it beside its own search at
every corner, and a row of the project's own requires the two to land within one code. They
give the same code at all three corners (17, 25 and 7).

## Running it

Two commands, from the project's root on a machine with the tools below:

| command | what it does |
|---|---|
| `make sim` | the main job: the whole circuit at the typical corner (the wake bench), with the reference drawn, extracted and restored first |
| `make test` | what CI runs: the Python tests, then `signoff run` whole on `signoff/mikab_bgr.toml` and `signoff/mikab.toml` |

`bash .ci/run` does the same on a fresh machine and prints the open items first. Records too
long for CI are make targets whose results are committed, in `doc/crossings.rst`:
`make crossings` (each block's shortest bench at the crossings of process, supply and
temperature) and `make mismatch` (100 samples). `make model-records` writes the model's
records in `doc/records/model.rst`. `make schematic` runs the whole circuit with
the reference's schematic in place of its extraction, for the figures in brackets above.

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
| `cells/` | one hand-written subcircuit a block: mikab_startup, mikab_core, mikab_ota, mikab_bgr, mikab_vi, mikab_mirror, mikab_bias |
| `layout/` | the klayout.db scripts of the drawn reference: one a block, `mikab_bgr.py` placing and wiring the three, `devices.py` with the device primitives and `reader.py`, which reads every device size from the cell files |
| `benches/` | ngspice decks, one a bench, and the command benches (trim, model, loop gain, input range, noise) that assemble their own decks; `blocks.py` and `model_noise.py` hold the block runs that the model and trim benches share |
| `mikab/` | coefficient-restored netlists, the temperature check, deck assembly, the waveform measurements and the records outside CI |
| `model/` | the error model (`equations.py`), its fit to the block runs (`fit.py`), the trim search and the production trim (`trim.py`), and the model records (`records.py`) |
| `signoff/` | the specification's limits (a copy of the locked file), the two configurations and the open items |
| `crossings/` | the corners of the crossing record, a configuration that CI does not run |
| `tests/` | pytest tests of every measurement and netlist step; `tests/cases/` holds their inputs and `tests/faults/` the planted faults |
| `doc/` | the datasheet (`datasheet.rst`), the trim procedure (`trim.rst`), the design review table, the design failures, the crossing, mismatch, schematic and model records (`doc/records/`, written by `mikab/records.py` and `model/records.py`), and the plots, which `doc/plots.py` (from a finished run) and `doc/layout_plot.py` (from the GDS) generate |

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

The drawn reference carries the wire capacitance that Magic extracts. The schematics of the
converter and the mirror bank carry estimated wire capacitance on their long nets (vpg and vng
100 fF, vbg, nbias and enb 30 fF), and every MOS carries its junction areas and perimeters.

The extraction is flat, so the core loop is opened by connectivity: the pg terminal of every
element that also touches one of OTA1's inner nets (`xota1_*`) moves to the driver side. On a
flattened schematic that rule moves exactly OTA1's driver, sink and Miller capacitor, and its
margin agrees with the instance break within one degree (`tests/test_loop_break.py`).

The AC, noise and input-range benches do not trust ngspice's operating point of this circuit,
which can land on a false solution. They bring the circuit up in a transient first, seed every
node with the state it reached, and check that the outputs are on before they report.

Mikab has no clocked logic, so it has no RTL, logic bench or OpenROAD flow.
