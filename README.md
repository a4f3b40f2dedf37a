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
  EN ────►│ dr_bias ├─────────────►│  dr_od   │   │  dr_ud   │◄─────────────────┘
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

## Results

The figures below are from one `signoff run` of signoff/dipless_rail.toml in which dr_od and
dr_bias are their drawn layouts, extracted (capacitance only), and dr_ud, dr_step and dr_cmp are
schematics with estimated wire loads. The mismatch rows are 20 fixed-seed samples at tt. The
run is CI's on a clean clone of fea563e (`.ci/run`, 20.0 minutes on 8 cores with an empty HOME;
the spec check took 1077 s). doc/datasheet.rst has every row of the same run.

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
| Disabled leakage | at most 2 uA | | | | 1.40 uA | leakage | met |
| Peak cut, step 40 ns after EN | at least 27% | | 26.9% | | | wake | not met |
| Test-mode count drop | at least 2 | 3 | 1 | 2 | 2 | testmode | not met |
| Peak cut under mismatch, worst of 20 | at least 30% | 70.6% | | | | step | met |
| Quiescent current under mismatch, worst of 20 | at most 1.0 mA | 0.824 mA | | | | quiescent | met |
| OD loop margin, worse of idle and peak | at least 45 deg | 55.2 | 55.0 | 54.6 | 57.0 | stab | met |
| UD loop margin | at least 45 deg | 180 | 180 | 180 | 180 | stab | met (idle only) |
| Servo loop margin | at least 45 deg | 57.3 | 64.8 | 63.6 | 62.6 | stab | met |
| Bias start-up to 10 mV | at most 40 ns | 278 ns | 300 ns | 300 ns | 300 ns | startup | not met |
| Negative peak cut (stretch) | at least 15% | 7.4% | 7.7% | 5.4% | 5.4% | step | not met |
| Model's positive peak against the transistors | at most 10% | 1.82% | 1.36% | 2.29% | 1.17% | model | met |
| Added rail noise, estimate from .noise (stretch) | at most 1000 uV | 19.2 uV | 17.6 uV | 16.8 uV | 17.5 uV | model | met |
| Sequencer bench failures (Icarus) | 0 | 3 | | | | seq | not met |
| Sequencer outputs unknown after reset (Icarus) | 0 | 0 | | | | seq | met |
| Sequencer setup slack, slow corners, 5% derate | at least 0 ns | -0.79 ns | | | | flow | not met |
| Sequencer hold slack, every corner, 5% derate | at least 0 ns | 0.198 ns | | | | flow | met |
| Sequencer routing and DRC violations | 0 | 0 | | | | flow | met |

A UD margin of 180 means that the undershoot loop's gain stays under 1 at every frequency at idle;
its peak-current point is not built, because its filter and servo are inside dr_ud. The
sequencer's rows sit at one corner: the bench runs the RTL, and the flow times the routed block
at ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95 itself. Its three bench failures are listed misses
(a START refused for TEST or READY leaves DONE and COUNT from the last window, twice; a reset with
START held fires a window), and the setup misses are in the counter's logic and the comparator
captures; both wait for the sequencer's rework.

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
| Count with EN low, code 15 | at least 3 | 3 | 2 | 3 | 3 | testmode | not met |
| Count with EN high, code 15 | at most 1 | 0 | 1 | 1 | 1 | testmode | met |
| I1q of the drawn bias alone (dr_bias.toml) | 150 to 200 uA | 152.5 uA | | 177.2 uA | 141.6 uA | bias_block | not met |
| Model's shunt current at +40 mV | at least 8 mA | 10.5 mA | 8.99 mA | 7.76 mA | 10.2 mA | model_fit | not met |
| Sequencer's count and saturation cases | 0 misses | 0 | | | | seq | met |

The wake sweep rows are run at tt and ss_cold with the step 0, 10, 20 and 30 ns after EN in the
wake sweep (four enabled copies against one disabled copy in one run), and 40 ns after EN in the
wake bench's own run; only
the step at EN itself leaves the rail worse, by its dip. Of the ten sequencing rows, four pass at every corner:
VDDIO's current with VDDIO absent, EN low or high, and the powered rail's current with EN high. The
current from VDD with VDDIO absent and EN low fails at every corner, the three that hold a current
with VDD absent fail at ss_hot and ff_hot, and the two on the current once the missing rail returns
fail; their figures are on signoff/pending.

In test mode (code 15) the third disabled ring-back peaks 5.1, 3.7, 4.2 and 5.0 mV above VTH at
tt, ss_cold, ss_hot and ff_hot, and the second enabled one stays 20.3, 20.3, 17.7 and 16.8 mV below
it. At ss_cold 3.7 mV is not enough for the 1 ns sampling and the comparator's offset, so the
disabled count is 2.

The raw figures behind the ratios, from the same run (step bench, extracted core):

| Corner | Positive peak on / off | Negative peak on / off | Ring time on / off | Node A in the dip |
|---|---|---|---|---|
| tt | 19.0 / 75.0 mV | 85.3 / 92.1 mV | 7.3 / 45.3 ns | -524 mV |
| ss_cold | 42.0 / 75.0 mV | 85.1 / 92.2 mV | 7.6 / 45.3 ns | -580 mV |
| ss_hot | 39.6 / 75.0 mV | 87.2 / 92.2 mV | 7.5 / 45.3 ns | -491 mV |
| ff_hot | 50.2 / 74.9 mV | 87.2 / 92.1 mV | 11.0 / 45.3 ns | -420 mV |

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
| EN | in | damper enable, active high |
| TEST | in | test mode; enables the step generator's bias and the comparators' preamplifiers |
| IBIAS | in | 10 uA into the pin from the tester or a bias block |
| CLK | in | comparator and sequencer clock, 500 MHz |
| VTH | in | comparator threshold, 25 mV above the rail settled with the step on |
| STEP[3:0] | in | step generator bits, from dr_seq |
| READY | out | damper settled on, or fully off; to dr_seq |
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
