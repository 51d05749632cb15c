Design notes
============

These notes explain how notch-quad is sized and what went wrong on the way. "Schematic" means the leaf netlists
that xschem writes, with the kit's models; "extracted" means the whole drawn circuit, the four leaves and the routes
between them, extracted by signoff (capacitance only). Unless a figure names another run, it comes from
``make signoff`` and currents are the tt operating point at X = Y = 0.

The circuit
-----------

The macro follows the Vgs-squared multiplier of the notch-quad architecture. The quad is four pMOS of 7.3/1.4 um
(10 uA each, Vov 0.22 V) in one well on VS, fed by a tail of 32 p-units (40 uA) in two halves behind a series sleep
switch. Four flipped-voltage-follower adders form the gate voltages g = y + a x - b:

* **X enters through one pMOS V-to-I device per FVF** (Mv, 4/1.5 um at 3.75 uA), centred on vxcm, the gate of a
  full-size replica of Mv. M6 (5.8/2.5 um) turns the current back into a gate voltage with a = sqrt(K5/K6), about
  0.53.
* **M6 carries exactly the V-to-I current.** Nothing but Mv and M6 draws from the FVF node f, so at low frequency
  M6 carries the V-to-I current whatever Mf's gate voltage gf must be.
* **f is held at vfr by a regulator.** A slow transconductor compares f with vfr and drives Mf's gate gf: an nMOS
  pair (Ma on f, Mb on vfr, 1/1 um) with a tail of about 1 uA on each side and 200 um of rhigh (about 0.5 MOhm)
  between the two sources, whose side currents are mirrored into gf, one pulling up and one pulling down. The
  degeneration sets the transconductance near 1.3 uS, so the regulation crosses over at 4 to 7 MHz; a 73 fF MIM Cl
  from f to gf carries the fast part of the FVF loop, and a 96 fF MIM Cf on f is that loop's dominant pole. gf goes
  wherever Mf needs it, 0.15 to 0.45 V over the corners and the input range, with no level shift and no current
  drawn out of it.
* **Cf returns to vss through 7.8 kOhm of rppd** (Rz, 0.5/15 um), a zero near 210 MHz. The fast loop's crossover
  rises with the adder's current, from 23 MHz in the adder at the low-current end of X to 124 MHz at the other
  end (ff_cold, adder_fast_loop, extracted), faster than its other poles, and the zero keeps that adder's margin;
  the gain margin is 14.3 dB or more over that bench's records at the five corners. A series RC moves no DC level.
* **vfr is the switching point of a replica.** A 5/4 um pMOS from vda, diode-connected, against two stacked 1/4 um
  nMOS diodes: vfr sits where the pMOS current equals the stack's. Two nMOS thresholds against one pMOS threshold
  cancel the process spread, and their temperature slopes cancel too, so vfr is 0.65 to 0.68 V at every corner of
  1.08 V (ss_cold, ss_hot, and ff at 85 C) and rises by about half the supply step (0.74 V at tt, 0.83 to 0.85 V at
  1.32 V; operating points of the schematic at the five corners and the four crossings). That is the middle of f's window: M6 needs f above the highest gate plus its Vdsat and 50 mV, about
  0.58 V at worst, and the V-to-I device needs f below vda less its Vdsat at 8 uA and 50 mV, about 0.76 V at 1.08 V.
* **Mf is 3.5/0.5 um**, a quarter of its old width, so gf stays at 0.15 V or more at ff_hot, where the
  regulator's pull-down mirror must stay near saturation.
* **A wake boost** of 4 p-units into each f node is switched on while fs is high (seven clocks after the pd edge).
* **The load** is 21 kOhm of rppd a side in four interleaved segments, with two 40/2 um weak-inversion sinks (7 uA)
  under CMFB. vcmr is the middle of the load window: a stacked edge replica of the sinks (Mt over Mb, which tracks
  their Vdsat) plus a drop over Rh fed by 3 p-units and by half a unit of the shift reference, a share that does
  not follow rppd. Two 40/0.3 um pMOS followers in their own wells carry 11.25 uA each into the 200 fF next stage.
* **A sink-line boost** of 6 p-units into the sinks' gate line, through an nMOS switch on fs, brings the sinks up
  with the quad current on wake.

Every bias mirror is whole units of one finger a polarity: an n-unit is a 2/1 um nMOS finger (1.25 uA), a p-unit a
1/0.5 um pMOS finger (1.25 uA). iref (10 uA) flows through two stacked diodes of eight n-units, and the upper one
(vbc) cascodes the n mirrors whose drains sit far from the reference's Vds (the vbp feed, the X replica's sink, the
copy of the shift reference). Matched devices are separate instances, never m copies. The V-to-I replica and the M6
replica are full-size copies of Mv and M6, finger for finger.

