# notch-quad

notch-quad is a four-quadrant analog multiplier macro for the multiply-accumulate lane of an edge inference
accelerator, on IHP SG13G2 with sg13_lv MOS only, for 1.08 to 1.32 V and 0 to 85 C. It multiplies a differential
activation X by a differential weight Y, each ±200 mV, and drives the product differentially into a 200 fF next
stage. It is the flipped-voltage-follower Vgs-squared multiplier: four FVF adders form the gate voltages
y + a·x of a quad of saturated pMOS, the quad currents are summed into two rppd loads held in their window by
common-mode feedback, and two pMOS followers buffer the load nodes. A bias block fed by a 10 uA column reference
powers the macro and switches it off between bursts, and a small SystemVerilog controller sequences sleep and
wake-up. The whole circuit is drawn in Magic Tcl and every row is judged on its extracted netlist.

```
 iref ─►┌──────────┐ vbp vbn               ┌──── nq_core ─────┐        ┌────── nq_load ───────┐
 pd   ─►│ nq_bias  ├──────────────────────►│ pMOS tail ─► VS  │        │ RL (rppd) + nMOS sink│
        │          ├─► vcmr ──────────────►│ M1 M3 ─► outp    ├─outp──►│ CMFB holds the load  │
        │          ├─► vxcm, vycm          │ M2 M4 ─► outn    ├─outn──►│ CM at vcmr           │
        └──────────┘  (input CM refs)      │ wells on VS      │        │ pMOS followers       ├─► vop, von
 xp xn ─►┌──────────────────────────┐ g1..g4│                  │        └──────────────────────┘  (200 fF)
 yp yn ─►│ nq_adders: four FVFs, a  ├──────►└──────────────────┘
 fs    ─►│ V-to-I and a regulated   │
         │ FVF node each            │
         └──────────────────────────┘
 clk, rst_n, burst ──► nq_sleep (SystemVerilog) ──► pd, fs, ready
```

## Results

Each figure names the run that made it. "Extracted" is the whole drawn circuit (the four leaves and the routes
between them, capacitance extracted by signoff) with the kit's models; the corners are tt (1.2 V, 27 C), ss_cold
(1.08 V, 0 C), ss_hot (1.08 V, 85 C), ff_cold (1.32 V, 0 C) and ff_hot (1.32 V, 85 C). The table by corner is in
doc/datasheet.md.

| Figure | Limit | Worst | Corner | From | Status |
|---|---|---|---|---|---|
| Full-scale output | at least 100 mV | 114.6 mV | ff_hot | transfer, extracted | met |
| Nonlinearity | at most 3 %FS (stretch 2) | 1.31 %FS | ss_cold | transfer, extracted | met; stretch met, on the 9 x 9 grid with Y 8 to 22 mV above vycm and on the 11 x 11 grid with Y centred |
| Nonlinearity of every lane, 30 mismatch samples, inputs centred | at most 3 %FS | 2.20, 2.32 %FS | ff_hot, and ff at 1.08 V, 85 C | lanes, extracted | met |
| Highest load node | at most 0.35 V | 0.338 V | ss_hot | transfer, extracted | met |
| THD, X 1 MHz 400 mVpp, Y 150 mV | at most -28 dBc | -55.8 dBc | ff_hot | thd, extracted | met |
| Bandwidth into 200 fF, at X = 0, Y = +200 mV | at least 40 MHz | 51.9 MHz | ss_hot | ac, extracted | met |
| Wake-up to 1% | at most 200 ns | 166.5 ns | ff_hot | wake, extracted | met |
| Power-down current, controller included | at most 0.5 uA at ff_hot | 0.398 uA | ff_hot | supply, extracted, controller as kit cells | met |
| Active power, controller included | at most 200 uW at tt | 180.3 uW | tt | supply, extracted | met |
| X feedthrough, mean + 3 sigma of 30 samples | at most 4 %FS | 2.07 %FS | tt | feedthrough, extracted | met |
| Ten-burst product against the bilinear fit | at most 3 %FS | 0.94 %FS | ff_hot | burst, extracted, nq_sleep in d_cosim | met (0.77 %FS at tt) |
| FVF loop phase margin: the regulation, cut at the regulator's input Ma | at least 45 deg | 54.7 deg | ff_hot | adder_loop, extracted | met |
| FVF loop phase margin: the fast loop through Cl alone, the regulator held at AC | at least 45 deg | 56.6 deg | ff_hot | adder_fast_loop, extracted | met |
| CMFB loop phase margin | at least 45 deg | 83.5 deg | ff_cold | cmfb_loop, extracted | met |
| Model full scale against the transistors | at most 3 % | 0.92 % | ff_cold | model, block runs in the extracted circuit | met |
| Output noise to 40 MHz | at most 1 mV rms (stretch) | 1230 uV rms | ss_hot | model, .noise estimate | missed (stretch) |
| Logic bench failures, reset test unknowns | 0 | 0, 0 | | logic_bench, logic_reset, Icarus | met |
| Setup and hold slack, slow and fast, 5% derate | at least 0 ns | 4.26, 0.140 ns | | logic_flow, stock OpenROAD flow | met |
| Detailed-route violations | 0 | 0 | | logic_flow | met |

