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
 iref ─►┌──────────┐ vbp vbn vbs vbq       ┌──── nq_core ─────┐        ┌────── nq_load ───────┐
 pd   ─►│ nq_bias  ├──────────────────────►│ pMOS tail ─► VS  │        │ RL (rppd) + nMOS sink│
        │          ├─► vcmr ──────────────►│ M1 M3 ─► outp    ├─outp──►│ CMFB holds the load  │
        │          ├─► vxcm, vycm          │ M2 M4 ─► outn    ├─outn──►│ CM at vcmr           │
        └──────────┘  (input CM refs)      │ wells on VS      │        │ pMOS followers       ├─► vop, von
 xp xn ─►┌──────────────────────────┐ g1..g4│                  │        └──────────────────────┘  (200 fF)
 yp yn ─►│ nq_adders: four FVFs, a  ├──────►└──────────────────┘
 fs    ─►│ V-to-I and a buffered    │
         │ level shift each         │
         └──────────────────────────┘
 clk, rst_n, burst ──► nq_sleep (SystemVerilog) ──► pd, fs, ready
```

## Results

Figures from `signoff run signoff/notch_quad.toml` on the extracted whole circuit (the four drawn leaves and the
routes between them, capacitance extracted by signoff) at tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C), ss_hot (1.08 V,
85 C), ff_cold (1.32 V, 0 C) and ff_hot (1.32 V, 85 C). The table by corner is in doc/datasheet.md.

| Figure | Limit | Worst, extracted | Corner | Status |
|---|---|---|---|---|
| Full-scale output | at least 100 mV | 109.5 mV | ff_hot | met |
| Nonlinearity | at most 3 %FS (stretch 2) | 1.42 %FS | ss_cold | met, stretch met |
| Highest load node | at most 0.35 V | 0.336 V | ss_hot | met |
| THD, X 1 MHz 400 mVpp, Y 150 mV | at most -28 dBc | -36.5 dBc | ff_hot | met |
| Bandwidth into 200 fF | at least 40 MHz | 43.0 MHz | ss_hot | met |
| Wake-up to 1% | at most 200 ns | 152 ns | ss_cold | met |
| Power-down current | at most 0.5 uA at ff_hot | 0.229 uA | ff_hot | met for the analog part; controller not counted yet |
| Active power | at most 200 uW at tt | 166 uW | tt | met |
| X feedthrough, mean + 3 sigma of 30 samples | at most 4 %FS | 2.46 %FS | tt | met |
| Ten-burst product against the bilinear fit | at most 3 %FS | 1.00 %FS | ss_cold | met (0.80 %FS at tt) |
| FVF loop phase margin | at least 45 deg | 57.9 deg | ff_cold | met |
| CMFB loop phase margin | at least 45 deg | 83.4 deg | ff_cold | met |
| Model agreement, output noise | at most 3 %, 1 mV rms | | | model not built yet |
| Logic bench, reset test, slack, routing | | | | not built yet |

The project's own rows are in the same run (the lowest load node, the load node and the output offset with
mismatch) and in `signoff/notch_quad_schematic.toml` (Vds - Vdsat of every stack, on the schematic, because the
extracted netlist does not keep the schematic's device names; extraction is of capacitance only, so the DC
operating point is the same). Open items, with their figures, are in signoff/pending: the output offset (12.4 %FS as
mean plus 3 sigma at tt, against 3), M6 and the level-shift sinks short of headroom at ff_hot, the model, the logic
rows and the window with mismatch at the slow corners. Corner crossings outside sign-off are recorded in
doc/crossings.md (`make crossings`): every row holds there.

Only a `signoff run` whose last line is SIGNOFF PASS is signed off; until then the verdict is SIGNOFF OPEN and every
open item is listed in signoff/pending.

## Quick start

On a fresh machine with the kit and tools of the image (ngspice 45, xschem, Magic, Netgen, KLayout, Icarus, Yosys
and `signoff`):

```
make burst      # the main job: ten sleep-and-wake bursts of the whole circuit at typical, printing the products
make layout     # the four leaves and the whole circuit in Magic, GDS under build/layout
make ci         # the tests, the own layout rules, then signoff run on every configuration in signoff/
```

`.ci/run` installs the Python and system packages first and then runs `make ci` (about 15 minutes on 8 cores).
`signoff` is the project's sign-off command and a tool the project needs.

## Ports

Levels are the schematic's operating points at X = Y = 0 over the five corners.

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | One supply for analog and logic |
| iref | input | 0.44 to 0.74 V | 10 uA into two stacked nMOS diodes, from the column reference |
| pd | input | CMOS | 1 sleeps the macro |
| fs | input | CMOS | 1 for the first six clocks after pd falls: boosts the adders' FVF nodes on wake |
| xp, xn | input | vxcm ± 100 mV | X, ±200 mV differential, pMOS gates only |
| yp, yn | input | vycm ± 100 mV | Y, ±200 mV differential, nMOS gates only |
| vxcm | output | 0.51 to 0.87 V (0.68 V at tt) | X common mode for the X driver; a full-size replica of the adders' V-to-I devices |
| vycm | output | 0.46 to 0.59 V (0.54 V at tt) | Y common mode for the Y driver; a full-size replica of the adders' followers |
| vop, von | output | 0.56 to 0.68 V common mode | Differential product into 200 fF a side |
| clk, rst_n, burst | input (logic) | CMOS | 100 MHz lane clock, reset, burst request, launched on the rising clock edge |
| ready | output (logic) | CMOS | High once the product has settled after wake-up |

vxcm and vycm are references: the lane's drivers sense them with at most 100 fF each (the benches load each with
a 100 fF MIM and a MOS follower) and must not draw current from them. The power-down figure holds the analog part
only, because nq_sleep runs in ngspice through d_cosim, which draws no supply current; the controller as kit
standard-cell transistors is still to come (signoff/pending).

## Layout and sign-off

Each leaf is one Magic Tcl script under layout/ (`make layout`), built from the kit's device generators, and the top
script layout/notch_quad.tcl places the four leaves and draws every route between them. layout/gds_post.py adds the
EXTBlock layer that Magic leaves off rppd resistors. doc/layout.png is drawn from the GDS by layout/plot.py.

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/notch_quad.toml | models | every row of the locked limits, on the extracted drawn top |
| signoff/notch_quad_schematic.toml | models | Vds - Vdsat of every stack on the schematic, and the planted circuit fault |
| signoff/notch_quad_top.toml | analog | DRC, LVS and extraction of the whole circuit, one DC row, and the planted layout fault |
| signoff/nq_bias.toml, nq_adders.toml, nq_core.toml, nq_load.toml | analog | each leaf alone: DRC, LVS, extraction and one row |

The main configuration lists the drawn top alone (cell notch_quad, layout build/layout/notch_quad.gds, schematic
build/netlist/notch_quad.spice, the leaves and the hand-written top in one file). A listed parent would hide a listed
child's layout, so the leaves are not listed there; each keeps its own drawn checks in its own configuration.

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
| benches/ | ngspice benches, one a figure group, with the shared fixture (lane drivers of kit MOS) and the loop cut |
| nqmeas/ | Measurements that the benches call after ngspice (THD, bilinear fit, phase margin, settling, bandwidth, feedthrough) |
| char/ | Device characterisation (`make char`) |
| crossings/ | Corner crossings outside sign-off (`make crossings`, recorded in doc/crossings.md) |
| tools/ | Schematic writer, transfer plot, offset split by device group (`tools/offset_split.sh`) |
| signoff/ | The sign-off configurations, the locked limits and the pending list |
| doc/ | Design notes, the review table, the datasheet, plots |
| tests/ | pytest tests, their inputs in tests/cases/, and planted faults in tests/faults/ |