The adder gain (Y to gate) is 0.87 to 0.88 and the follower gain about 0.986 over the corners (model bench,
extracted); the X gain a is 0.53 to 0.58 (nq_adders' own row, extracted at tt, ss_cold and ff_hot).

Load window
-----------

Every load node must stay between the sinks' Vdsat plus 50 mV and the 0.35 V ceiling, at full scale and at every
corner. The sinks run in weak inversion, where the kit's Vdsat is about 4.5 kT/q (0.10 V at 0 C, 0.13 V at 85 C)
whatever their size, so the window is 0.15 to 0.35 V cold and 0.18 to 0.35 V hot. Two things close it.

* **A lighter load current in the sinks.** The load common mode is the quad's side current less the sinks', times
  RL. With the quad at Vov 0.22 V (10 uA a device) and RL of 21 kOhm, the resistors carry 13 uA of the 20 uA a side
  and the sinks 7 uA (they carried 18 of 25 uA in the first cut). Their gm and their share of the offset fall with
  it.
* **vcmr in the middle of the window.** The window's centre rises with temperature (the floor is PTAT) but must not
  follow rppd: full scale grows with RL, so a vcmr that also grows with RL pushes the top node out at wcs. vcmr is
  the drain of a stacked replica of the sinks (Mt over Mb, both weak inversion), which tracks their Vdsat, plus a
  drop over Rh. Rh is fed by three p-units, whose drop follows rppd, and by half a unit of the shift reference,
  (vdd - Vgs)/Rv, whose drop over Rh does not. The mix was chosen from the five corners and the four crossings.

.. list-table::
   :header-rows: 1

   * - Corner
     - Full scale (mV)
     - Lowest node (V)
     - Highest node (V)
     - Sinks' Vds - Vdsat (mV)
   * - tt
     - 137.7
     - 0.176
     - 0.316
     - 59
   * - ss_cold
     - 157.9
     - 0.157
     - 0.317
     - 50
   * - ss_hot
     - 129.6
     - 0.207
     - 0.338
     - 70
   * - ff_cold
     - 136.0
     - 0.164
     - 0.302
     - 56
   * - ff_hot
     - 114.5
     - 0.206
     - 0.322
     - 69

Full scale and the sinks' margin from transfer and headroom on the schematic, the load nodes from the extracted
transfer (the same, since extraction is of capacitance only). The crossings
keep every row (doc/crossings.md). With mismatch the window is not wide enough at the slow corners (design review,
R20): it is full at ss_hot above and ss_cold below, and the full-scale spread of 1.38:1 over the corners, which
follows rppd (±10%) and the mobility's temperature coefficient, leaves no room to move vcmr.

Stack table
-----------

Worst Vds - Vdsat over the 9 x 9 grid from the headroom bench (``signoff run signoff/notch_quad_schematic.toml``,
schematic), in mV. The project asks 50 mV everywhere.

.. list-table::
   :header-rows: 1

   * - Device
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Quad tail
     - 260
     - 117
     - 88
     - 434
     - 410
   * - Quad devices
     - 171
     - 221
     - 158
     - 151
     - 87
   * - V-to-I devices
     - 191
     - 166
     - 131
     - 237
     - 193
   * - FVF followers M6
     - 233
     - 166
     - 119
     - 338
     - 299
   * - Load sinks
     - 59
     - 50
     - 70
     - 56
     - 69
   * - Output followers
     - 433
     - 488
     - 448
     - 400
     - 349

The FVF node f sits at vfr, which leaves M6 119 mV and the V-to-I devices 131 mV at their tightest corner, ss_hot.
Each regulator runs balanced: the smaller half of its pair carries at least 0.486 of the pair's current at every
grid point and corner (regulator_balance, 0.25 asked), so it is far from the rail at which the old f-node buffer
lost f. The level-shift sinks' headroom row went with the sinks, and this balance row stands in its place. The
margins of the regulator's own devices are not rows, and a 50 mV row on them would miss: in weak inversion their
Vdsat is about 0.1 V, and at the ends of the 11 x 11 grid Ma keeps at least 40 mV (ss_hot) and the pull-down mirror
Meb sits at the edge of saturation at ff_hot (-4 mV), where gf is lowest, which only shifts f by a few mV (scratch
grid on the schematic, inputs centred).

Input common modes
------------------

The X and Y drivers centre their inputs on vxcm and vycm. vxcm ranges from 0.51 V (ss_cold) to 0.87 V (ff_hot) and
vycm from 0.46 to 0.59 V. The benches' single-stage followers put X within 0.6 mV of vxcm but Y 8 mV (tt) to 22 mV
(ff_hot) above vycm; the lanes bench drives both from two-stage followers of kit MOS without mismatch, within 0.2
mV, so its rows judge the lane as the datasheet asks it to be driven. Moving the X common mode 15 mV low or high
moves full scale by -1.6 and +1.7% at tt and by -1.7 and +1.8% at ss_cold; vdd 10 mV low moves it by 0.04% at tt and
0.02% at ss_cold when the drivers track vxcm (``make xcm-tolerance``, extracted). In the first cut the X gain moved
1.4% per 10 mV, because M6 carried 1.3 uA that did not follow the X replica; now M6 carries exactly the V-to-I
current and what remains is the V-to-I device's own departure from square law.

Output offset
-------------

``tools/offset_split.sh`` runs the feedthrough bench's 30 fixed-seed samples at tt on the schematic with the kit's
mismatch off (mm_ok=0) outside one device group at a time; signoff computes the figures.

.. list-table::
   :header-rows: 1

   * - Group
     - Offset sigma (mV)
     - Sigma (%FS)
   * - FVF followers M6
     - 3.03
     - 2.17
   * - Quad
     - 2.44
     - 1.78
   * - Regulators of the FVF nodes (pair, tails, Rd, mirrors, reference)
     - 1.97
     - 1.42
   * - Load sinks M1, M2
     - 1.89
     - 1.37
   * - V-to-I devices
     - 1.70
     - 1.24
   * - Output followers and their sources
     - 1.35
     - 0.97
   * - Load resistors
     - 0.55
     - 0.40
   * - FVF sinks Mf
     - 0.07
     - 0.05
   * - CMFB, quad tail, bias block
     - under 0.01
     - under 0.01
   * - All
     - 5.39
     - 3.91

The first cut's split (design review, R17) put 4.7 mV in the sinks and 3.8 mV each in M6 and the level-shift sinks,
9.5 mV in all. The sinks now carry 7 uA instead of 18 uA and the quad has twice the area. The regulators hold f at
vfr within their own offset, which reaches the output through the V-to-I devices' output conductance and M6's, as
the old buffers and level shift did (2.22 mV in the split before the regulators). The groups add as the sum of
squares to about the whole. These are 30 samples a group, so each sigma is known to about 13%; the draws of every
sample moved when the adders' device list changed, so the step from the previous split (3.84 mV in all) is partly
that of the estimate. M6 keeps 14.5 um2, because larger M6 devices put enough gate capacitance on the quad gates to
take the FVF loop under 45 deg (failures below). With every device mismatched the feedthrough bench gives the
output offset in signoff/pending (extracted). No group reaches 3 %FS by size alone: the quad and M6 would need about
ten times their area, which the gates' capacitance and the FVF loop don't allow. An offset-storing mode at wake is
the step after the specification is built.

Wake-up
-------

pd falls, iref reaches the stacked diodes and vbn, vbc, vbs, vbp and vbq come up in 20 to 40 ns. The X and Y
replicas, at full size, bring vxcm and vycm to within 1% of their steps with 100 fF of lane load on each: vxcm in 32
to 45 ns after the pd edge and vycm, which rises from 0 V through the M6 replica and its rppd, in 76 to 129 ns
(wake bench at the five corners, extracted, read from its record of the two pins). Both settle before ready rises.
While fs is high (seven clocks from the controller) two boosts run: 4 p-units into each FVF node, whose slowest adder
(about 1 uA at X = +200 mV) alone takes 150 ns to charge, and 6 p-units into the load sinks' gate line, about 1 pF,
which the CMFB tails alone took 60 ns to raise while the quad current already flowed. The FVF nodes of the
high-current adders overshoot to near vdd while vycm is still low and M6 is off; each regulator then brings its f
back to vfr, and the product undershoots by 5 to 8% before it settles. The extracted circuit wakes in 129 to 166 ns
(slowest at ff_hot and ss_cold) and no load node passes its settled highest value (wake bench at the five corners,
extracted). vcmr still overshoots to 0.46 to 0.57 V, more than 20 mV over its settled level for 14 to 17 ns; with
the sink-line boost it no longer reaches the load nodes.

The model
---------

model/ composes block runs made inside the circuit at each corner (``python3 -m model.bench``, the bench model of
the main configuration): the adders' gates g1 to g4 over a 17 x 17 grid of X and Y (interpolated, because a cubic
missed by 1.1 mV at ff_hot where M6 leaves saturation), the quad's drain currents against its gates with its drains
held at rest (K, threshold, a two-term departure from square law and channel-length modulation, solved on the shared
source node), the load and followers under a differential test current with the quad in place, the pole into 200 fF
from that run's AC response, and .noise of the whole circuit at X = Y = 0. The same bench runs the whole circuit at
X = Y = +200 mV and prints the model's full scale against it. Figures from ``signoff sim`` of the bench at each
corner, extracted:

