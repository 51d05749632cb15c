Design notes
============

These notes explain how the first cut of notch-quad was sized and what went wrong on the way. Every figure names
the run that made it. "Schematic" means the leaf netlists that xschem writes, with the kit's models and the
estimated wire loads of benches/wires.inc; nothing is laid out yet.

The circuit
-----------

The macro follows the Vgs-squared multiplier of the notch-quad architecture with three changes that the thresholds of sg13_lv forced.

* **X enters through one pMOS V-to-I device per FVF (the fallback named in the architecture, section Budgets), not through two X pairs.** Each FVF's
  current is K5 (vdd - x - Vtp)^2, so the square root of the current is linear in x, and M6 turns it back into a
  gate voltage with a = sqrt(K5/K6). The X pairs and the FVF node could not both close at 1.08 V (see the stack
  table below).
* **The input common modes come from the macro.** vxcm is the gate voltage of a one-sixth replica of the V-to-I
  device carrying 1 uA, so an X driver centred on it gives every FVF 6 uA at X = 0 at every corner. This keeps the
  architecture's aim that the adder current is set by the bias and not by the input common mode or the thresholds. vycm is
  a one-sixth replica of M6 standing on a 1 uA rppd drop of about 0.18 V, so the quad gates sit near 0.22 V at
  every corner and M6's body effect is copied.
* **Mf's gate is level-shifted.** With Mf's gate on M6's drain, M6's drain is only Vgs(Mf) (0.13 to 0.28 V over
  the corners), below the highest quad gate (about 0.33 V). A rppd of about 200 kOhm carrying 2 uA lifts the FVF node by
  0.36 to 0.46 V over the corners. A pMOS source returns the 2 uA into the FVF node, so M6 still carries exactly the V-to-I current;
  a 54 fF MIM bypasses the resistor, and a 24 fF MIM on the FVF node sets the loop's dominant pole.

The quad is four separate pMOS of 5.2/1 um in their own well on VS, fed by a 48 uA tail in two halves behind a
series sleep switch. The load block (hand-drawn schematic) has 33 kOhm of rppd a side in four interleavable
segments, two 80 um2 weak-inversion sinks under a CMFB made of one pMOS pair per load node on its own 4 uA tail,
and two 40/0.3 um pMOS followers in their own wells at 12 uA each.

Device characterisation
-----------------------

Output of ``make char`` (char/char_mos.py), schematic-level single devices, copied here.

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

Stack table at 1.08 V
---------------------

Worst Vds - Vdsat over the 9 x 9 grid from the transfer bench (schematic, run of the sign-off configuration), in
mV. The architecture asks 50 mV everywhere.

.. list-table:: Vds - Vdsat, worst over the grid (mV)
   :header-rows: 1

   * - Device
     - ss_cold
     - ss_hot
     - tt
     - ff_cold
     - ff_hot
   * - Quad tail
     - 103
     - 63
     - 232
     - 392
     - 365
   * - Quad devices
     - 242
     - 203
     - 195
     - 172
     - 126
   * - V-to-I devices (X path)
     - 127
     - 96
     - 293
     - 481
     - 465
   * - FVF followers M6
     - 179
     - 88
     - 84
     - 43
     - -72
   * - Level-shift sinks
     - 128
     - 20
     - 56
     - 52
     - -53
   * - Load sinks
     - 20
     - 10
     - 27
     - 40
     - 16
   * - Output followers
     - 472
     - 409
     - 421
     - 405
     - 327

