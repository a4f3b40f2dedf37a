# dipless-rail

dipless-rail is an analog hard macro on SKY130 that damps the 1.8 V core rail of a transceiver lane.
The package inductance and the on-die decap resonate near 120 MHz, and a waking lane's current step
rings that tank. The macro is an active shunt in parallel with the decap: a fast gain stage senses
the rail and drives a wide nfet_01v8 held at its edge of conduction, so the shunt draws little at
rest and pulls hard on an overshoot (the active resistor of G. Keskin, X. Li and L. Pileggi, "Active
On-Die Suppression of Power Supply Noise", section "Active damping"). A mirrored damper feeds charge
from the 3.3 V I/O rail into the core rail on a dip. In test mode an on-die current step rings the
rail and a sequencer counts the ring-backs above a threshold, so every die can show on the tester
that the damper works.

```
   board 1.8 V ── 7.0 nH ── 0.66 ohm ──┐               board 3.3 V ── package ──┐
                                       │                                        │
        VDD rail (250 pF decap, lane) ─┼───────────────┬─────────── VDDIO ──────┤
                                       │               │                        │
  IBIAS ─►┌─────────┐  VBP VBN ENB ┌────┴─────┐   ┌────┴─────┐ source device    │
  EN ─POR►│ dr_bias ├─────────────►│  dr_od   │   │  dr_ud   │◄─────────────────┘
  TEST ──►│ replica │◄──── ASENSE ─┤ M4 M3 M2 │   │ (folded) │
          │ + servo ├── VFL ──────►│ M1 shunt │   │          │
          │         ├── VBPU VBNU ─────────────────►│          │
          └┬───┬────┘              └──────────┘   └──────────┘
   READY ◄─┘   │ IBSTEP
          ┌────┴────┐
          │ dr_step │◄── STEP[3:0] ───────────┐
          └─────────┘                         │
  VTH ───►┌─────────┐ CMP0 (CLK)         ┌────┴────┐ ◄── CLK, RST_N, TEST, START, CODE[3:0], READY
  rail ──►│ dr_cmp  │ x2 ───────────────►│ dr_seq  │ ──► COUNT[3:0], DONE
  CLK ───►└─────────┘ CMP1 (CLK inverted)└─────────┘
  rail ── 10 kohm ──► SENSE
```

POR is dr_por, the power-on detector: it passes EN to dr_bias and dr_ud once VDD has been valid
for about 300 ns, so the damper wakes with EN tied to VDD.

## Results

The figures below are from one `signoff run` of signoff/dipless_rail.toml in which dr_od and
dr_bias are their drawn layouts, extracted (capacitance only), and dr_ud, dr_step and dr_cmp are
schematics with estimated wire loads. The mismatch rows are 20 fixed-seed samples at tt. The
run is CI's on a clean clone of fea563e (`.ci/run`, 20.0 minutes on 8 cores with an empty HOME;
the spec check took 1077 s). doc/datasheet.rst has every row of the same run. The power-on
detector, the sequencer that owns its step and the new test-mode program came later; their
figures, from single-bench runs, are in the section after the tables, and the rows of this table
that they change are marked there. CI's clean-clone run of 18aa107 (empty HOME) took 3461 s, 57.7
minutes on 8 cores shared with other simulation runs, and ended SIGNOFF ERROR: the testmode deck
found no operating point at ss_cold and ss_hot, so ring_count and count_drop_margin had no value
there. Every other failing row of that run is on signoff/pending. The deck's nodeset in 8e3ee4c
gives the detector's nodes their settled state. With it ss_cold runs (drop 6), but a single-bench
run of that tree at ss_hot still finds no operating point, so both rows stand on signoff/pending. CI's clean-clone run of c8c8099
(empty HOME, the wake timing retuned) took 50.6 minutes and ended SIGNOFF OPEN, with every
failing row on signoff/pending; the commits after it change documents and pending reasons only.

| Corner | Process | VDD | VDDIO | Temperature | Passives |
|---|---|---|---|---|---|
| tt | tt | 1.80 V | 3.3 V | 27 C | typical |
| ss_cold | ss | 1.62 V | 3.0 V | 0 C | high |
| ss_hot | ss | 1.62 V | 3.0 V | 100 C | high |
| ff_hot | ff | 1.98 V | 3.6 V | 100 C | low |