.. list-table::
   :header-rows: 1

   * - Corner
     - Full scale, model / transistors (mV)
     - Error (%)
     - a
     - Y gain
     - RL (kOhm)
     - Pole (MHz)
     - Noise to 40 MHz (uV rms)
   * - tt
     - 138.51 / 137.78
     - 0.53
     - 0.546
     - 0.878
     - 18.90
     - 70.7
     - 1091
   * - ss_cold
     - 159.26 / 158.01
     - 0.79
     - 0.532
     - 0.877
     - 20.54
     - 67.0
     - 1058
   * - ss_hot
     - 130.24 / 129.67
     - 0.44
     - 0.577
     - 0.868
     - 21.16
     - 60.8
     - 1230
   * - ff_cold
     - 137.36 / 136.10
     - 0.92
     - 0.529
     - 0.884
     - 17.13
     - 79.6
     - 1004
   * - ff_hot
     - 115.46 / 114.56
     - 0.78
     - 0.582
     - 0.876
     - 17.68
     - 72.4
     - 1213

The noise is an estimate from .noise (ngspice has no periodic noise analysis), integrated from 1 kHz to 40 MHz at
rest; at tt the density is 108 nV/sqrt(Hz) at 1 MHz and rises to about 180 nV/sqrt(Hz) from 10 MHz up. The rise is
the FVF nodes' regulators: between the regulation's crossover and the fast loop's, a noise current into gf returns as
M6 current with a gain of about Cf/Cl (design failures of the fourth step). A 0.5/20 um rppd gives 13.06
nV/sqrt(Hz) at 27 C, its 4kTR, so the kit's resistors make noise in .noise. The .noise run needs the sparse solver:
KLU, which the configurations select for the long transients, aborts it. ``make model-records`` writes the
linearity surface and the two-tone spectra (doc/model_records.md).

