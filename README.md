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

All figures are from one `signoff run` of the schematic netlists (transistors, with estimated
wire loads; nothing is drawn or extracted yet). The mismatch rows are 20 fixed-seed samples at tt.

| Corner | Process | VDD | VDDIO | Temperature | Passives |
|---|---|---|---|---|---|
| tt | tt | 1.80 V | 3.3 V | 27 C | typical |
| ss_cold | ss | 1.62 V | 3.0 V | 0 C | high |
| ss_hot | ss | 1.62 V | 3.0 V | 100 C | high |
| ff_hot | ff | 1.98 V | 3.6 V | 100 C | low |


| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|---|
| Positive peak cut, 20 mA step | at least 30% | 65.7% | 34.2% | 54.5% | 52.9% | step | met |
| Ring time cut (settled ± 10 mV) | at least 35% | 81.7% | 66.8% | 82.7% | 74.7% | step | met |
| Enabled quiescent current | at most 1.0 mA | 0.735 mA | | | | quiescent | met |
| Disabled leakage | at most 2 uA | | | | 1.38 uA | leakage | met |
| Peak cut, step 40 ns after EN | at least 27% | | 34.1% | | | wake | met |
| Test-mode count drop | at least 2 | 3 | 1 | 3 | 2 | testmode | not met |
| Peak cut under mismatch, worst of 20 | at least 30% | 57.4% | | | | step | met |
| Quiescent current under mismatch, worst of 20 | at most 1.0 mA | 2.67 mA | | | | quiescent | not met |
| Negative peak cut (stretch) | at least 15% | 6.4% | 3.9% | 3.0% | 6.8% | step | not met |
| OD shunt current at +40 mV (own row) | at least 8 mA | 9.80 mA | 9.77 mA | 7.76 mA | 8.47 mA | od_block | not met |
| Rail disturbance of EN rising (own row) | at most 5 mV | 2.8 mV | 2.0 mV | 3.2 mV | 2.4 mV | wake | met |

The raw figures behind the ratios, from the same run (step bench):

| Corner | Positive peak on / off | Negative peak on / off | Ring time on / off | Node A in the dip |
|---|---|---|---|---|
| tt | 25.8 / 75.4 mV | 86.6 / 92.5 mV | 8.3 / 45.2 ns | -519 mV |
| ss_cold | 49.7 / 75.4 mV | 88.9 / 92.5 mV | 15.0 / 45.2 ns | -566 mV |
| ss_hot | 34.4 / 75.4 mV | 89.7 / 92.5 mV | 7.8 / 45.2 ns | -476 mV |
| ff_hot | 35.5 / 75.3 mV | 86.2 / 92.5 mV | 11.4 / 45.2 ns | -432 mV |

In test mode (testmode bench, code 15) the counts with EN high and low are 0 and 3 at tt, 1 and 2
at ss_cold, 0 and 3 at ss_hot, and 1 and 3 at ff_hot. The quiescent current at tt is 0.688 mA
from VDD and 0.047 mA from VDDIO. The model, stability, start-up and sequencer rows have no bench
yet; signoff/pending lists them with every unmet row.

## Running it

The main job is the wake step at the typical corner, an enabled and a disabled macro side by side
on the bench rail; it prints the cuts and the raw peaks and ring times behind them:

    make step                 # CORNER=ss_hot for another corner

The tests are the README's test command, which CI runs:

    make test

`make test` lints the sequencer, runs the unit tests of the measurement code, draws dr_od and
dr_bias (`make layout`, GDS under build/gds), and runs `signoff run` whole on each configuration in
signoff/, then prints signoff/pending. signoff/dipless_rail.toml holds every row of the macro, with
dr_od and dr_bias simulated as their extracted netlists (capacitance only) and the other blocks as
schematics; signoff/dr_od.toml and signoff/dr_bias.toml add DRC, LVS and a row on each drawn block
alone. The project needs `signoff`,
the sign-off command installed on this machine, and judges by it alone. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is a row on
signoff/pending, where each unmet row and each part not built yet stands with its reason.

`make -j4 crossings` runs each block's shortest bench at the corners that the ranges allow and the
signed-off corners miss (signoff/crossings/crossings.toml), outside CI; its figures are recorded in
doc/design_notes.rst.

The other tools are ngspice 45 with XSPICE and Icarus Verilog's ivlng engine (the sequencer runs in
the benches through d_cosim), Magic with the kit's device generators for the layouts, KLayout and
Netgen inside `signoff`, Verilator for lint, and Python 3 with numpy and pytest; .ci/run installs
the Debian packages.

## Layout of the tree

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; dipless_rail.spice wires them and is included by the benches |
| rtl/dr_seq.sv | the test sequencer |
| benches/ | ngspice decks, one a bench; the bench rail and the test-mode-off harness are includes |
| benches/cosim/ | the sequencer's scalar-port shell for d_cosim |
| layout/ | Magic Tcl scripts that draw dr_od and dr_bias from the kit's device generators |
| dipless/ | measurement of the step benches' waves and of the stab bench's loop gains |
| tests/ | unit tests of the measurement code; tests/faults/ holds the planted faults |
| signoff/ | the configurations, the locked limits (an unchanged copy) and the pending list |
| doc/ | design review, design notes, layout pictures and their renderer |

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