Rows of the specification:

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|---|
| Positive peak cut, 20 mA step (extracted core) | at least 30% | 74.6% | 44.1% | 47.3% | 33.0% | step | met |
| Ring time cut (settled ± 10 mV) | at least 35% | 84.0% | 83.3% | 83.5% | 75.7% | step | met |
| Enabled quiescent current | at most 1.0 mA | 0.758 mA | | | | quiescent | met |
| Disabled leakage | at most 2 uA | | | | 1.59 uA (leakage bench, tree of 176a24c; 1.40 uA in this run, before the power-on detector) | leakage | met |
| Peak cut, step 40 ns after EN | at least 27% | | 26.9% | | | wake | not met |
| Test-mode count drop | at least 2 | 3 | 1 | 2 | 2 | testmode | superseded, see below |
| Peak cut under mismatch, worst of 20 | at least 30% | 70.6% | | | | step | met |
| Quiescent current under mismatch, worst of 20 | at most 1.0 mA | 0.824 mA | | | | quiescent | met |
| OD loop margin, worse of idle and peak | at least 45 deg | 55.2 | 55.0 | 54.6 | 57.0 | stab | superseded, see below |
| UD loop margin | at least 45 deg | 180 | 180 | 180 | 180 | stab | superseded, see below |
| Servo loop margin | at least 45 deg | 57.3 | 64.8 | 63.6 | 62.6 | stab | met |
| Bias start-up to 10 mV | at most 40 ns | 278 ns | 300 ns | 300 ns | 300 ns | startup | not met |
| Negative peak cut (stretch) | at least 15% | 7.4% | 7.7% | 5.4% | 5.4% | step | not met |
| Model's positive peak against the transistors | at most 10% | 1.82% | 1.36% | 2.29% | 1.17% | model | met |
| Added rail noise, estimate from .noise (stretch) | at most 1000 uV | 19.2 uV | 17.6 uV | 16.8 uV | 17.5 uV | model | met |
| Sequencer bench failures (Icarus) | 0 | 3 | | | | seq | superseded, see below |
| Sequencer outputs unknown after reset (Icarus) | 0 | 0 | | | | seq | met |
| Sequencer setup slack, slow corners, 5% derate | at least 0 ns | -0.79 ns | | | | flow | superseded, see below |
| Sequencer hold slack, every corner, 5% derate | at least 0 ns | 0.198 ns | | | | flow | met |
| Sequencer routing and DRC violations | 0 | 0 | | | | flow | met |

The UD margin of 180 in this run came from the idle point alone; the stab bench now also holds a
peak-current point of the undershoot damper. The sequencer's rows sit at one corner: the bench
runs the RTL, and the flow times the routed block at ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95
itself. Both were reworked after this run; see the section below.

Rows of the project's own (the full list is in signoff/dipless_rail.toml; every unmet one is on
signoff/pending):

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|---|
| OD shunt current at +40 mV | at least 8 mA | 10.2 mA | 9.50 mA | 7.48 mA | 9.49 mA | od_block | not met |
| Rail disturbance of EN rising | at most 5 mV | 9.9 mV | 6.0 mV | 5.8 mV | 15.1 mV | wake | not met |
| Wake sweep, worse of the two peaks against disabled | at least 0 mV | -2.6 mV | -1.4 mV | | | wake_sweep | not met |
| UD source current at -40 mV | at least 2 mA | 1.40 mA | 1.72 mA | 1.10 mA | 1.04 mA | ud_block | not met |
| UD idle after the wake | 30 to 450 uA | 66 uA | 83 uA | 138 uA | 137 uA | ud_block | met |
| Step generator full scale | 18.375 to 19.125 mA | 18.93 mA | 18.47 mA | 18.70 mA | 19.07 mA | step_block | met |
| Comparator offset sigma, 20 samples | at most 1 mV | 1.28 mV | | | | cmp_offset | not met |
| Comparator decision at 5 mV | at most 0.8 ns | 0.52 ns | 0.74 ns | 0.77 ns | 0.41 ns | cmp_block | met |
| Count with EN low, code 15 | at least 3 | 3 | 2 | 3 | 3 | testmode | superseded, see below |
| Count with EN high, code 15 | at most 1 | 0 | 1 | 1 | 1 | testmode | superseded, see below |
| I1q of the drawn bias alone (dr_bias.toml) | 150 to 200 uA | 152.5 uA | | 177.2 uA | 141.6 uA | bias_block | not met |
| Model's shunt current at +40 mV | at least 8 mA | 10.4 mA | 8.99 mA | 7.62 mA | 9.71 mA | model_fit | not met (CI's run of 4deb9a8; 7.76 mA at ss_hot in this run) |
| Sequencer's count and saturation cases | 0 misses | 0 | | | | seq | met |