The model's THD is lower than the transistors'. The THD bench gives -55.8 to -71.2 dBc at 1 MHz (extracted), where
the adders with a level-shifted FVF node gave -36.5 to -46.9 dBc: the FVF node now holds still below the
regulation's crossover. At 5 MHz it is -29.5 to -31.6 dBc (a copy of the THD bench at 5 MHz, extracted, the five
corners): above that crossover f swings with X as before, and the distortion that grows with frequency (design
review, R26) is not mended. The model holds only the static transfer and one pole, so its intermodulation figures
are a lower bound.

The controller
--------------

nq_sleep is checked in Icarus by tb/nq_sleep_tb.sv against a reference model of the pd, fs and ready protocol at
every clock and after each input change: a burst high through reset, a burst shorter than WAKE_CYCLES then a long
one, a burst toggling every clock, reset in the middle of a wake, and a fixed-seed random sequence, at
WAKE_CYCLES:FAST_CYCLES of 24:7 (the product's), 20:0, 31:30 and 32:1; no failure. tb/nq_sleep_reset_tb.sv finds no
unknown output after reset. Through the stock OpenROAD flow (flow/run.sh, about 50 s) it is 22 cells with 5 flops,
routed with no violation; with rst_n and burst launched 300 ps after the rising clock edge and a 5% derate, the worst
setup slack is 4.26 ns and the worst hold slack 0.140 ns over the slow and fast corners.

For the power-down figure (design review, R10 and R12) ``make cells`` synthesises nq_sleep with Yosys onto the kit's
standard cells (20 cells, five flops with asynchronous reset) and tools/cells_spice.py writes it as a subcircuit of
the kit's cell netlists; a read-back checks that pd comes from one NAND of rst_n and burst, that gclk comes from one
OR of clk and pd and that only the flops sit on gclk. The supply bench runs it on a supply of its own at every
corner with the clock running, and the main configuration lists the kit cells with the kit's layout, so they are
simulated extracted. At ff_hot the power-down current is 0.398 uA: 0.201 uA of the macro and 0.197 uA of the
controller (supply bench, ``make signoff``). That leaves 102 nA under the limit. A scratch deck of the controller
alone, with the cells unextracted, split its 0.204 uA then: the cells leak 0.170 uA, the clock through the OR gate
adds 16 nA and the two output inverter pairs 12 nA. At tt the power-down current is 0.043 uA. Awake, the controller
draws 14.4 uW at tt, which the active power counts. ``make burst-cells`` runs the
burst bench once at tt with these transistors in place of d_cosim: 0.770 %FS against 0.770 %FS with d_cosim, the
ten settled products within 1 uV of each other.

Device characterisation
-----------------------

Output of ``make char`` (char/char_mos.py), single devices, copied here.

sg13_lv at a Vds of 0.6 V in magnitude, one finger: n L 1 um at W 7 um, n L 2 um at W 4 um, n L 3 um at W 5.2 um, p L 0.5 um at W 4 um, p L 1 um at W 5.2 um. Vt and K (Id = K (Vgs - Vt)^2, K per square) come from the line through the steepest segment of sqrt(Id) against Vgs; Vdsat is the PSP op variable vdss at 0.3 / 1 / 3 uA per square.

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

Rows still open, and the attempts on each
-----------------------------------------

Each row below stays in signoff/pending with its best figure. The attempts were run on the schematic in scratch
copies of the leaves, at the five corners unless named; none was kept.

**Output offset (-12.0 to +12.0 %FS as mean -/+ 3 sigma of 30 samples at tt, extracted; 3 %FS asked).** With the
draws of the netlist before Rz it is -8.0 to +9.2 %FS, with the level-shifted adders its upper side was 8.4 %FS, and
12.4 %FS with the same offset devices before the sink-line boost: new devices change the draws of every sample, and
the estimate from 30 samples moves that much (fifth step). (1) The first
cut: 20.2 %FS.
(2) The sinks' share cut from 72 to 35%, the quad at 10 um2, M6 at 14.5 um2, the level-shift devices out of M6's
current: 10.3 %FS on the schematic, 12.4 %FS extracted. (3) Larger M6: the FVF loop fell under 45 deg. The split
by device group (above) leaves no group that reaches 3 %FS by area within the loop's margin; an offset-storing mode
at wake is the step beyond sizing.

**The load window with mismatch at the slow corners (design review, R19 and R20).** The lanes bench's 30 samples at
ss_hot, inputs centred, put the highest load node at 0.360 V (2 of 30 over 0.35 V; ``make lanes``, extracted; 0.353
V and 4 of 30 with the draws of the netlist before Rz); the sinks' nominal margin at ss_cold is 50 mV; full scale
stays at 106.2 mV or more in every sample at ff_hot. The
attempts below were made on the level-shifted adders, with the feedthrough bench (3 of 30 over 0.35 V at ss_hot,
0.358 V at worst, schematic).

1. vcmr 10 mV lower (Rh 37 um): highest node 0.347 V in 30 samples at ss_hot, but the sinks' margin at ss_cold
   falls to 43 mV.
2. RL 5% lower and vcmr 5 mV lower (load segments 19.2 um, Rh 39 um): highest node 0.3496 V at ss_hot, sinks
   50.6 mV at ss_cold, full scale at ff_hot 105.3 mV, which puts more mismatch samples under 100 mV.
3. Rh fed by a plain p-unit in place of the shift reference's copy (Rh 37.5 um, same vcmr at tt): highest node
   0.374 V at ss_hot, 17 of 30 samples over 0.35 V.

The window is full at the five corners: the sinks' Vdsat in weak inversion grows with temperature, the swing for
100 mV of full scale is fixed, and any step of the common mode gives at one slow corner what it takes at the other.

**Output noise over the 1 mV stretch goal (1004 to 1230 uV rms, model, .noise estimate, extracted; 820 to 974 uV
before the regulated FVF nodes).** A stretch row: printed, it gates nothing. Each regulator puts the current noise of
its tails and mirrors into gf, and between the regulation's crossover (4 to 7 MHz) and the fast loop's (about 100
MHz) the FVF turns a current into gf into M6 current with a gain of about Cf/Cl, 1.3 here. Every lever that cuts it
slows the wake, because the regulator's current is also what brings gf back against Cl after the wake boost. Runs on
the schematic (noise at the five corners) and on copies of the extracted wake deck, with seven fast clocks:

1. Cl 9 x 9 um and 11 x 11 um with the tails kept: noise 830 to 1073 and 754 to 976 uV, wake 174 to 220 and 193
   to 313 ns.
2. Output mirrors and the n mirror at half current (L 4 um), tails of a whole n-unit: 766 to 957 uV, wake 142 to
   238 ns.
3. Tails at a quarter of an n-unit (L 4 um): 888 to 1153 uV, wake up to 207 ns; with Cl 8 x 8 um 806 to 1050 uV
   and wake up to 200 ns. Extra tails switched in while fs is high made the wake longer, not shorter.

The tails at twice the unit length (about 1 uA) are kept, which took the noise from 1134 to 1439 uV with whole
units down to the figure above. A regulator whose output current grows with its error (class AB), so that the wake
needs no standing current, is the step if the stretch goal is wanted.

Design failures of the fifth step
---------------------------------

**The fast loop through Cl had 43 deg at ff_cold.** The adder_loop bench cuts at the regulator's input, where the
FVF's own loop (f, Cl, gf, Mf, g, M6, back to f) stays closed inside the probe, so its row read the regulation
alone. Held at AC by 1 MH and 1 F on Ma's gate and cut at Mf's gate (adder_fast_loop), the fast loop had 43.3 deg at
116 MHz at ff_cold (extracted) and 39.2 to 45.6 deg over the five corners (schematic), in the adders that carry the
most current: their crossover rises with the current faster than the loop's other poles. Tried first (schematic,
five corners):

