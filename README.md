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
OTA1. Its output `vbg` is VEB1 plus a small PTAT share (R2/R1 of about 0.23), chosen so that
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

Every figure below comes from one `signoff run signoff/mikab.toml`, the one `.ci/run` made in a clean
clone, on the schematic, with the res_xhigh_po coefficient restored and estimated junction areas. No layout has
been drawn, and the model is not built yet. Mismatch figures are from 30 fixed-seed samples at tt.

| row (specification) | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| output deviation from 10 uA at code 18, untrimmed | 3% at tt, 20% | 1.05% | 13.5% | 16.5% | wake |
| wake-up time, all four outputs within 1% | at most 5 us | 2.25 us | 2.88 us | 1.29 us | wake |
| failed starts, 1 us supply ramps (3 starts) | 0 | 0 | 0 | 0 | ramp_fast |
| failed starts, 1 ms supply ramps (2 starts) | 0 | 0 | 0 | 0 | ramp_slow |
| failed starts, enable toggling (10 judged starts) | 0 | 0 | 0 | 0 | toggle |
| failed starts in 30 mismatch samples, ramps and toggling | 0 | 0 and 0 | | | ramp_fast, toggle |
| trimmed error, -20 to 85 C and 1.62 to 1.98 V | at most 5% (3% stretch) | 1.68% | 1.11% | 1.22% | trim |
| trim range beyond the untrimmed error at 27 C | at least 10% | 23.6% | 14.5% | 10.2% | trim |
| untrimmed spread, sigma over mean | at most 0.05 | 0.022 to 0.030 | | | wake |
| change over supply and output voltage | at most 1% | 0.08% | 0.24% | 0.11% | compliance |
| OTA input-range margin, smaller of the two OTAs | at least 0 mV | 258 mV | 302 mV | 187 mV | ota_cm |
| core loop phase margin | at least 50 deg | 80.4 deg | 83.1 deg | 78.9 deg | core_loop |
| converter loop phase margin | at least 50 deg | 79.0 deg | 78.7 deg | 78.2 deg | vi_loop |
| supply current, outputs excluded | at most 40 uA at tt | 32.2 uA | 22.9 uA | 47.2 uA | wake |
| off-state current | at most 100 nA | 0.13 nA | 0.05 nA | 0.62 nA | wake |
| output current noise, 1 Hz to 100 kHz (reported) | 10 nA stretch | 2.88 nA | | | noise |
| model against transistors | at most 1% | not built | | | model |

The wake-up misses the 2 us stretch goal at tt and ss_cold, and the trimmed error meets the 3%
stretch goal. The trim codes found at 27 C are 17, 25 and 8 at tt, ss_cold and ff_hot. The noise figure
includes the thermal noise of the res_xhigh_po bodies, which ngspice leaves out, added by a
noise twin across each body (2.78 nA without it).

![Wake-up at three corners](doc/wake.png)

![Trimmed output against temperature](doc/trim.png)

The outputs stay off until vpg comes down, then overshoot by about 10% at tt and ff_hot and
settle within 1% well before 5 us. At ss_cold they rise without overshoot.

## Running it

Two commands, from the project's root on a machine with the tools below:

| command | what it does |
|---|---|
| `make sim` | the main job: the whole circuit at the typical corner (the wake bench), with the reference drawn, extracted and restored first |
| `make test` | what CI runs: the Python tests, then `signoff run` whole on `signoff/mikab_bgr.toml` and `signoff/mikab.toml` |

`bash .ci/run` does the same on a fresh machine and prints the open items first. Two records
too long for CI are make targets whose results are committed in `doc/crossings.rst`:
`make crossings` (each block's shortest bench at the crossings of process, supply and
temperature) and `make mismatch` (100 samples).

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
| `benches/` | ngspice decks, one a bench, and the command benches (trim, loop gain, input range, noise) that assemble their own decks |
| `mikab/` | coefficient-restored netlists, the temperature check, deck assembly, the waveform measurements and the records outside CI |
| `model/` | the trim procedure |
| `signoff/` | the specification's limits (a copy of the locked file), the two configurations and the open items |
| `crossings/` | the corners of the crossing record, a configuration that CI does not run |
| `tests/` | pytest tests of every measurement and netlist step; `tests/cases/` holds their inputs and `tests/faults/` the planted faults |
| `doc/` | the design review table, the design failures, the crossing and mismatch records, and the plots in this file, which `doc/plots.py` (from a finished run) and `doc/layout_plot.py` (from the GDS) generate |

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
