# notch-quad datasheet

notch-quad is a four-quadrant analog multiplier macro for the multiply-accumulate lane of an edge inference
accelerator, on IHP SG13G2 with sg13_lv MOS at 1.08 to 1.32 V and 0 to 85 C. It multiplies a differential
activation X by a differential weight Y, each ±200 mV, and drives vop - von, about 3.5 V⁻¹ · X · Y at typical
(138 mV at X = Y = +200 mV), into 200 fF a side. A sleep controller, nq_sleep, powers it down between bursts and
raises ready once the product has settled. The circuit is the flipped-voltage-follower Vgs-squared multiplier of Low
Power CMOS Analog Multiplier (sections II.A to II.C), carried to this kit. The macro is 118.7 x 181.2 um.

![Layout of the whole circuit](layout.png)

Every figure below names the run that made it and whether it comes from the extracted layout, the schematic or the
model. "Extracted" is the whole drawn circuit, the four leaves and the routes between them, with the kit's models
and the capacitance that signoff extracts.

## Ports

Levels and impedances are from `signoff sim signoff/notch_quad.toml ports` at the five corners (extracted, awake,
X = Y = 0); impedances at 10 kHz, input capacitances at 1 MHz.

| Port | Direction | Level | Impedance, load | Function |
|---|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | | One supply for the macro |
| iref | input | 0.44 to 0.74 V | 10 to 13 kOhm | 10 uA from the column reference into two stacked nMOS diodes |
| pd | input | CMOS | gates only | 1 sleeps the macro |
| fs | input | CMOS | gates only | 1 for the first seven clocks after pd falls: boosts the FVF nodes and the load's sink line |
| xp, xn | input | vxcm ± 100 mV | about 110 fF a pin, gates only | X, ±200 mV differential |
| yp, yn | input | vycm ± 100 mV | about 70 fF a pin, gates only | Y, ±200 mV differential |
| vxcm | output | 0.51 to 0.87 V | 25 to 30 kOhm; at most 100 fF, no DC load | X common mode for the lane's X driver |
| vycm | output | 0.47 to 0.59 V | 69 to 87 kOhm; at most 100 fF, no DC load | Y common mode for the lane's Y driver |
| vop, von | output | 0.55 to 0.67 V common mode | 3.3 to 4.3 kOhm; 200 fF a side | Differential product |

nq_sleep, synthesised apart from the macro, has these ports:

| Port | Direction | Function |
|---|---|---|
| clk | input | 100 MHz lane clock |
| rst_n | input | Reset, active low; launched on the rising clock edge |
| burst | input | 1 while the lane needs the product; launched on the rising clock edge |
| pd | output | The macro's pd: the sleep state, high while rst_n or burst is low |
| fs | output | The macro's fs: high for FAST_CYCLES (7) clocks after burst rises |
| ready | output | High WAKE_CYCLES (24) clocks after burst rises, until burst falls |

## Using the macro in a lane

Feed 10 uA into iref. Centre xp and xn on vxcm, and yp and yn on vycm, each input ±100 mV about its reference, from
drivers that sense the references through a gate (at most 100 fF a pin) and draw no current from them. Load vop and
von with the next stage, 200 fF a side. Drive pd and fs from nq_sleep (the benches put one kit-MOS inverter stage
between them and the macro), clock nq_sleep with the lane clock and raise burst while the lane needs products.
Read the product after ready rises; before that the output is not valid and may swing past full scale (wake
figure below). When burst falls, pd rises at once and ready falls.

Later work tiles eight lanes into a shared current-summing column; this datasheet covers one macro.

## Electrical characteristics

From `signoff run signoff/notch_quad.toml`, extracted, at tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C), ss_hot (1.08 V,
85 C), ff_cold (1.32 V, 0 C) and ff_hot (1.32 V, 85 C), with wcs passives at ss and bcs at ff. Minimum and maximum
are over the five corners, typical is tt.