1. Mf degenerated by 3 or 5 kOhm: 55.2 deg at ff_cold with 5 kOhm, but gf rises with the drop and the wake at ff,
   1.08 V, 85 C went from 155 to 189 ns (3 kOhm) and 211 ns (5 kOhm), where the extracted circuit read 195 ns.
2. Mf at 3.5/1 or 2/1 um: 48.9 and 51.2 deg at ff_cold, with the median crossover down from 73 to 57 and 54 MHz.

Fix: Rz, 7.8 kOhm of rppd in series with Cf, a zero near 210 MHz that leaves every DC level as it was: 56.6 to 66.0
deg at the five corners, 56.8 and 57.9 deg at ff, 1.08 V, 85 and 0 C, and 56.0 deg at worst over 30 mismatch samples
at ff_cold and at ff_hot (a scratch row with samples, ``signoff sim``, extracted). At ff, 1.08 V, 85 C the wake at
the four quadrant corners went from 173 to 197 ns to 175 to 176 ns (copies of the wake bench, extracted); the
bandwidth at ss_hot fell from 57.3 to 51.9 MHz, because the response peaks less, and the noise estimate from 1286 to
1230 uV rms.

**The fast loop's bench first stopped on its own record.** Closed through Cl, the loop's gain falls towards zero
at low frequency (+90 deg at 10 kHz), and the margin reader refused a gain that is not positive and above 1 at the
lowest frequency. Fix: ``nqmeas loop --from-peak`` reads the first fall after the gain's peak, where it must be
positive.

**Rz's first draw broke M2.d and sat 0.5 um low.** The generator's Metal2 head pads are 0.133 um2 (0.144 um2 asked),
and the script halved Rz's length as an integer, which put its pSD onto the ring's. Fix: 0.36 x 0.45 um pads over
both heads, and the length halved as a real.

**The mismatch figures moved with the draws, not with Rz.** The kit draws each device's mismatch in netlist order,
and with Rz drawn Magic listed four other devices of the top in a new order, so every sample's draws moved: the
output offset read -12.0 to +12.0 %FS where it read -8.1 to +9.2, and 2 of 30 lanes at ss_hot put a load node over
0.35 V (0.360 V at worst) where 4 did (0.353 V). With the extracted netlist's devices put back in their former order
and the four Rz last, the feedthrough bench gives -8.0 to +9.2 %FS and the lanes bench at ss_hot 0.353 V with 4 of
30 over (scratch copy, ``signoff sim``, extracted): Rz moves neither figure, and the open rows carry the present
draws.

Design failures of the fourth step
----------------------------------