The wake sweep rows are run at tt and ss_cold with the step 0, 10, 20 and 30 ns after EN in the
wake sweep (four enabled copies against one disabled copy in one run), and 40 ns after EN in the
wake bench's own run; only
the step at EN itself leaves the rail worse, by its dip. Of the ten sequencing rows, four pass at every corner:
VDDIO's current with VDDIO absent, EN low or high, and the powered rail's current with EN high. The
current from VDD with VDDIO absent and EN low fails at every corner, the three that hold a current
with VDD absent fail at ss_hot and ff_hot, and the two on the current once the missing rail returns
fail; their figures are on signoff/pending. In CI's run of 4deb9a8 the current once VDDIO returns
is met at every corner, the VDD current with VDDIO absent and EN low fails at ss_cold, ss_hot and
ff_hot, and the VDD current with VDDIO absent and EN high fails at ss_cold; the datasheet has
that run's sequencing figures.

In this run's test-mode program (code 15, the step as long as START) the third disabled ring-back
peaked 3.7 mV above VTH at ss_cold, so the disabled count was 2. The program now counts the
release's ring too; see the section below.

The raw figures behind the ratios, from the same run (step bench, extracted core):

| Corner | Positive peak on / off | Negative peak on / off | Ring time on / off | Node A in the dip |
|---|---|---|---|---|
| tt | 19.0 / 75.0 mV | 85.3 / 92.1 mV | 7.3 / 45.3 ns | -524 mV |
| ss_cold | 42.0 / 75.0 mV | 85.1 / 92.2 mV | 7.6 / 45.3 ns | -580 mV |
| ss_hot | 39.6 / 75.0 mV | 87.2 / 92.2 mV | 7.5 / 45.3 ns | -491 mV |
| ff_hot | 50.2 / 74.9 mV | 87.2 / 92.1 mV | 11.0 / 45.3 ns | -420 mV |

### Power-up, sequencer and test mode