The nonlinearity is the largest deviation from the least-squares bilinear fit over the transfer bench's 9 x 9 grid at
50 mV steps, whose Y driver sits 8 mV (tt) to 22 mV (ff_hot) above vycm. The lanes bench centres X and Y on vxcm and
vycm within 0.2 mV and fits an 11 x 11 grid at 40 mV steps: there the figure without mismatch is 1.12 to 1.51 %FS,
worst at ff_hot (lanes bench at the five corners, extracted), and doc/lanes.md gives every corner with mismatch. The
ten-burst figures are against the bilinear fit of the burst bench's own grid, with the same Y driver as the transfer
bench. The bandwidth is measured at X = 0; it falls toward the ends of the X range, to 31.0 to 37.2 MHz with X held at
±200 mV (a copy of the ac bench, extracted).

All come from `signoff run signoff/notch_quad.toml`. The project's own rows are in the same run (the lowest load
node, the load node and the output offset with mismatch, the lanes at the fast corners and the FVF's fast loop) and in
`signoff/notch_quad_schematic.toml` (Vds - Vdsat of every stack and the balance of the FVF nodes' regulators, on
the schematic, because the extracted netlist does not keep the schematic's device names; extraction is of
capacitance only, so the DC operating point is the same). Open, in signoff/pending with their figures and the
attempts recorded in doc/design_notes.rst: the output offset (-12.0 to +12.0 %FS as mean -/+ 3 sigma at tt, against
the project's 3), the load window with mismatch at the slow corners, and the output noise's stretch goal. Corner
crossings outside sign-off are recorded in doc/crossings.md (`make crossings`) and every lane with mismatch at the
five corners in doc/lanes.md (`make lanes`).

Only a `signoff run` whose last line is SIGNOFF PASS is signed off; until then the verdict is SIGNOFF OPEN and every
open item is listed in signoff/pending.

## Quick start

On a fresh machine with the kit and tools of the image (ngspice 45, xschem, Magic, Netgen, KLayout, Icarus, Yosys,
OpenROAD-flow-scripts at $FLOW_HOME and `signoff`):

```
make burst      # the main job: ten sleep-and-wake bursts of the whole circuit at typical, as a table
make layout     # the four leaves and the whole circuit in Magic, GDS under build/layout
make ci         # the tests, the own layout rules, then signoff run on every configuration in signoff/
```

`make burst` ends with the ten settled products of the extracted circuit at tt against the bilinear fit of its own
DC grid (tools/burst_table.py):

| Burst | X (mV) | Y (mV) | vop - von (mV) | Bilinear fit (mV) | Error (%FS) |
|---|---|---|---|---|---|
| 1 | -100 | -50 | +17.77 | +17.32 | +0.32 |
| 2 | +200 | +200 | +137.77 | +138.69 | -0.67 |
| 3 | -200 | -200 | +137.77 | +138.58 | -0.59 |
| 4 | +150 | -100 | -53.05 | -51.98 | -0.77 |
| 5 | -200 | +200 | -137.77 | -138.61 | +0.61 |
| 6 | +50 | +150 | +26.33 | +26.03 | +0.21 |
| 7 | +200 | -200 | -137.77 | -138.64 | +0.63 |
| 8 | -50 | +100 | -17.69 | -17.31 | -0.27 |
| 9 | +100 | +50 | +17.77 | +17.35 | +0.30 |
| 10 | +0 | -150 | +0.00 | -0.02 | +0.01 |

`.ci/run` installs the Python and system packages first and then runs `make ci` (about 24 minutes on 8 cores in a fresh clone).
`signoff` is the project's sign-off command and a tool the project needs.

Other targets: `make plots` (the datasheet's plots from bench runs), `make model-records` (the model's linearity
surface and two-tone spectra, doc/model_records.md), `make burst-cells` (the burst bench once at tt with nq_sleep as
kit standard-cell transistors), `make flow` (nq_sleep through the stock OpenROAD flow), `make logic-bench` and
`make logic-reset` (Icarus), `make xcm-tolerance`, `make crossings`, `make lanes` and `make char`.

## Ports

The macro's ports, with levels and impedances at every corner, and nq_sleep's are tabled in doc/datasheet.md. In
short: vdd, vss; iref (10 uA in); pd and fs from nq_sleep; xp, xn centred on the output vxcm and yp, yn on vycm,
±100 mV each; vop, von into 200 fF a side. vxcm and vycm are references: the lane's drivers sense them with at most
100 fF each and draw no current from them. nq_sleep takes clk, rst_n and burst and gives pd, fs and ready.

## Layout and sign-off

Each leaf is one Magic Tcl script under layout/ (`make layout`), built from the kit's device generators, and the top
script layout/notch_quad.tcl places the four leaves and draws every route between them. layout/gds_post.py adds the
EXTBlock layer that Magic leaves off rppd and rhigh resistors, and the nSD that marks an rhigh. doc/layout.png is drawn from the GDS by layout/plot.py.

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/notch_quad.toml | models | every row of the locked limits, on the extracted drawn top, and the planted logic fault |
| signoff/notch_quad_schematic.toml | models | Vds - Vdsat of every stack on the schematic, and the two planted circuit faults |
| signoff/notch_quad_top.toml | analog | DRC, LVS and extraction of the whole circuit, one DC row, and the planted layout fault |
| signoff/nq_bias.toml, nq_adders.toml, nq_core.toml, nq_load.toml | analog | each leaf alone: DRC, LVS, extraction and one row |

The main configuration lists the drawn top alone (cell notch_quad, layout build/layout/notch_quad.gds, schematic
build/netlist/notch_quad.spice, the leaves and the hand-written top in one file). A listed parent would hide a listed
child's layout, so the leaves are not listed there; each keeps its own drawn checks in its own configuration.

Four planted faults, each a patch that signoff applies to a copy, show that the checks see a designer's slip:
a quad drain on the wrong load node and every load segment typed 16.2 um instead of 20.2 um (which moves the
model's RL and full scale), both caught by the full-scale row on the schematic; a slip in the top layout's gate
fan-in, caught by LVS; and the controller's counter not cleared asleep, caught by the logic bench.

### Layout rules of our own

`layout/rules.py` measures two of the kit's layout rules on the flattened top cell of each drawn GDS, beside the
kit's DRC deck. LU.b: every part of N+ Activ outside an NWell lies within 20 um of a substrate tie. Wide-metal
spacing (M1.e, M1.f, M2.e to M5.f, TM2.bR): 0.22 um beside Metal1 wider than 0.3 um and 0.24 um beside Metal2 to
Metal5 wider than 0.39 um, over parallel runs above 1 um; 0.6 um where width and run both pass 10 um; 5 um beside
TopMetal2 wider than 5 um over runs above 50 um. It also measures the space between two wide lines, which the kit's
deck leaves out. It fails on any violation, on a file it cannot read, and on a cell with nothing to judge. `make
rules` runs it on every drawn cell; nq_core holds no N+ area outside a well, so only its wide-metal spacing is
judged alone, and LU.b is judged on the whole circuit that contains it. Its tests are tests/test_layout_rules.py.

## Layout of the repository

| Path | What |
|---|---|
| xschem/ | The four leaf schematics, typed out by tools/cir2sch.py from xschem/src/*.cir (`make schematics`) |
| spice/notch_quad.spice | Hand-written top that wires the four leaves |
| layout/ | Magic Tcl scripts of the leaves and the top, the GDS post step, the own rule script, the layout plot |
| rtl/nq_sleep.sv | Sleep controller |
| tb/ | Its self-checking bench and reset test (Icarus) |
| flow/ | Its stock OpenROAD flow on ihp-sg13g2 (flow/run.sh) |
| model/ | The error-and-noise model and its command bench (`python3 -m model.bench`) |
| benches/ | ngspice benches, one a figure group, with the shared fixtures (lane drivers of kit MOS, followers or centred two-stage drivers) and the loop cut |
| nqmeas/ | Measurements that the benches call after ngspice (THD, bilinear fit, phase margin, settling, bandwidth, feedthrough) |
| char/ | Device characterisation (`make char`) |
| crossings/ | Runs outside sign-off: corner crossings (`make crossings`, doc/crossings.md) and every lane with mismatch at the five corners (`make lanes`, doc/lanes.md) |
| tools/ | Schematic writer, datasheet plots, burst table, controller netlist to SPICE, logic bench runner, offset split (`tools/offset_split.sh`) |
| signoff/ | The sign-off configurations, the locked limits and the pending list |
| doc/ | Design notes, the review table, the datasheet, plots |
| tests/ | pytest tests, their inputs in tests/cases/, and planted faults in tests/faults/ |