**Lanes latched at the fast corners with mismatch.** With 30 samples, inputs centred, 3 lanes at ff_hot (worst
26.5 %FS) and 7 at ff, 1.08 V, 85 C (worst 6.9 %FS) missed 3 %FS (lanes bench, extracted). Mf's gate sat near
0.07 V at ff_hot, where the level-shift sink below it left saturation; the current it lost against its source went
into the f-node buffer, whose one-unit tail could not take it, and at the low-current end of X the adder held a
second state with f near ground. f itself was Mf's Vgs plus the shift, so M6 was 32 mV short at ff_hot and 81 mV at
the low-supply crossing whatever the shift (eight attempts on the shift and Mf, none kept). Fix: each f is regulated
to vfr through Mf's gate, with nothing drawn out of gf, so f no longer carries Mf's threshold: the worst lane is
2.07 %FS at ff_hot and 2.19 %FS at the crossing, M6 keeps 119 mV and the V-to-I devices 131 mV.

**The FVF node's level followed the reference's process corner.** A lone nMOS or pMOS sensor of f put f within
50 mV of one edge of its window at the 1.08 V corners (the pMOS reference is low at ss, the nMOS one high at
ss_hot). The switching point of a pMOS against two stacked nMOS diodes cancels both spreads: vfr is 0.65 to 0.68 V
at every 1.08 V corner.

**A loop cut at Mf's gate read 331 deg.** With the regulator and Cl both running from f to gf, the part of the adder
that stays closed when Mf's gate is cut is a positive loop, and the return ratio there has a right-half-plane pole.
The first regulator, an undegenerated pair, also crossed at 21 MHz with -42 deg when cut at its input. Fix: the loop
bench cuts at the regulator's input Ma, where only the fast loop through Cl stays closed, and 0.5 MOhm of rhigh
between the pair's split tails sets the regulation's crossover to 4 to 7 MHz: 54 to 71 deg (extracted). The fast loop,
which that cut leaves closed, was measured alone only in a scratch copy (fifth step).

**The regulators' offset moved f by 38 mV sigma.** Mirror devices of 1/0.5 um (p) and 2/1 um (n) mismatched by a few
percent of 1.3 uA, and over 1.6 uS that is tens of mV at f. Fix: p mirrors at L 2 um, the n mirror at 2/2 um and the
tails at L 2 um: 24 mV sigma (30 samples at ss_hot, X = Y = 0, schematic).

**The wake at ss_cold took 207 ns with six fast clocks.** The low-current FVF nodes had not reached vfr when fs fell,
and the regulators then had to pull gf down against Cl while f crept up at 1 uA. Boosts of 6 and 8 p-units helped
ss_cold and slowed the fast corners, where f overshoots further and the regulators must bring it back. Fix: fs high
for seven clocks (FAST_CYCLES 7): 116 to 165 ns (wake bench, extracted).

**KLU reported singular matrices in the loop benches.** The repeated operating points of the AC runs warned of a
singular matrix at a PSP noise node at ss_hot (adder loop) and at ff, 1.08 V, 85 C (CMFB loop), which the loop
script refuses; the sparse solver gives none. Fix: ``.option sparse`` in both loop decks.

**Magic wrote rhigh like rppd.** Its GDS carries neither EXTBlock nor the nSD that the kit's decks use to tell rhigh
from rppd, and the two cannot be told apart in the GDS. Fix: the layout script labels each rhigh segment, and
layout/gds_post.py adds EXTBlock and nSD over the labelled bodies and removes the labels.

**Rule and coupling faults of the first adder layout.** Mf's single-finger gate pad and the reference's gate bar
were under the Metal2 and Metal3 minimum areas (widened). gf of adder 1 coupled 0.69 fF to fsb along the west block
(a vdd line between them: 0.07 fF), and each gf 0.42 fF to the shared vfr track (Mf moved up: 0.18 fF).

**The longer tails overlapped their neighbours.** At L 2 um the tails left 0.2 um of diffusion space to the n mirror
and their drains missed the Metal4 tail lines. Fix: each tail sits midway between its mirror neighbours (0.32 um
gaps) and is placed from its tail line.

Design failures of the third step
---------------------------------

**The wake overshoot was blamed on vcmr.** The fourth review put the load node's excursion on wake (up to 0.41 V
extracted) down to vcmr's overshoot. A 30 x 30 um MIM on the edge replica's drain removed the overshoot (vcmr rose
monotonically) but left the load node's peak at 0.39 V at ff_cold (wake bench, schematic), and holding the quad tail
off while fs is high made it 0.42 V and the wake 130 ns at ss_cold. The waveforms showed the cause: the sinks' gate
line was at 0.05 to 0.13 V of its 0.2 V when the quad current arrived, and the adders' gates reached 0 V for some ns
while their FVF nodes charged, so one load node took most of the tail. Fix: the sink-line boost (2, 4 and 6 p-units
tried; 6 keeps every node at its settled highest value at all five corners on the schematic).

**The model missed by 1.6%.** Its quad law was first fitted with drains that moved with the load, and the load slope,
measured with the quad attached, counted the quad's drain conductance a second time. Fix: the quad is fitted with its
drains held at rest and channel-length modulation in its law, and the load is fitted to the whole current into its
nodes: 0.4 to 0.9% at the five corners.