| Figure | Unit | Limit | Min | Typical | Max | Worst corner |
|---|---|---|---|---|---|---|
| Full scale, X = Y = +200 mV | mV | at least 100 | 114.6 | 137.8 | 158.0 | ff_hot |
| Nonlinearity, from the best bilinear fit | %FS | at most 3 (stretch 2) | 0.99 | 1.07 | 1.31 | ss_cold |
| Nonlinearity, inputs centred, 11 x 11 grid | %FS | (project) | 1.12 | 1.19 | 1.51 | ff_hot |
| Highest load node | V | at most 0.35 | 0.302 | 0.316 | 0.338 | ss_hot |
| Lowest load node | V | at least 0.10 (project) | 0.157 | 0.176 | 0.207 | ss_cold |
| THD, X 1 MHz 400 mVpp, Y 150 mV | dBc | at most -28 | -71.2 | -71.2 | -55.8 | ff_hot |
| -3 dB bandwidth into 200 fF, X = 0, Y = +200 mV | MHz | at least 40 | 51.9 | 65.1 | 76.4 | ss_hot |
| Wake-up to 1% | ns | at most 200 | 128.5 | 133.6 | 166.5 | ff_hot |
| Ten-burst product against the bilinear fit | %FS | at most 3 | 0.70 | 0.77 | 0.94 | ff_hot |
| FVF loop phase margin: the regulation, cut at the regulator's input Ma | deg | at least 45 | 54.7 | 66.0 | 71.2 | ff_hot |
| FVF loop phase margin: the fast loop through Cl alone, the regulator held at AC | deg | at least 45 (project) | 56.6 | 61.7 | 66.0 | ff_hot |
| CMFB loop phase margin | deg | at least 45 | 83.5 | 85.6 | 91.1 | ff_cold |
| Model full scale against the transistors | % | at most 3 | 0.44 | 0.53 | 0.92 | ff_cold |
| Output noise to 40 MHz, model, .noise estimate | uV rms | at most 1000 (stretch) | 1004 | 1091 | 1230 | ss_hot |

| Corner | Full scale (mV) | Nonlinearity (%FS) | THD (dBc) | Bandwidth (MHz) | Wake (ns) | Burst (%FS) |
|---|---|---|---|---|---|---|
| tt | 137.8 | 1.07 | -71.2 | 65.1 | 133.6 | 0.77 |
| ss_cold | 158.0 | 1.31 | -61.2 | 61.6 | 163.6 | 0.89 |
| ss_hot | 129.7 | 1.18 | -58.8 | 51.9 | 128.5 | 0.85 |
| ff_cold | 136.1 | 0.99 | -60.3 | 76.4 | 155.7 | 0.70 |
| ff_hot | 114.6 | 1.23 | -55.8 | 62.9 | 166.5 | 0.94 |

The nonlinearity rows are the largest deviation from the least-squares bilinear fit of the grid: the transfer bench
fits 9 x 9 points at 50 mV steps, with a Y driver that sits 8 mV (tt) to 22 mV (ff_hot) above vycm; the lanes bench
fits 11 x 11 points at 40 mV steps with X and Y centred on vxcm and vycm within 0.2 mV (`signoff sim` of the lanes
bench at the five corners without mismatch). The
burst figures are against the bilinear fit of the burst bench's own grid, with the same Y driver as the transfer
bench. The bandwidth is measured at X = 0 and Y = +200 mV; it falls toward the ends of the X range, to 31.0 to 37.2
MHz with X held at ±200 mV (a copy of the ac bench, extracted). Above 1 MHz the distortion grows: at 5 MHz the THD is
-29.5 to -31.6 dBc (a copy of the THD bench, extracted).

With 30 fixed-seed mismatch samples and the inputs centred, the worst lane's nonlinearity is 2.20 %FS at ff_hot and
2.32 %FS at ff, 1.08 V, 85 C (lanes bench, in the sign-off run). doc/lanes.md gives the five corners (`make
lanes`): every lane within 2.27 %FS and 106.2 mV of full scale or more, but 2 of 30 samples at ss_hot put a load
node over 0.35 V (0.360 V at worst), which stays open. At tt only,
with 30 samples of the feedthrough bench: X feedthrough at Y = 0 is 2.07 %FS as mean plus 3 sigma (limit 4 %FS);
the highest load node over all samples is 0.338 V; the output offset at X = Y = 0 is -12.0 to +12.0 %FS as mean -/+
3 sigma, against the project's own 3 %FS, which it does not meet (design notes, Rows still open). Every mismatch
figure is an estimate from 30 draws, and a layout change that reorders the extracted devices deals new draws to all:
with the draws of the netlist before Rz the same benches give -8.0 to +9.2 %FS of offset and 4 of 30 load nodes
over 0.35 V, at 0.353 V (design notes, fifth step). On wake no load
node passes its settled highest value (0.338 V at most, ss_hot).