The tail, the quad, the V-to-I devices and M6 close at both 1.08 V corners. The level-shift sinks close at
ss_cold but have 20 mV at ss_hot, where Mf's gate (their drain) is lowest; a longer sink is the next step. The
load sinks do not close: the model puts Vdsat
of any weak-inversion nMOS at 0.11 to 0.15 V, and the lowest load node at full scale sits only 10 to 20 mV above
it. The measured cost is small (0.2 to 0.3% load nonlinearity in the load block's own sweep) and the row stays
open. At ff_hot M6 is in triode at the highest gate (see the failures below); the nonlinearity there is the best
of all corners.

With the X pairs of the architecture, the on-side pair device needs its drain (the FVF node) at least Vdsat below its
source, which leaves the FVF node at most about 0.53 V at ss_cold, 1.08 V. The level-shifted FVF node needs
0.47 V or more at the lowest current. The window is 60 mV before the FVF node's own swing of 50 to 100 mV with the
current, so we took the fallback: without a pair tail the V-to-I device allows the FVF node up to about 0.68 V.

Input common modes
------------------

The X and Y drivers must centre their inputs on the macro's vxcm and vycm. Over the five corners vxcm ranges from
0.52 V (ss_cold) to 0.85 V (ff_hot) and vycm from 0.55 to 0.60 V (operating point at X = Y = 0, schematic), which is the point of having them: fixed common
modes would move the adder current by 0.5 to 1.8 times and M6's drain margin by twice the threshold spread.

Design failures
---------------

**M6 in triode at every corner with the plain FVF.** First prototype at tt: M6 Vds - Vdsat was -54 mV with Mf's
gate on M6's drain. Cause: sg13_lv nMOS thresholds are 0.12 to 0.28 V, not the 0.45 V that the architecture assumed, so Vgs(Mf)
is lower than the quad gates. Fix: the resistive level shift above.

**M6 still short at ff_hot (open).** Four attempts, transfer bench at the five corners: a 0.36 V shift left
-147 mV at ff_hot; a 0.52 V shift left -37 mV but took the V-to-I margin at ss_hot to 49 mV; moving the quad
gates 50 mV lower gave +23 mV at ff_hot but pushed Mf into deeper triode at the lowest gate and the nonlinearity
to 3.3 to 4.2%; the final shift (0.39 V at ff_hot) with the gates 10 mV lower leaves -72 mV. Cause: the shift is constant while
Vgs(Mf) falls by 150 mV from ss_cold to ff_hot and the rppd corner moves the shift the wrong way (wcs with the
slow MOS). A shift that grows as Vtn falls is the next step.

**X compression in the adders.** With the V-to-I devices at 0.2 V overdrive the low-current side reached weak
inversion at X = 200 mV and the fit residual showed a cubic X term: 2.27% at tt and 3.02% at ss_cold. Fix: 0.25 V
overdrive (smaller W at the same current, M6 longer to keep a): 1.85% and 2.47%.

**Active power over the limit.** With the architecture's branch currents the transfer operating point at X = Y = +200 mV
drew 162 uA from vdd plus the 10 uA reference, 206 uW at tt. Fix: followers 12 uA (pole still near 140 MHz), FVFs
6 uA, the vcmr, vxcm and vycm branches at 2, 1 and 1 uA.

**Thin FVF loop margin.** The first loop bench gave 46.7 deg at ff_cold. A larger bypass MIM made it worse
(36.5 deg at 150 fF), because the bypass and Mf's 0.2 pF gate form a lag network that was helping. Fix: a 24 fF
MIM from the FVF node to ground; 53 to 55 deg at every corner. It cost about 10% of bandwidth, and the wake-up at
ss_cold went from 101 to 132 ns, because the FVF nodes now settle more slowly after the power-down edge (wake bench
at ss_cold with Cf shrunk to 1 um2 in a scratch copy). The larger level-shift returns below add another 10 ns
through their gate load on vbp.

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

**Singular matrix in the loop bench at ss_hot.** The first operating point of the cut adder loops needed gmin
stepping and warned of a singular matrix at an inner node of the load resistors; the loop script refuses such a
run. Fix: a 1 TOhm shunt on every node in that bench.

**Load node above 0.35 V at the ff, wcs, 0 C crossing (open).** ``make crossings``: 0.358 V, because vcmr is a
current into rppd and rises with the wcs resistors while the cold fast quad gives the largest swing. Recorded in
doc/crossings.md and listed in signoff/pending.

**Feedthrough close to the limit.** A first 30-sample run at tt gave 4.17 %FS against 4. Switching mismatch on
one block at a time put 3.4 %FS in the adders (V-to-I devices 2.1, level shift 1.9, M6 1.4) and 1.8 in the quad.
Fix: V-to-I devices 4/1.5 um (6 um2) and level-shift returns 6/1.5 um (9 um2): 2.61 %FS.

**d_cosim serves one analysis.** An operating point before the burst transient leaves the controller dead ("This
VVP simulation has already run"). The burst bench therefore takes its grid inside the transient, with the macro
held awake ten clocks a point, and fits the bilinear surface to those settled points.

**Output offset (open).** The feedthrough bench's 30 samples at tt give an output offset of 9.3 mV sigma, 6.7% of
full scale. A quad gate offset reaches the output with the gain gm(quad) RL, about 2.5, and most of it comes from
M6, the V-to-I devices and the level shift. The specification sets no limit on it, but the product is to hold 3%
untrimmed, so the project keeps an output_offset row and lists it.