**The second planted circuit fault, first drawn in the layout, was caught by LVS.** Load segments drawn 16.2 um
long took full scale at ff_hot to 92.6 mV on the extracted circuit, but signoff's LVS compares the merged rppd length
of each side and failed first, which the layout fault already covers. Fix: the same slip is planted in the
schematic, where the full-scale row catches it.

**The sink-line boost's switch broke Metal2 spacing as drawn by the generator.** The kit generator's 1/0.13 um nMOS
has short, staggered source and drain strips: its Metal2 gate pad came 0.175 um from a strip (0.21 um needed) and
the Via2s sit 0.2 um off centre. Fix: the gate pad stays on Metal1 and the vias follow the strips
(layout/nq_load.tcl).

**The model's decks stopped at the hot corners.** With the configuration's KLU the DC sweeps reported singular
matrices at the off wake-boost nodes, and with the sparse solver the first operating point went singular at the
load resistors' inner nodes at the hot corners. Fix: the decks select the sparse solver and a 1 TOhm shunt on every
node, as the loop benches do.

**The clock gate's hold check read 10.4 ns.** OpenSTA took the OR gate's inferred hold check against the rising edge
a cycle before the launch. Fix: a -1 hold multicycle through the gate's sleep input, so the check is against the
launching edge (0.32 ns at the fast corner).

**The burst bench stopped with the controller's transistors.** With KLU it reported 'timestep too small' at
8.57 us at tt, on ngspice's default of 10 Newton iterations a time point. Fix: itl4=50 in the burst-cells run's
copy of the configuration (a 1 TOhm shunt also served, but adds current).

**The supply bench's operating point failed at ss_cold.** With the cells in place the operating point had the
macro asleep, where the extracted circuit's matrix is singular; d_cosim's had pd low. Fix: the controller's supply
rises over the first nanosecond, so the operating point holds the macro awake as before.

**The sleep operating point at ss_cold converges only by ngspice's transient fallback (open).** In the wake bench
on the extracted circuit both gmin stepping and source stepping fail at ss_cold, and ngspice finds the sleep state by
a transient, which signoff notes; on the schematic source stepping converges. The bench then sleeps 100 ns before
the edge, and vxcm and vycm reach their sleep levels in it. The node that makes the matrix hard is not traced; the
earlier step's schematic behaves the same, so the sink-line boost did not bring it.

**Counter unknown at start in simulation.** A bench that held reset from time zero left the counter unknown until the
first burst, because the RTL clears it on a rising sleep; a flop's reset is level-sensitive in silicon. The benches
start their inputs unknown and assert reset at 1 ns, as a power-up does.

Design failures of the second step
----------------------------------

**A replica split into fingers no longer matched its device.** To save power the V-to-I and M6 replicas were drawn
at two thirds, as narrower single devices and then as two of three fingers. Both moved vxcm and vycm enough to take
the V-to-I margin at ss_hot to -4 mV and the nonlinearity to 5 %FS (transfer at the five corners): the kit's
threshold depends on the finger width. Fix: the replicas are exact copies of Mv and M6, finger for finger.

**n mirrors ran 13 to 31% high.** A 4/2 um nMOS at 0.75 V of Vds carried 31% more than its diode at 0.25 V, and a
2/4 um one 13% (device sweep at the five corners); the pMOS units were within 1%. Fix: the iref diode is stacked,
and the upper diode (vbc) cascodes every n mirror whose drain sits far from the diode's Vds.

**A lone nMOS switch starved iref at ss_cold.** With the stacked diodes the iref pin sits at 0.56 to 0.74 V, and a
4/0.13 um nMOS switch with 0.52 V of gate drive passed too little: full scale fell to 25 mV at ss_cold. Fix: an
nMOS and a pMOS switch in parallel. A 1/1 um nMOS, tried against leakage, failed the same way.

**A pMOS switch in the vbp feed broke ss_cold.** Put there to cut 30 nA of leakage asleep, its source sat at vbp
(0.58 V at ss_cold), so it throttled the feed and every pMOS current (full scale 87 mV, nonlinearity 38%). It was
removed; the buffer tails got a switched source instead, and power-down is 0.22 uA at ff_hot.

**The FVF loop fell to 24 deg.** With the larger quad (10 um2) and M6 (37 um2) on the gates and the buffer in the
level shift, the adder loop's second pole came down to its crossing (adder_loop at tt). Smaller M6 (14.5 um2), a
shorter Mf (14/0.5 um, a quarter of the gate capacitance) and Cf of 64 fF gave 48 to 53 deg. A larger bypass Cl made
it worse again (44 deg), as in the first cut.

**The level shift tracked the wrong way at the crossings.** A shift reference of rhigh (to save length) moves 25%
with the resistor corner against rppd's 10% in Rl, so at ss MOS with bcs resistors the shift grew and the V-to-I
devices went 25 mV into triode (nonlinearity 3.2 %FS). Fix: Rv is rppd like Rl, so only vdd and Vtn move the shift.

**The low-current FVF node took 150 ns to charge on wake.** At X = +200 mV one V-to-I device carries 1.5 uA, and
its f node (about 0.2 pF) charged at 7 mV/ns after the references came up; wake at ss_cold was 250 ns. Fix: the fs
boost. Four clocks of fs came too early (the references were still rising), eight too long (the f nodes then settle
back slowly); six gave the best wake at every corner.