The stack margins (Vds - Vdsat of every device over the input grid) are rows of
`signoff/notch_quad_schematic.toml`, on the schematic: every stack keeps its 50 mV at every corner, the load sinks
with the least (50 mV at ss_cold).

![DC transfer at typical](transfer_tt.png)

![Output spectrum at typical](thd_tt.png)

![AC response into 200 fF](ac.png)

![Wake-up](wake.png)

The plots come from `make plots` (tools/plot_datasheet.py over bench runs of `signoff sim`, extracted): the transfer
grid and the THD spectrum at tt, the AC response at the five corners, and the wake at tt and ss_cold. In the wake
plot pd falls at 100 ns with X = Y = +200 mV; the product overshoots before it settles, which is why the lane waits
for ready.

## Model

A Python model (model/) composes block runs made inside the extracted circuit at each corner: the adders' gates
against X and Y, the quad's drain-current law with its drains held, and the load and followers under a test current
with their pole into 200 fF. Its full scale agrees with the transistors' within 0.44 to 0.92 % over the five corners
(limit 3 %). Output noise at X = Y = 0 from .noise, integrated from 1 kHz to 40 MHz, is 1004 to 1230 uV rms (worst at
ss_hot), an estimate that misses the 1 mV stretch goal: the regulators of the FVF nodes add their current noise
above a few MHz (design notes, Rows still open). The long records are the model's (doc/model_records.md, `make
model-records`): the deviation from the bilinear fit on a 41 x 41 grid, at most 1.08 %FS at tt, and the two-tone
spectrum below. The model holds the static transfer and one pole only, and the transistors' distortion grows with
frequency above 1 MHz, so the model's intermodulation is a lower bound.

![Two-tone spectrum from the model](model_twotone.png)

## Input common modes and their tolerance

A driver that sets the X common mode 15 mV off vxcm moves full scale by 1.6 to 1.8% (tt and ss_cold); a 10 mV
supply droop, which vxcm follows, moves it by under 0.1% (`make xcm-tolerance`, extracted). Asleep, vxcm rises toward
vdd - |Vtp| and vycm falls to 0 V. With 100 fF on each pin, from pd's fall to within 1% of its step, vxcm settles in
32 to 45 ns and vycm, fed through the M6 replica, settles last, in 76 to 129 ns (wake bench at the five corners,
extracted, read from its record of the two pins); both settle before ready rises.

## Timing

| Event | Time |
|---|---|
| pd falls to the product within 1% | 129 to 166 ns over the corners, extracted, with fs high for seven clocks |
| burst rises to ready (nq_sleep) | 24 clocks, 240 ns at 100 MHz |
| burst rises to fs falling (nq_sleep) | 7 clocks, 70 ns |
| burst falls to pd and ready | at once (asynchronous) |

The fast clocks are what bring the wake under 200 ns: with six of them it was 207 ns at ss_cold (design notes). nq_sleep is checked in Icarus against a reference model of this
protocol at every clock (tb/nq_sleep_tb.sv), passes a reset test with no unknown output, and goes through the stock
OpenROAD flow on IHP SG13G2: 22 cells, routed with no violation, worst setup slack 4.26 ns and hold slack 0.140 ns
over the slow and fast corners with a 5% derate, with rst_n and burst launched 300 ps after the rising clock edge
(`signoff run signoff/notch_quad.toml`, benches logic_bench, logic_reset and logic_flow).

## Power

From the supply bench of `signoff run signoff/notch_quad.toml` and `signoff sim` of the same bench at the other
corners, extracted; the controller is nq_sleep synthesised onto the kit's standard cells and simulated as their
transistors with the kit's layout extracted, clock running at 100 MHz.

| State | Corner | Macro | Controller | Total | Limit |
|---|---|---|---|---|---|
| Awake, X = Y = +200 mV | tt | 165.8 uW (with the 10 uA reference) | 14.4 uW | 180.3 uW | at most 200 uW at tt |
| Awake, X = Y = +200 mV | ff_cold, ff_hot | 194.0, 193.4 uW | 18.0, 18.7 uW | 212.0, 212.2 uW | |
| Awake, X = Y = +200 mV | ss_cold, ss_hot | 139.3, 140.7 uW | 11.5, 11.6 uW | 150.8, 152.3 uW | |
| Asleep, 100 clocks | ff_hot | 0.201 uA | 0.197 uA | 0.398 uA | at most 0.5 uA at ff_hot |
| Asleep, 100 clocks | tt | 0.031 uA | 0.012 uA | 0.043 uA | |

Asleep, the controller's clock passes one OR gate held high by the sleep state, so no flop toggles; at ff_hot its
share is mostly the leakage of its 20 cells.

## What changed from the published 0.9 V design, and why

Low Power CMOS Analog Multiplier (section III) reports its design at 0.9 V in a 0.18 um process with 10 kOhm loads:
0.7% linearity error, 1.8% THD and 31.8 uW. Four things did not carry over to sg13_lv at 1.08 to 1.32 V.

**Thresholds.** The sg13_lv nMOS threshold is 0.13 to 0.28 V and the pMOS one 0.30 to 0.41 V over the corners
(`make char`, single devices; design notes, Device characterisation). In the FVF adder of section II.B the feedback
device Mf's gate sits on M6's drain; with so low an nMOS threshold that node leaves M6 in triode (Vds - Vdsat of
-54 mV at tt in the first prototype). Mf's gate is therefore driven by a slow regulator that holds the FVF node at
the switching point of a pMOS against two nMOS diodes, whose process and temperature spreads cancel, so the node no
longer depends on Mf's threshold. At signal frequencies a capacitor still couples the node to Mf's gate, and 7.8 kOhm
under the node's capacitor to ground keeps that fast loop's margin where its crossover rises with the adder's current.

**Departure from square law.** The cancellation of section II.A assumes Id = K(Vsg - |Vtp|)². At a 1.4 um quad
length and 0.22 V of overdrive the model's fit of the extracted quad gives Id = K Vov² (1 + c1 Vov + c2 Vov²) with
c1 = 0.82 /V and c2 = -0.56 /V² at tt, 15% above square law at the operating point; shorter devices depart further.
With L = 1.4 um the nonlinearity is 0.99 to 1.31 %FS over the corners against the paper's 0.7%. The V-to-I devices
that replace section II.C's input stage run at 0.17 V of overdrive for the same reason: at lower overdrive the
low-current side reached weak inversion and the nonlinearity was 3.0% at ss_cold.

**Headroom.** At 1.08 V the stack of V-to-I device, M6, quad and tail leaves tens of mV per device beyond the 50 mV
that each keeps: with the FVF node held between their needs, the V-to-I devices keep 131 mV and M6 119 mV at their
tightest corner, ss_hot (headroom bench, schematic). The quad sources share one pMOS tail instead of the supply, so the quad current no longer follows
the supply.

**Loads.** The paper's 10 kOhm resistors drive nothing. Here 21 kOhm of rppd a side (17 to 21 kOhm effective, model)
with weak-inversion sinks under common-mode feedback keep the load nodes between the sinks' Vdsat plus 50 mV and
0.35 V (highest 0.338 V, extracted), and pMOS followers drive the 200 fF next stage at 52 MHz or more.
The supply, the references and the 200 fF stage raise the power from 31.8 uW to 180.3 uW at typical, the controller included.

| Published design | notch-quad | Reason |
|---|---|---|
| Quad sources at VDD | One shared pMOS tail, quad well on VS | The quad current would follow the 1.08 to 1.32 V supply |
| X through an input stage into each adder | One pMOS V-to-I device per adder, centred on vxcm | The adder current is set by the bias at every corner |
| Mf's gate on the FVF node | Mf's gate driven by a regulator that holds the FVF node at a replica's level | Low nMOS thresholds leave M6 in triode otherwise, and the node must not follow Mf's threshold |
| Fixed Y common mode | Y centred on the macro's M6 replica vycm | M6's drain margin would fall by twice any fall in Vtn |
| Short-channel quad | Quad L 1.4 um at 0.22 V overdrive | The square-law cancellation is the linearity |
| 10 kOhm loads, no buffer | 21 kOhm rppd, sinks under CMFB, pMOS followers into 200 fF | Gain, a bounded load window and the next stage |
| Always on | Sleep controller, power gating, wake boosts on fs | The lane sleeps between bursts |
