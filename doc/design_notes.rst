Design notes
============

These notes explain how the first cut of notch-quad was sized and what went wrong on the way. "Schematic" means
the leaf netlists that xschem writes, with the kit's models and the estimated wire loads of benches/wires.inc;
nothing is laid out yet. Unless a figure names another run, it comes from ``make signoff`` (the sign-off
configuration's benches on the schematic), and currents are the tt operating point at X = Y = 0.

The circuit
-----------

The macro follows the Vgs-squared multiplier of the notch-quad architecture, with three changes that the
thresholds of sg13_lv forced.

* **X enters through one pMOS V-to-I device per FVF, not through two X pairs.** This is the fallback named in the
  architecture (section Budgets). Each FVF's current is K5 (vdd - x - Vtp)^2, so the square root of the current
  is linear in x, and M6 turns it back into a gate voltage with a = sqrt(K5/K6). The X pairs and the FVF node
  could not both close at 1.08 V (see the stack table below).
* **The input common modes come from the macro.** vxcm is the gate voltage of a one-sixth replica of the V-to-I
  device, so an X driver centred on it sets the adder current by the bias and not by the input common mode or the
  thresholds, as the architecture intends. vycm is a one-sixth replica of M6 standing on a 0.175 V rppd drop, so
  the quad gates sit near 0.23 V at zero input at every corner and M6's body effect is copied.
* **Mf's gate is level-shifted.** With Mf's gate on M6's drain, M6's drain is only Vgs(Mf) (0.13 to 0.28 V over
  the corners), below the highest quad gate (about 0.33 V). A long rppd carrying the level-shift sink's 1.6 uA
  lifts the FVF node 0.42 V above Mf's gate. A pMOS source feeds the FVF node with 2.9 uA, so M6 carries the
  V-to-I current (3.6 uA) plus 1.3 uA. A 54 fF MIM bypasses the resistor, and a 24 fF MIM on the FVF node sets
  the loop's dominant pole.

The quad is four separate pMOS of 5.2/1 um (12.4 uA each) in their own well on VS, fed by a 50 uA tail in two
halves behind a series sleep switch. The load block (hand-written schematic) has 33 kOhm of rppd a side in four
interleavable segments, two 80 um2 weak-inversion sinks of 18 uA under a CMFB made of one pMOS pair per load node
on its own 4.5 uA tail, and two 40/0.3 um pMOS followers in their own wells at 14 uA each. The pMOS sources are
units of 4/0.5 um on vbp, 4.6 uA each.

Matched devices are separate instances, never m copies. Junction areas and perimeters come from the kit's
MOS subcircuit, which computes as, ad, ps and pd from w and ng when the schematic leaves them at zero.

The adder gain (Y to gate) is 0.86 to 0.88 and the follower gain 0.984 to 0.986 over the corners (transfer).

Device characterisation
-----------------------

Output of ``make char`` (char/char_mos.py), single devices, copied here.

sg13_lv at |Vds| = 0.6 V, one finger: n L 1 um at W 7 um, n L 2 um at W 4 um, n L 3 um at W 5.2 um, p L 0.5 um at W 4 um, p L 1 um at W 5.2 um. Vt and K (Id = K (Vgs - Vt)^2, K per square) come from the line through the steepest segment of sqrt(Id) against Vgs; Vdsat is the PSP op variable vdss at 0.3 / 1 / 3 uA per square.

.. list-table:: Threshold and K per square
   :header-rows: 1

   * - Corner
     - n L 1: Vt (V), K (uA/V^2)
     - n L 2: Vt (V), K (uA/V^2)
     - n L 3: Vt (V), K (uA/V^2)
     - p L 0.5: Vt (V), K (uA/V^2)
     - p L 1: Vt (V), K (uA/V^2)
   * - tt (1.2 V, 27 C)
     - 0.220, 161.3
     - 0.214, 165.3
     - 0.201, 168.5
     - 0.346, 36.4
     - 0.335, 37.3
   * - ss_cold (1.08 V, 0 C)
     - 0.282, 182.6
     - 0.273, 189.5
     - 0.258, 194.4
     - 0.408, 39.6
     - 0.399, 41.2
   * - ss_hot (1.08 V, 85 C)
     - 0.216, 110.1
     - 0.207, 111.8
     - 0.191, 113.5
     - 0.352, 29.5
     - 0.343, 30.0
   * - ff_cold (1.32 V, 0 C)
     - 0.200, 198.1
     - 0.196, 204.1
     - 0.186, 208.8
     - 0.314, 41.2
     - 0.303, 42.1
   * - ff_hot (1.32 V, 85 C)
     - 0.132, 117.6
     - 0.129, 119.4
     - 0.119, 121.1
     - 0.258, 31.4
     - 0.246, 31.4

.. list-table:: Vdsat at 0.3 / 1 / 3 uA per square
   :header-rows: 1

   * - Corner
     - n L 1: Vdsat (mV)
     - n L 2: Vdsat (mV)
     - n L 3: Vdsat (mV)
     - p L 0.5: Vdsat (mV)
     - p L 1: Vdsat (mV)
   * - tt (1.2 V, 27 C)
     - 114 / 127 / 157
     - 114 / 127 / 157
     - 114 / 127 / 157
     - 132 / 172 / 247
     - 130 / 169 / 243
   * - ss_cold (1.08 V, 0 C)
     - 104 / 116 / 145
     - 104 / 116 / 145
     - 104 / 117 / 145
     - 122 / 162 / 235
     - 120 / 159 / 231
   * - ss_hot (1.08 V, 85 C)
     - 134 / 149 / 185
     - 134 / 150 / 186
     - 134 / 150 / 187
     - 152 / 196 / 277
     - 150 / 193 / 274
   * - ff_cold (1.32 V, 0 C)
     - 105 / 117 / 144
     - 104 / 116 / 143
     - 104 / 116 / 143
     - 123 / 161 / 231
     - 120 / 157 / 227
   * - ff_hot (1.32 V, 85 C)
     - 135 / 149 / 183
     - 134 / 149 / 184
     - 134 / 150 / 184
     - 152 / 193 / 270
     - 149 / 190 / 267

.. list-table:: Body effect
   :header-rows: 1

   * - Corner
     - M6 eta = gmb/gm
     - Follower gmb/gm
     - Follower gain
     - gm/(gm + gds)
   * - tt (1.2 V, 27 C)
     - 0.117
     - 0.185
     - 0.9917
     - 0.9917
   * - ss_cold (1.08 V, 0 C)
     - 0.115
     - 0.178
     - 0.9919
     - 0.9919
   * - ss_hot (1.08 V, 85 C)
     - 0.123
     - 0.195
     - 0.9918
     - 0.9918
   * - ff_cold (1.32 V, 0 C)
     - 0.113
     - 0.182
     - 0.9914
     - 0.9914
   * - ff_hot (1.32 V, 85 C)
     - 0.121
     - 0.200
     - 0.9912
     - 0.9912

M6 is nMOS W 5.2 um L 3 um at 6 uA, diode-connected, source 0.18 V over the bulk. The follower is pMOS W 40 um L 0.3 um at 12 uA with its well on the source, so its gmb sees no signal: the gain from a 1 mV gate step matches gm/(gm + gds).

Stack table
-----------

Worst Vds - Vdsat over the 9 x 9 grid from the transfer bench, in mV. The architecture asks 50 mV everywhere.

.. list-table:: Vds - Vdsat, worst over the grid (mV)
   :header-rows: 1

   * - Device
     - ss_cold
     - ss_hot
     - tt
     - ff_cold
     - ff_hot
   * - Quad tail
     - 98
     - 58
     - 228
     - 389
     - 361
   * - Quad devices
     - 242
     - 205
     - 196
     - 173
     - 128
   * - V-to-I devices (X path)
     - 102
     - 76
     - 273
     - 464
     - 452
   * - FVF followers M6
     - 196
     - 99
     - 97
     - 55
     - -68
   * - Level-shift sinks
     - 122
     - 14
     - 51
     - 48
     - -57
   * - Load sinks
     - 17
     - 8
     - 24
     - 38
     - 15
   * - Output followers
     - 468
     - 406
     - 418
     - 403
     - 326

The tail, the quad, the V-to-I devices and M6 close at both 1.08 V corners. The level-shift sinks close at
ss_cold but have 14 mV at ss_hot, where Mf's gate (their drain) is lowest. The load sinks do not close anywhere:
the model puts Vdsat of any weak-inversion nMOS at 0.11 to 0.15 V, and the lowest load node at full scale sits only
8 to 38 mV above it. Its measured cost was 0.2 to 0.3% load nonlinearity in the load block's own sweep, and the
row stays open. At ff_hot M6 is in triode at the highest gate (see the failures below); the nonlinearity there is
the best of all corners.

With the X pairs of the architecture, the on-side pair device needs its drain (the FVF node) at least Vdsat below
its source, which leaves the FVF node at most about 0.53 V at ss_cold, 1.08 V. The level-shifted FVF node needs
0.47 V or more at the lowest current. The window is 60 mV before the FVF node's own swing of 50 to 100 mV with the
current, so we took the fallback: without a pair tail the V-to-I device allows the FVF node up to about 0.68 V.

Input common modes
------------------

The X and Y drivers must centre their inputs on the macro's vxcm and vycm. Over the five corners vxcm ranges from
0.52 V (ss_cold) to 0.85 V (ff_hot) and vycm from 0.55 to 0.60 V (operating point at X = Y = 0). That spread is the
point of having them: fixed common modes would move the adder current by 0.5 to 1.8 times and M6's drain margin by
twice the threshold spread.

Design failures
---------------

**M6 in triode at every corner with the plain FVF.** First prototype at tt: M6 Vds - Vdsat was -54 mV with Mf's
gate on M6's drain. Cause: sg13_lv nMOS thresholds are 0.12 to 0.28 V, not the 0.45 V that the architecture
assumed, so Vgs(Mf) is lower than the quad gates. Fix: the resistive level shift above.

**M6 still short at ff_hot (open).** Four attempts, transfer bench at the five corners: a 0.36 V shift left
-147 mV at ff_hot; a 0.52 V shift left -37 mV but took the V-to-I margin at ss_hot to 49 mV; moving the quad
gates 50 mV lower gave +23 mV at ff_hot but pushed Mf into deeper triode at the lowest gate and the nonlinearity
to 3.3 to 4.2%; the present shift leaves -68 mV. Cause: the shift is constant while Vgs(Mf) falls by 150 mV from
ss_cold to ff_hot, and the rppd corner moves the shift the wrong way (wcs with the slow MOS). A shift that grows as
Vtn falls is the next step.

**X compression in the adders.** With the V-to-I devices at a small overdrive the low-current side reached weak
inversion at X = 200 mV and the fit residual showed a cubic X term: 2.27% at tt and 3.02% at ss_cold. Fix: a
larger overdrive (smaller W at the same current, M6 longer to keep a): 1.85% and 2.47%.

**Mirror ratios off by up to 30%.** The operating point shows branch currents far from the W ratios: the 4.6/2 um
level-shift sink takes 1.6 uA from a reference of two 10/2 um fingers at 10 uA (2.3 uA by W), the X replica's
2/2 um sink 0.7 uA (1 uA by W), and the 8/2 um feed of the vbp diode 4.6 uA (4 uA), because of the kit's width
dependence and the larger Vds. The level-shift return (6/1.5 um) and sink therefore differ by 1.3 uA, which M6
carries on top of the V-to-I current. Setting them equal by width alone failed: a 8.2 um sink took 3.6 uA and
starved M6 (nonlinearity 6.8%). We kept the tuned sizes and wrote the simulated currents beside the devices; the
next cut builds every mirror from one finger geometry.

**Tail short of margin at ss_hot.** After the changes above the tail had 47 mV of Vds - Vdsat at ss_hot (transfer).
Fix: the Y replica's resistor from 288 to 268 um, which moves the quad gates 10 mV lower: 58 mV. The nonlinearity
rose by about 0.05% and the bandwidth at tt fell from 65 to 54 MHz in the same step (ac bench), because the lowest
gate pushes Mf deeper into triode.

**Active power over the limit.** With the architecture's branch currents the transfer operating point at
X = Y = +200 mV drew 162 uA from vdd plus the 10 uA reference, 206 uW at tt. Fix: three follower units instead of
four, smaller FVF and replica currents, and the vcmr branch at half a unit: 165 uW (supply bench).

**Thin FVF loop margin.** The first loop bench gave 46.7 deg at ff_cold. A larger bypass MIM made it worse
(36.5 deg at 150 fF), because the bypass and Mf's 0.2 pF gate form a lag network that was helping. Fix: a 24 fF
MIM from the FVF node to ground: 51 to 54 deg at every corner. It cost about 10% of bandwidth, and the wake-up at
ss_cold went from 101 to 130 ns because the FVF nodes settle more slowly after the power-down edge (wake bench at
ss_cold with that MIM shrunk to 1 um2 in a scratch copy). The larger level-shift returns below add about 10 ns
through their gate load on vbp.

**Feedthrough close to the limit.** A first 30-sample run at tt gave 4.17 %FS against 4. Switching mismatch on
one block at a time put 3.4 %FS in the adders (V-to-I devices 2.1, level shift 1.9, M6 1.4) and 1.8 in the quad.
Fix: V-to-I devices 4/1.5 um (6 um2) and level-shift returns 6/1.5 um (9 um2): 2.66 %FS.

**CMFB loop read too high by current injection.** The load block's first loop deck injected AC currents into
the sink gate line and the load nodes without cutting the loop. On the whole circuit at tt it read 87.1 deg
against 77.7 deg at a true cut, because the paths are not one-way. Fix: both loop benches cut the loop inside the
leaf (benches/loop_break.py) and use Middlebrook's double injection.

**Accumulators lost between analyses in the benches.** A vector made with ``let`` after an ``op`` belongs to that
analysis' plot and is gone after the next one, so the first transfer deck printed an empty adder gain. Fix: every
accumulator is declared before the first analysis, and the worst-case picks moved to ``nqmeas worst``.

**Load nodes high during wake-up (open).** After the power-down edge the quad current arrives before the sink gate
line settles, and the load nodes rise to about 0.9 V for some tens of ns (load block's wake run with bench current
sources). The 0.35 V limit holds once settled; the stress on the followers and sinks during that time is not
checked yet.

**Load gain lower than budgeted.** The sinks' output conductance (10 to 40 uS) shunts RL, so 26 kOhm gave only
20 kOhm. Fix: 33 kOhm, which gives 22 to 26 kOhm with the sinks.

**CMFB pulling the common mode low.** Two sense devices in parallel on one tail lowered the load common mode by
about 20 mV at full scale through their square-law curvature. Fix: one pair per load node, each on its own unit
tail.

**CMFB mirror pole.** A 10/2 um mirror in the CMFB gave 35 to 47 deg. Fix: 7.5/1.5 um and two 8 x 8 um MIMs from
the tail nodes to the sink gate line as a feedforward zero: 74 to 83 deg on the whole circuit.

**Controller counted twice per clock in d_cosim.** An adc_bridge with in_low below in_high outputs X in the band,
and Icarus takes 0 to X and X to 1 as two rising edges. Fix: in_low equal to in_high on every bridge into the
controller. Icarus's default 1 s time unit is also the d_cosim tick, so mk/logic.mk compiles with a 1 ps unit.

**d_cosim serves one analysis.** An operating point before the burst transient leaves the controller dead ("This
VVP simulation has already run"). The burst bench therefore takes its grid inside the transient, with the macro
held awake ten clocks a point, and fits the bilinear surface to those settled points.

**Singular matrix in the loop benches at ss_hot.** The first operating point of the cut loops needed gmin
stepping and warned of a singular matrix at inner nodes of the load resistors; the loop script refuses such a run.
Fix: a 1 TOhm shunt on every node in those two benches.

**Load node above 0.35 V at the ff, wcs, 0 C crossing (open).** ``make crossings``: 0.357 V. vcmr is a current
into rppd and rises 21% there (wcs resistors, and a larger unit current at 1.32 V) while the cold fast quad gives
the largest swing. A vcmr from a vdd divider of rhigh fixed the crossing (0.320 V) but lowered the load nodes at
1.08 V until the sinks left saturation at ss_hot (nonlinearity 3.7%), so it was not kept. Recorded in
doc/crossings.md and listed in signoff/pending, with the 3.59% nonlinearity at the ss, bcs, 85 C crossing.

**Output offset (open).** The feedthrough bench's 30 samples at tt give an output offset of 9.5 mV sigma, 6.5% of
full scale. A quad gate offset reaches the output with the gain gm(quad) RL, about 2.5, and most of it comes from
M6, the V-to-I devices and the level shift. The specification sets no limit on it, but the product is to hold 3%
untrimmed, so the project keeps an output_offset row and lists it.
