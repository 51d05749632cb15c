# notch-quad

notch-quad is a four-quadrant analog multiplier macro for the multiply-accumulate lane of an edge inference
accelerator, on IHP SG13G2 with sg13_lv MOS only, for 1.08 to 1.32 V and 0 to 85 C. It multiplies a differential
activation X by a differential weight Y, each ±200 mV, and drives the product differentially into a 200 fF next
stage. It is the flipped-voltage-follower Vgs-squared multiplier: four FVF adders form the gate voltages
y + a·x of a quad of saturated pMOS, the quad currents are summed into two rppd loads held low by common-mode
feedback, and two pMOS followers buffer the load nodes. A bias block fed by a 10 uA column reference powers the
macro and switches it off between bursts, and a small SystemVerilog controller sequences sleep and wake-up.

```
 iref ─►┌──────────┐ vbp vbn vcmr        ┌──── nq_core ─────┐        ┌────── nq_load ───────┐
 pd   ─►│ nq_bias  ├──────────────────────►│ pMOS tail ─► VS  │        │ RL (rppd) + nMOS sink│
        │          ├─► vxcm, vycm          │ M1 M3 ─► outp    ├─outp──►│ CMFB holds the load  │
        └──────────┘  (input CM refs)      │ M2 M4 ─► outn    ├─outn──►│ CM at vcmr           │
 xp xn ─►┌──────────────────────────┐ g1..g4│ wells on VS      │        │ pMOS followers       ├─► vop, von
 yp yn ─►│ nq_adders: four FVFs,    ├──────►└──────────────────┘        └──────────────────────┘  (200 fF)
         │ a pMOS V-to-I each        │
         └──────────────────────────┘
 clk, rst_n, burst ──► nq_sleep (SystemVerilog) ──► pd, fs, ready
```

## Results

Figures from `signoff run signoff/notch_quad.toml` on the schematic (transistors, kit models, estimated wire
loads) at the five corners tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C), ss_hot (1.08 V, 85 C), ff_cold (1.32 V, 0 C)
and ff_hot (1.32 V, 85 C). No block is laid out yet. The table by corner is in doc/datasheet.md.

| Figure | Limit | Worst on the schematic | Corner | Status |
|---|---|---|---|---|
| Full-scale output | at least 100 mV | 124.6 mV | ff_hot | met |
| Nonlinearity | at most 3 %FS (stretch 2) | 2.60 %FS | ss_cold | met (stretch missed) |
| Highest load node | at most 0.35 V | 0.304 V | ss_hot | met |
| THD, X 1 MHz 400 mVpp, Y 150 mV | at most -28 dBc | -36.3 dBc | ss_cold | met |
| Bandwidth into 200 fF | at least 40 MHz, extracted | 50.2 MHz | ss_hot | schematic only; no layout yet |
| Wake-up to 1% | at most 200 ns | 130 ns | ss_cold | met |
| Power-down current | at most 0.5 uA at ff_hot | 0.191 uA | ff_hot | met for the analog part; controller not counted yet |
| Active power | at most 200 uW at tt | 165 uW | tt | met |
| X feedthrough, mean + 3 sigma of 30 samples | at most 4 %FS | 2.66 %FS | tt | met |
| Ten-burst product against the bilinear fit | at most 3 %FS | 1.46 %FS | ss_cold | met (1.10 %FS at tt) |
| FVF loop phase margin | at least 45 deg | 51.5 deg | ff_cold | met |
| CMFB loop phase margin | at least 45 deg | 74.0 deg | ff_hot | met |
| Model agreement, output noise | at most 3 %, 1 mV rms | | | model not built yet |
| Logic bench, reset test, slack, routing | | | | not built yet |

The project's own rows (every stack's Vds - Vdsat, the lowest load node, the load node and the output offset
under mismatch) are in the same run; the open ones are listed in signoff/pending. Corner crossings outside
sign-off are recorded in doc/crossings.md.

## Quick start

On a fresh machine with the kit and tools of the image (ngspice 45, xschem, Icarus, Yosys, `signoff`):

```
make burst      # the main job: ten sleep-and-wake bursts of the whole circuit at typical, printing the products
make ci         # the tests, then signoff run on each configuration in signoff/
```

`.ci/run` installs the Python and system packages first and then runs `make ci`. `signoff` is the project's
sign-off command and a tool the project needs; only a run whose last line is SIGNOFF PASS is signed off. Until
then its verdict is SIGNOFF OPEN and every open item is listed in signoff/pending.

## Ports

Levels are the schematic's operating points at X = Y = 0 over the five corners.

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | One supply for analog and logic |
| iref | input | 0.19 to 0.31 V | 10 uA into an nMOS diode, from the column reference |
| pd | input | CMOS | 1 sleeps the macro |
| xp, xn | input | vxcm ± 100 mV | X, ±200 mV differential, pMOS gates only |
| yp, yn | input | vycm ± 100 mV | Y, ±200 mV differential, nMOS gates only |
| vxcm | output | 0.52 to 0.85 V (0.68 V at tt) | X common mode to centre the X driver on; a replica of the adders' V-to-I devices |
| vycm | output | 0.55 to 0.60 V | Y common mode to centre the Y driver on; a replica of the adders' followers |
| vop, von | output | 0.53 to 0.66 V common mode | Differential product into 200 fF a side |
| clk, rst_n, burst | input (logic) | CMOS | 100 MHz lane clock, reset, burst request, launched on the rising clock edge |
| ready | output (logic) | CMOS | High once the product has settled after wake-up |

vxcm and vycm are high-impedance references: the lane's input drivers sense them and must not load them. The
power-down figure holds the analog part only, because nq_sleep runs in ngspice through d_cosim, which draws no
supply current; the controller as kit standard-cell transistors is still to come (signoff/pending).

## Layout of the repository

| Path | What |
|---|---|
| xschem/ | The four leaf schematics. nq_bias, nq_adders and nq_core are typed out by tools/cir2sch.py from xschem/src/*.cir (`make schematics`); nq_load.sch is hand-written |
| spice/notch_quad.spice | Hand-written top that wires the four leaves |
| rtl/nq_sleep.sv | Sleep controller |
| benches/ | ngspice benches, one a figure group, with the shared fixture and estimated wire loads |
| nqmeas/ | Measurements that the benches call after ngspice (THD, bilinear fit, phase margin, settling, bandwidth, feedthrough) |
| char/ | Device characterisation (`make char`) |
| crossings/ | Corner crossings outside sign-off (`make crossings`, recorded in doc/crossings.md) |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| doc/ | Design notes, the review table, the datasheet |
| tests/ | pytest tests, their inputs in tests/cases/, and planted faults in tests/faults/ |