These figures are from `signoff sim` runs of one bench at one corner on the tree of 18aa107 (dr_od
and dr_bias extracted, dr_por and the other blocks schematic), unless a line names another run.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| Power-up, both rails 3 us after the last ramp, EN tied to VDD (powerup_iq; CI's run of 4deb9a8) | at most 1.0 mA | 0.77 mA | 1.41 mA | 0.79 mA | 0.90 mA | not met |
| Power-up, node A against the settled copy (powerup_node_a; CI's run of 4deb9a8) | at most 20 mV | 2.6 mV | 127 mV | 24 mV | 152 mV | not met |
| Detector's rising trip (por_trip_rise) | at most 1.45 V | 1.30 V | 1.40 V | 1.27 V | 1.19 V | met |
| Rising trip, worst of 20 mismatch samples (por_trip_rise_mismatch) | at most 1.45 V | | 1.43 V | | | met |
| Detector's hysteresis (por_hysteresis) | at least 50 mV | 71 mV | 96 mV | 79 mV | 69 mV | met |
| Trip to POK (por_wake_delay) | 250 to 600 ns | 303 ns | 462 ns | 398 ns | 288 ns | met |
| EN to ENQ (por_en_delay) | at most 0.3 ns | 0.16 ns | 0.24 ns | 0.24 ns | 0.14 ns | met |
| Detector's current (por_iq) | at most 0.3 uA | 0.11 uA | 0.09 uA | 0.12 uA | 0.19 uA | met |
| READY through the step, against the rail (ready_through_step) | at least 90% | | 99.98% | | | met |
| UD loop margin, worse of idle and peak (ud_loop_pm) | at least 45 deg | 53.1 | 54.9 | 60.7 | 57.7 | met |
| OD loop margin (od_loop_pm) | at least 45 deg | 59.2 | 59.0 | 58.5 | 60.7 | met |

- Power-up: the stuck state of 19 to 32 mA is gone at every corner and supply order. The rows
  miss where the wake runs late in the ramp and the servo's slow phase needs about 4 us or more to
  bring node A in; signoff/pending has the figures and the cause.
- Sequencer: the seq bench passes all 31 cases with no unknown output after reset, and the flow
  gives setup slack +0.129 ns (ss_n40C_1v60) and hold slack +0.119 ns with no violation (flow
  bench on the tree of cff829d).
- Test mode (count_drop_margin, at least 3, replaces the rows on count_off and count_on): 1
  enabled against 8 disabled at tt and 2 against 8 at ff_hot in CI's run of 18aa107, where the
  deck found no operating point at ss_cold and ss_hot; 2 against 8 at ss_cold before the detector; 1 against 8 at each of eight launch
  phases at tt, and drops of 7 and 5 with VTH moved 4 mV low and high at ss_cold (tree of
  73bcc06, before the detector). The stab rows are from CI's run of 18aa107.

### Short low pulses on EN

A low pulse on EN of any length either leaves the damper as it was or runs the whole wake
sequence when EN rises again. These figures are from `signoff sim` runs of one bench at one corner
on the tree of 22fe571 (dr_od and dr_bias extracted, the other blocks schematic).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| Both rails 20 us after EN is low for 2, 8, 16 or 50 ns from the enabled state, worst pulse (enable_pulse_iq) | at most 1.0 mA at tt; printed at the other corners | 0.760 mA | 0.665 mA | 0.737 mA | 0.865 mA | met |
| Peak cut, step 40 ns after EN (wake_cut) | at least 27% | | 26.8% | | | not met |
| Rail disturbance of EN rising (wake_disturb) | at most 5 mV | 9.3 mV | 4.4 mV | 5.7 mV | 15.4 mV | not met |

Every pulse leaves both rails within 2 uA of their current before it.

dr_od and dr_bias pass DRC (KLayout and Magic) and LVS in signoff/dr_od.toml and
signoff/dr_bias.toml, and the planted missing contact in the shunt array is caught by LVS. The
layouts are drawn by layout/dr_od.tcl and layout/dr_bias.tcl; doc/dr_od_layout.png and
doc/dr_bias_layout.png are rendered from the GDS by doc/render_layout.py.

## Set-up

The project runs on a Debian machine that has these in place, as the CI machine does:

| What | Where it is looked for |
|---|---|
| the SKY130 kit (sky130A, with libs.tech/combined models and the Magic and KLayout technology) | `$PDK_ROOT` |
| OpenROAD-flow-scripts with its sky130hd platform | `$FLOW_HOME` |
| `signoff`, ngspice 45 with XSPICE and /usr/local/lib/ngspice/ivlng.so, Icarus Verilog, Verilator, Yosys, OpenROAD with OpenSTA (`sta`), Magic and KLayout | `PATH` |

The Python packages and make come from Debian, and .ci/run installs them:

    apt-get install make python3-numpy python3-scipy python3-pytest python3-matplotlib python3-venv

.ci/run then makes a virtual environment under build/venv on Debian's python3, so that the
benches' scripts see those packages, and runs `make test`. It needs no HOME.

## Running it

The main job is the wake step at the typical corner, an enabled and a disabled macro side by side
on the bench rail; it draws dr_od and dr_bias first, prints the cuts and the raw peaks and ring
times behind them, and plots the rail enabled against disabled with node A beneath in
build/step/step_tt.png:

    make step                 # CORNER=ss_hot for another corner

The tests are the README's test command, which CI runs:

    make test

`make test` lints the sequencer, runs the unit tests of the measurement code and the model, draws
dr_od and dr_bias (`make layout`, GDS under build/gds), and runs `signoff run` whole on each
configuration in signoff/, then prints signoff/pending. signoff/dipless_rail.toml holds every row
of the macro, with dr_od and dr_bias simulated as their extracted netlists (capacitance only) and
the other blocks as schematics, and the model, the sequencer's bench and its OpenROAD flow as
command benches; signoff/dr_od.toml and signoff/dr_bias.toml add DRC, LVS and a row on each drawn
block alone. The project needs `signoff`, the sign-off command installed on this machine, and
judges by it alone. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failure is a row on signoff/pending, where each unmet row and each part not
built yet stands with its reason.

Longer runs are make targets outside CI, with their figures recorded in doc/design_notes.rst and
the datasheet (run them with build/venv/bin first on PATH, as .ci/run leaves it, so the benches'
scripts find scipy):

| Target | What it runs |
|---|---|
| `make -j4 crossings` | each block's shortest bench at the corners that the ranges allow and the signed-off corners miss |
| `make -j4 sizes` | the model's peaks against the transistor step bench at 5 and 10 mA, every corner |
| `make -j4 phase` | the test mode at tt with the step launched at eight phases of the clock |
| `make -j2 vth` | the test mode at ss_cold with VTH moved 4 mV low and 4 mV high |
| `make -j4 powerup-slow` | the power-up bench with 100 us ramps, every corner |

doc/datasheet.rst is the macro's datasheet. Its plots come from recorded runs through
doc/plot_step.py (the step bench's waves) and model/plot_table.py (the model bench's tables).

## Layout of the tree

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; dipless_rail.spice wires them and is included by the benches |
| rtl/dr_seq.sv | the test sequencer |
| benches/ | ngspice decks, one a bench; the bench rail and the test-mode-off harness are includes |
| benches/cosim/ | the sequencer's scalar-port shell for d_cosim |
| layout/ | Magic Tcl scripts that draw dr_od and dr_bias from the kit's device generators |
| dipless/ | measurement of the step benches' waves and of the stab bench's loop gains |
| model/ | the Python rail model, its fit from the block run, the model benches and the noise estimate |
| tb/ | the sequencer's self-checking bench and reset test (Icarus) and their runner |
| flow/ | the sequencer through the stock OpenROAD flow and its timing at three Liberty corners |
| tests/ | unit tests of the measurement code and the model; tests/faults/ holds the planted faults |
| signoff/ | the configurations, the locked limits (an unchanged copy) and the pending list |
| doc/ | datasheet, design review, design notes, plots and their scripts |

## Pins

| Pin | Dir | Function |
|---|---|---|
| VDD | supply | damped core rail, 1.62 to 1.98 V; supply of every core block |
| VDDIO | supply | I/O rail, 3.0 to 3.6 V; feeds the undershoot damper |
| VSS | supply | ground |
| EN | in | damper enable, active high; may be tied to VDD, because the power-on detector holds the damper off until about 300 ns after VDD passes its trip; a low of any length runs the whole wake when EN rises again |
| TEST | in | test mode; enables the step generator's bias and the comparators' preamplifiers |
| IBIAS | in | 10 uA into the pin from the tester or a bias block |
| CLK | in | comparator and sequencer clock, 500 MHz |
| VTH | in | comparator threshold, 25 mV above the rail settled with the step on |
| STEP[3:0] | in | step generator bits, from dr_seq |
| READY | out | damper woken, or fully off; cleared only by EN or the power-on detector; to dr_seq |
| CMP0, CMP1 | out | comparator decisions on the rising and falling clock edges; to dr_seq |
| SENSE | out | the die rail through 10 kohm, for the tester to set VTH |

The sequencer (rtl/dr_seq.sv) has CLK, RST_N, TEST, START, READY, CODE[3:0], CMP0 and CMP1 in, and
STEP[3:0], COUNT[3:0] and DONE out. SENSE, VFL (between dr_bias and dr_od) and TEST on dr_cmp are
ports added to the first plan.

## Benches and conventions

- The bench rail is 7.0 nH and 0.66 ohm from the board to the die, with 250 pF of decap; VDDIO has
  the same package with 100 pF. The lane is a 0 to 20 mA ramp of 1 ns.
- A bench that judges a reduction holds an enabled and a disabled copy in one deck. Peaks and ring
  time are taken against the settled rail, the mean of the last 20 ns of the record; ring time runs
  from the step to the last exit from settled ± 10 mV.
- Quiescent and leakage figures are abs(I(VDD)) + abs(I(VDDIO)) from the board supplies, taken
  from a transient after settling. The 10 uA into IBIAS comes from a bench source of its own and is
  not in either figure.
- Logic inputs are driven through a resistor with 100 ps edges, and logic outputs load a kit
  buffer.