**vycm held at vdd asleep made the wake slower.** So that vycm would not start from zero, a pull-up held it at vdd
asleep. The M6 gates then started high and their Cgd kicked the f nodes below ground; wake at ss_cold went from
174 to 242 ns. Removed.

**The f-node buffer ran unbalanced (design review, R18).** It sourced the shift current itself, so one side of its
pair carried 5 to 15 times the other, and its offset followed rppd and mismatch (f sigma 28 to 49 mV; 8.9 %FS
nonlinearity in one seed at a crossing). Fix: the shift current has its own source on vbq, a cascoded copy of the
shift reference, and the pair is equal.

**A stale top cell in the layout.** The top script loaded the previous run's notch_quad.mag and placed a second set
of leaves over the first; the own rule script found it as 39 M2.e and 6 M3.e violations. Fix: the script deletes
the old cell first.

**Dummy strips left open.** The via procedure of nq_load stepped by two strips, so every other dummy strip was
unconnected; LVS found it. Fix: one call a strip.

**Magic writes rppd without EXTBlock.** The kit's LVS then finds no resistor. layout/gds_post.py adds the layer
around every rppd body of every GDS that the build writes (its tests are in tests/test_gds_post.py).

**Kit generator traps met in the layout.** With ``conn_gates 1`` at L of 0.42 um or more the Metal2 gate bar sits
0.15 um from the source and drain strips; with it off, gate pads under L of about 0.72 um are below the Metal2
minimum area. The 0.5/0.13 um devices get source and drain Metal2 0.12 um from the gate pad. Magic's own DRC flags
the TopMetal1 tab of each MIM (MIM.e) that the kit's KLayout deck passes; signoff judges with the deck.

**Active power at 194 uW.** With the boosted replicas, the f-node buffers and 11-unit followers, the supply bench
gave 193.9 uW at tt against 200. Fix: followers at 9 p-units (11.25 uA), CMFB tails at 3, a one-unit buffer tail
once the shift current had its own source: 166 uW (supply at tt, extracted). The bandwidth at ss_hot fell from
about 52 to 43 MHz extracted; it is the figure with the least margin.

**vcmr followed the resistor corner and temperature too far.** A stacked replica of W/L ratio 16 put vcmr 20 mV
above the window's centre at ss_hot and 20 mV below at ff_cold (highest load node 0.354 V at ss_hot). Ratios of 8, 4
and 2 lowered its temperature slope; an rppd drop fed only by p-units still moved vcmr with rppd, the wrong way,
because full scale moves with RL too. Fix: ratio 2, and a share of Rh's current from the shift reference, whose
drop over Rh does not follow rppd (transfer at the five corners and the four crossings).

**The vbq line slowed the extracted wake to 194 ns.** On the extracted circuit the wake at ss_cold was 194 ns
against 141 ns on the schematic. Removing the coupling capacitors line by line in the extracted deck showed vbq's
wiring (its 8 fF to the fs inverter's output above all) as the cause, 38 ns of it. Fix: twice the current in the vbq
diode, fsb on Metal5 away from vbq in the adders, and vbq between quiet columns in the top: 152 ns.

**Rows of the extracted circuit were labelled as schematic.** The benches drove pd and fs through the kit's
inverter cell, which has no layout here, and signoff then reported every row of those benches "on the schematic".
Fix: the fixture's own inverter of two kit MOS (lane_inv).

**The burst bench took 23 minutes on the extracted circuit.** The extracted netlist has about 2,000 elements and
1,800 coupling capacitors. With ngspice's KLU solver (``klu`` in the configurations' options) it took 3.5 minutes
at ff_hot, with the same figures to the printed digit.

Design failures of the first cut
--------------------------------

**M6 in triode at every corner with the plain FVF.** First prototype at tt: M6 Vds - Vdsat was -54 mV with Mf's
gate on M6's drain. Cause: sg13_lv nMOS thresholds are 0.12 to 0.28 V, not the 0.45 V that the architecture
assumed, so Vgs(Mf) is lower than the quad gates. Fix: the resistive level shift above.

**M6 still short at ff_hot (closed in the fourth step).** Four attempts, transfer bench at the five corners: a 0.36 V shift left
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

**Load nodes high during wake-up (closed by the sink-line boost of the third step).** After the power-down edge the quad current arrives before the sink gate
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

**Load node above 0.35 V at the ff, wcs, 0 C crossing (met now: 0.329 V at most over the crossings).** ``make crossings``: 0.357 V. vcmr is a current
into rppd and rises 21% there (wcs resistors, and a larger unit current at 1.32 V) while the cold fast quad gives
the largest swing. A vcmr from a vdd divider of rhigh fixed the crossing (0.320 V) but lowered the load nodes at
1.08 V until the sinks left saturation at ss_hot (nonlinearity 3.7%), so it was not kept. Recorded in
doc/crossings.md and listed in signoff/pending, with the 3.59% nonlinearity at the ss, bcs, 85 C crossing.

**Output offset (first cut).** The feedthrough bench's 30 samples at tt give an output offset of 9.5 mV sigma, 6.5% of
full scale. A quad gate offset reaches the output with the gain gm(quad) RL, about 2.5, and most of it comes from
M6, the V-to-I devices and the level shift. The specification sets no limit on it, but the product is to hold 3%
untrimmed, so the project keeps an output_offset row and lists it.
