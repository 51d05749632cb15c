Design review
=============

The notch-quad architecture was reviewed twice by reading before any circuit was drawn, the first cut once more
by reading and by splitting its offset, the closed circuit a fourth time, while its leaves were being drawn, and the
drawn circuit's lanes with mismatch a fifth time. Each finding below is a failing case, with its severity, the fix
that the design took or the reason for none, and the test or run that shows it. The first two tables give the
figures of their time on the schematic; the later sections say where their figures come from.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test and status
   * - R1
     - The published gate list gives the wrong output sign with a pMOS quad.
     - High
     - g1 = yp + a xp, g2 = yn + a xp, g3 = yn + a xn, g4 = yp + a xn; M1 and M3 into outp.
     - transfer prints the sign at the four grid corners: +, -, -, + at all five corners (met). The model's sign is
       not checked yet, because the model is not built.
   * - R2
     - The load node had no window; a node fell out of the sinks' saturation or reached the followers' ceiling.
     - High
     - CMFB on the sinks holds the load common mode at vcmr; one sense pair per load node.
     - transfer: highest node 0.296 to 0.304 V, lowest 0.132 to 0.170 V over the corners (met); cmfb_loop 74 to 83
       deg (met). The sinks' own Vds - Vdsat is 8 to 38 mV (sink_headroom, open).
   * - R3
     - The tail left saturation at ss_hot.
     - High
     - Stack closed at ss_cold and ss_hot with measured thresholds; quad gates centred near 0.23 V.
     - transfer: tail Vds - Vdsat 98 mV at ss_cold and 58 mV at ss_hot (tail_headroom, met).
   * - R4
     - Full scale was budgeted at the load node and missed at the hot corners.
     - High
     - Budget at the pins; RL 33 kOhm to make up the sinks' shunt; followers in their own wells.
     - transfer: full scale 144.9 mV at ss_hot and 124.6 mV at ff_hot (met, against 100); adder gain 0.86 to
       0.88 and follower gain 0.984 to 0.986 printed at every corner. Crossing ss MOS, bcs, 85 C: 119 mV
       (``make crossings``).
   * - R5
     - An X mirror's pole limited the bandwidth.
     - Medium
     - No mirror node in the X path: X drives the V-to-I devices, whose drains are the FVF nodes.
     - ac: 50.2 MHz at ss_hot, 57.4 MHz at ss_cold (schematic; the bandwidth row asks for the extracted layout,
       which does not exist yet, so the row is open).
   * - R6
     - The adder current followed the input common mode and Vtn.
     - High
     - Fallback V-to-I devices, with the X common mode taken from a V-to-I replica (vxcm).
     - supply at tt at X = Y = 0 and at X = Y = +200 mV: 159.7 uW at X = Y = 0 and 164.9 uW at X = Y = +200 mV (met, against 200); transfer and thd at ss_cold met.
   * - R7
     - A switch in the V-to-I drain pushed it out of saturation.
     - High
     - No switch in a signal path; the adders' sleep switch sits in their shared source, the quad's in series with
       the tail.
     - transfer: V-to-I Vds - Vdsat 76 mV at ss_hot; M6 99 mV at ss_hot, -68 mV at ff_hot (m6_headroom, open; see
       case 1 of the second review).
   * - R8
     - The feedthrough budget spent 4% twice and left out the adders.
     - High
     - Quad 5.2 um2, M6 15.6 um2, V-to-I 6 um2, level-shift return 9 um2, each its own instance.
     - feedthrough, 30 samples at tt: 2.66 %FS mean plus 3 sigma (met, against 4).
   * - R9
     - Wake-up was set by the bias lines slewing on the reference current.
     - High
     - Tail Vdsat near 0.15 V at 50 uA; no fs boost needed so far.
     - wake: 111 ns at tt, 130 ns at ss_cold, 104 ns at ss_hot, 110 ns at ff_hot (met, against 200); burst: products within 1.10 %FS at tt and 1.46 %FS at ss_cold of the bilinear fit, sampled the clock after ready (met).
   * - R10
     - The controller's clock while asleep draws 50 times the power-down limit.
     - High
     - The clock reaches the counter through one OR gate with the sleep state.
     - Not run: the supply bench runs nq_sleep in d_cosim, which draws no current; the controller as kit
       standard-cell transistors comes with its netlist (open).
   * - R11
     - ready could rise before the product settled; a burst held through reset was never seen.
     - High
     - WAKE_CYCLES of 24 (240 ns) against a worst wake of 130 ns (at least 20 and 1.2 times the wake, 16 clocks); pd from the burst level; counter held clear.
     - burst: ready after 24 clocks at every corner, products within 1.46 %FS (met). The logic bench's cases come with the controller's bench (open).
   * - R12
     - Power-down current had no leakage budget, and the bench could not see the logic.
     - High
     - Two off devices in series in the tail; vbp held at vdd and vbn at vss asleep.
     - supply: 0.191 uA at ff_hot, analog part only (the logic's share is open, as R10).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test and status
   * - 1
     - M6's drain margin falls by twice any fall in Vtn with a fixed Y common mode, so the adder clips at ff_hot.
     - High
     - Y common mode from an M6 replica (vycm), X common mode from a V-to-I replica (vxcm), Mf's gate lifted by a
       resistive level shift, and the fallback V-to-I in place of the X pairs.
     - transfer at all five corners: M6 Vds - Vdsat 196, 99, 97, 55 and -68 mV (ss_cold, ss_hot, tt, ff_cold,
       ff_hot). Still open at ff_hot (m6_headroom in signoff/pending); the nonlinearity there is 0.6%.
   * - 2
     - The whole circuit is never laid out, so the wiring between the leaves escapes LVS and extraction.
     - High
     - The layout is to be a top-level Magic script that places and routes the four leaves, with DRC, LVS and
       extraction of the whole, and the bandwidth row simulated on that netlist.
     - Not built yet (layout rows in signoff/pending).
   * - 3
     - The sinks' mismatch is out of the budget and swamps the product; the load node moves above 0.35 V.
     - High
     - 80 um2 sinks; the feedthrough run reports the output offset and the load-node extremes in every sample.
     - feedthrough, 30 samples at tt: highest load node 0.322 V in every sample (load_node_mismatch, met); output
       offset 9.5 mV sigma, 20.2 %FS as mean plus 3 sigma (output_offset, open). X feedthrough excludes the static offset.
   * - 4
     - No RL meets both full scale and the load window when resistors and MOS corners cross.
     - Medium
     - Both crossings run by ``make crossings`` and recorded in doc/crossings.md.
     - ss MOS, bcs, 85 C: full scale 119 mV (met), nonlinearity 3.59% (open, listed). ff MOS, wcs, 0 C:
       highest load node 0.357 V (open, listed); vcmr follows rppd and the unit current there.

Third review
------------

The first cut as built was reviewed by reading its netlists, notes and pending list, and its output offset was split
by device group. The findings R13 to R17 changed the architecture (the load window, the references, the level
shift), and the second design step that answers them is described in the design notes. Figures below are from
``make signoff`` and the runs named beside them, on the schematic unless a row says extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test and status
   * - R13
     - The load sinks ran at an inversion coefficient of 1.2 to 1.6 (Vdsat 0.12 to 0.15 V), so the window between
       Vdsat + 50 mV and 0.35 V was narrower than the swing; vcmr followed rppd and the unit current.
     - High
     - Quad Vov cut to 0.22 V and the loads to 21 kOhm a side, so the sinks carry 7 uA instead of 18 uA (40/2 um,
       weak inversion). vcmr is a stacked edge replica of the sinks (PTAT, tracks their Vdsat) plus an rppd drop fed
       partly by a rppd-free copy of the shift reference. Full scale spreads 109 to 154 mV over the corners.
     - transfer and headroom at the five corners: sinks 52 to 73 mV over Vdsat, highest load node 0.336 V (met).
       ``make crossings``: all crossing rows met, sinks at least 70 mV. With mismatch at the slow corners the window
       is still too narrow (R20, open).
   * - R14
     - M6 carried the V-to-I current plus a 1.3 uA difference of two mirrors of different geometry, so the X gain
       followed the X common mode and vdd by about 1.4% per 10 mV.
     - Medium
     - Every bias mirror is whole units of one finger a polarity (n 2/1 um, p 1/0.5 um), cascoded where Vds
       differs. The level-shift return is gone: a unity buffer of the FVF node drives the shift resistor, so M6
       carries exactly the V-to-I current.
     - ``make xcm-tolerance``: full scale moves -1.6/+1.7% at tt and -1.8/+1.9% at ss_cold for the X common mode
       15 mV low/high, and -0.06/-0.07% for vdd 10 mV low (met; tolerance in the datasheet).
   * - R15
     - Asleep, vxcm floated toward vdd less the pMOS threshold and vycm decayed; the benches drove the inputs from ideal E sources.
     - High
     - Both replicas at full size (3.75 uA), so they settle within 30 ns of vbn on wake. The fixture's lane drivers
       are MOS followers with a 100 fF MIM on each reference pin; the burst bench has a 2.5 us sleep before its last
       burst. Holding vycm at vdd asleep was tried and made the wake slower (design notes).
     - wake at the five corners with the MOS drivers: 92 to 152 ns on the extracted circuit; burst at every corner
       within 1.0 %FS (met).
   * - R16
     - The quad tail reached the loads before the sink line, and the load nodes rose to 0.36 to 0.61 V on wake.
     - Medium
     - The sinks now carry a small share of the quad current, and the vbp line and the FVF nodes come up faster
       (smaller p-units, a boost into each FVF node while fs is high for six clocks).
     - wake prints wake_load_max_v: 0.31 to 0.41 V over the corners on the extracted circuit, from a short vcmr
       overshoot (R23, open).
   * - R17
     - Output offset 9.5 mV sigma, 20.2 %FS as mean plus 3 sigma.
     - High
     - Sinks' current share cut from 72 to 35%, quad at 10 um2, M6 at 14.5 um2, the level-shift devices out of
       M6's current; the split by group is in the design notes (``tools/offset_split.sh``).
     - feedthrough, 30 samples at tt: 3.8 mV sigma, 10.3 %FS on the schematic and 12.4 %FS extracted (about half
       the earlier figure); output_offset stays at 3 %FS and listed, as sizing alone cannot reach it.

Fourth review
-------------

The circuit as closed on the schematic (unit mirrors, the buffered level shift, the window-centred vcmr, lighter
sinks and quad, the wake boost on fs, MOS lane drivers in the bench fixture) was reviewed by reading its netlists
and benches and by running the sign-off benches at the five corners. Where a case needed mismatch away from
typical, the transfer deck of the sign-off run was run with the kit's mismatch library of the same corner and fixed
seeds, or, where only zero input and full scale mattered, an operating point at those two inputs for 60 to 300
seeds. All figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 28 25

   * - Case
     - Failing case
     - Severity
     - Fix proposed
     - Test or run that shows it
   * - R18
     - The FVF node f sits at the buffer's input offset plus Is·Rl above Mf's gate. The buffer pair runs unbalanced
       (Ma carries 5 to 15 times Mb's current), and Mb's current is (It − Is)/2, the difference of a bias current
       (It, from iref) and the shift current (Is, (vdd − Vgs)/Rv, which follows rppd's corner). So f follows rppd
       and mismatch: its sigma at X = Y = 0 is 28 mV at ss_hot, 35 mV at tt and 49 mV at ff_cold, and Mb starves to
       7 to 9 nA in 5 of 300 seeds at ff_cold (0.26 uA nominal). At ss MOS, bcs, 1.08 V, 85 C the V-to-I devices
       have 43.6 mV nominally; seed 70 lifts f4 by 130 mV (buffer offset 167 mV against 85 mV, Is 3.27 uA against
       2.87 uA), puts Mv4 86 mV into triode and gives 8.9 %FS nonlinearity and 94.8 mV full scale. Seeds 21, 47
       and 57 give 4.2, 4.1 and 3.9 %FS. At the sign-off corners, 30 seeds each put a V-to-I device at -0.9 mV
       (ss_hot) and -18.7 mV (ss_cold) and M6 at -12 mV (ss_hot), nonlinearity still at most 2.6 %FS. The
       crossings table prints no headroom rows, so neither the 43.6 mV nor M6's -23 mV nominal margin at ff MOS,
       bcs, 1.08 V, 85 C is recorded.
     - High
     - Take the shift current out of the buffer pair: source it into sf from its own copy of the vbs line, so the
       pair runs balanced on its tail and its offset no longer depends on It − Is. Otherwise size the tail for 1 uA
       or more in Mb at ff_cold with bcs rppd. Run the headroom rows with mismatch at ss_hot, ss_cold and the ss,
       bcs, 85 C crossing, and add them to the crossings configuration.
     - transfer deck with the ss mismatch library at ss MOS, bcs, 1.08 V, 85 C, seeds 21, 47, 57 and 70; at
       ss_hot and ss_cold, seeds 1 to 30; at ff_cold, seed 145 (V-to-I margin 16 mV against 222 mV nominal).
       Operating points of 300 seeds at ff_cold and 100 at ss_hot.
   * - R19
     - Full scale at ff_hot is 110.5 mV, under the plan's aim of 115 mV for the hot corners, and the untrimmed
       output offset (4.5 mV sigma at ff_hot) adds to it. Seeds 16 and 47 of 100 give 99.19 and 99.89 mV (offsets
       -12.1 and -11.8 mV). At ff MOS, bcs, 1.08 V, 85 C, 3 of 100 seeds fall below 100 mV, and at ss MOS, bcs,
       85 C, 12 of 100 (some through R18). The full_scale row is judged without mismatch, so no run sees this.
     - High
     - Raise the nominal full scale at ff_hot and ss_hot to 100 mV plus three offset sigmas (about 115 mV) within
       the load window of R20, or lower the offset (the third review's R17). Add a full_scale row with samples at
       ff_hot.
     - transfer deck with the ff mismatch library at ff_hot, seeds 16 and 47 (fs_mv 99.19 and 99.89); operating
       points of 100 seeds at ff_hot and at both hot crossings.
   * - R20
     - The load window does not hold the mismatch spread at the slow corners. At ss_hot the highest load node is
       0.342 V nominally, 8 mV under the 0.35 V limit, because the load common mode (0.278 V) sits 10 mV above the
       window's centre (sinks' Vdsat 0.135 V plus 50 mV, to 0.35 V). The copy of the shift reference into Rh
       (Mq3) runs 30% over its half share there and adds about 4 mV to vcmr. Over 30 seeds, 11 exceed 0.35 V (up
       to 0.361 V, highest node 8 mV sigma). At ss_cold the common mode sits 13 mV below the centre, and 11 of 30
       seeds leave the sinks under 50 mV of Vds − Vdsat (down to 39.5 mV). load_node_mismatch runs at tt only
       (0.337 V).
     - High
     - Centre the load common mode at each corner (about 10 mV lower at ss_hot and 12 mV higher at ss_cold), and
       cut the nodes' common-mode spread (larger CMFB sense pairs and vcmr replica) or the per-node swing. Hold
       load_node_mismatch and a sink-margin row with samples at ss_hot and ss_cold.
     - transfer deck with the ss mismatch library at ss_hot and ss_cold, seeds 1 to 30.
   * - R21
     - signoff fails a pending row under which nothing fails. m6_headroom and sink_headroom are now met at all five
       corners (57.5 mV at ff_hot and 56.0 mV at ss_cold, against 50 mV) but are still in the pending list, so
       ``signoff run`` ends in FAIL. Other entries describe the first cut: output_offset (20.2 %FS, now 10.2 %FS,
       4.75 mV sigma), shift_sink_headroom (now 31 mV at ss_hot, 37 mV at ff_cold and -74 mV at ff_hot),
       stretch_nonlinearity (now at most 1.60 %FS, met), both crossing entries (met now), layout (the four leaves
       are drawn) and layout_rules (the rule script exists).
     - High
     - Remove the two met rows and the entries that are met. Restate the rest with the present figures.
     - transfer at the five corners (both rows met) and feedthrough at tt. ``signoff run`` then fails both pending
       rows; it was not run whole for this table.
   * - R22
     - The wake limit is met only with fs high for about six clocks from the pd edge. At ss_cold the wake is
       209 ns without fs (limit 200 ns), 209 ns with two clocks, 174 ns with four, 119 ns with six and 177 ns with
       twelve: when fs falls, the 5 uA boost leaves each f node and the product needs about 58 ns to settle again.
       The datasheet names no fs pin and tells the lane to drive pd alone, and nq_sleep's own default
       FAST_CYCLES is 4 while the build sets 6.
     - Medium
     - Give fs in the datasheet's ports and usage (high from the pd falling edge for six clocks at 100 MHz) with
       the wake time that goes with it, and make 6 the RTL default. End the boost gently, so that the wake time no
       longer follows the length of fs.
     - wake deck at ss_cold with fs held low and high for 2, 4, 6 and 12 clocks.
   * - R23
     - On wake, Rh's current (Mc2, Mq3) arrives before the edge replica's gate vgr has charged, so vcmr peaks at
       0.60 to 0.74 V 20 to 35 ns after the pd edge (0.25 to 0.29 V settled). The CMFB follows it, and the load
       node reaches 0.370 V at ff_cold, 0.367 V at ss_cold and 0.351 V at tt, above the 0.35 V limit for up
       to 3 ns. This is what remains of the third review's R16.
     - Low
     - Bring the edge replica up ahead of Rh's current (more current in Mc1, or less gate area on vgr), or clamp
       vcmr near vx while fs is high. Make wake_load_max_v a row.
     - wake at the five corners (wake_load_max_v and the vcmr waveform).
   * - R24
     - Several device reasons disagree with the netlist or its operating point at tt. Ms is two n-units of the
       vbs line, not one (2.93 uA against 1.54 uA in Mvs). Rh drops 105 mV, not 83 mV. Mt's W/L is twice Mb's,
       not 16 times. vx sits 35 to 46 mV over the sinks' Vdsat, not 55 mV. Mq1, uncascoded at 0.63 to 0.89 V of
       Vds against Mvs's 0.27 to 0.29 V, carries 26 to 40% more than the shift reference (2.04 against 1.54 uA),
       so Mq3 gets 70% of the reference, not half. The uncascoded buffer tails carry 3.87 uA, and 4.34 uA at ff_hot (Vds 0.46 V against the reference's
       0.20 V), not 3.75 uA. vxcm settles about 30 ns after vbn at ss_cold, not in a few ns.
     - Low
     - Correct the reasons. Cascode Mq1 if its share into Rh is to hold.
     - operating points at tt and ff_hot (bias currents); wake at ss_cold.

The following were checked and showed no fault.

* Power at tt is 172.3 uW at zero input and 177.2 uW at full scale. The power-down current at ff_hot is 0.256 uA
  for the analog part (the controller's share is still open).
* The adder loop has 48.7 to 50.8 deg and the CMFB 81.2 to 91.5 deg at the five corners. The CMFB's DC loop gain
  falls to 16.8 dB at ff_hot, because M10's drain (the sink gate, 0.111 V) is below its Vdsat (0.150 V), which
  leaves the load common mode 11 mV under vcmr.
* No new loop can start in a wrong state. The f-node buffer and the FVF form one negative loop for any level of f,
  and the wake from the settled sleep state at ff_cold starts with f1 at 0 V and f3 at 1.13 V and settles both.
  The shift reference, its copy and the vcmr generator have no loop.
* Wake-up is 104 to 126 ns at the five corners with six fast clocks. The burst bench, with its 2.5 us sleep
  before the last burst, gives 0.88 and 1.00 %FS at ss_hot and ss_cold. THD is -38.5 dBc and the bandwidth
  51.7 MHz at worst.
* Moving the X common mode by ±15 mV changes full scale by -1.6 and +1.7 % at tt and by -1.8 and +1.9 % at
  ss_cold. Moving vdd by ±10 mV, with the drivers tracking vxcm, changes it by 0.07%.
* The fixture's Y follower sits 8 mV (tt) to 22 mV (ff_hot) above vycm, while the X follower is within 0.6 mV.
  With Y exactly on vycm at ff_hot, full scale is 109.3 mV, nonlinearity 1.82 %FS and the quad margin 55 mV. A Y
  common mode 30 mV off either way at ss_hot and ff_hot keeps every row of the specification (the quad margin
  falls to 31 mV at ff_hot with Y low).
* The cascode diode lifts iref to 0.742 V at ss_cold, which leaves the bench's source mirror 122 mV above its
  Vdsat.

Status of the fourth review's findings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

* R18 was fixed as proposed: each adder has its own source of the shift current (4 p-units of the vbq line, a
  cascoded copy of the shift reference), the buffer pair is equal and carries no output current, and its tail is
  one n-unit. The V-to-I margin is 50 mV at ss_cold and 67 mV at ss_hot, M6 50 mV at ss_hot and -32 mV at ff_hot
  (listed), nonlinearity at most 1.42 %FS (headroom and transfer at the five corners).
* R21 was fixed: the pending list holds the present figures only.
* R22 was fixed in part: 6 is the RTL default of FAST_CYCLES and the datasheet gives fs. The boost still ends
  abruptly.
* R24 was fixed: the reasons beside the devices were corrected and Mq1 is cascoded.
* R19, R20 and R23 are open. Full scale and the load window with mismatch at the hot and slow corners pull against
  each other: the window is full at the five corners without mismatch (8 to 15 mV of margin at its tighter side),
  so more full scale at ff_hot costs the window at ss_hot. They are listed in signoff/pending.

Status after the sink-line boost, the model and the controller's checks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

* R23 was fixed, but not where it was placed. A MIM on the edge replica's drain removed vcmr's overshoot and left the
  load node's peak on wake as it was; the peak came from the sinks' gate line, still at a quarter to a half of its
  level when the quad current arrived. A boost of 6 p-units into that line while fs is high now keeps every load
  node at or below its settled highest value on wake: at most 0.344 V, against 0.41 V before, with a wake of 122 to
  164 ns (wake bench at the five corners, extracted). vcmr still overshoots for about 10 ns; it no longer reaches
  the load nodes.
* R10 and R12 were tested: the supply bench runs nq_sleep, synthesised onto the kit's standard cells, as their
  transistors with the clock running. The power-down current at ff_hot is 0.432 uA, 0.231 uA of it the macro's and
  0.201 uA the controller's, and the gated clock stays high while asleep (the bench fails otherwise).
* R11 was tested: the logic bench's directed cases (a burst high through reset, a short burst then a long one, a
  burst toggling every clock, reset in the middle of a wake) and a fixed-seed random sequence give no failure at
  four parameter pairs, and a planted slip (the counter not cleared asleep) is caught.
* R19 and R20 stay open with three more attempts (design notes, Rows still open): each step of the load common
  mode or of RL gives at one slow corner what it takes at the other, or takes full scale at ff_hot.
* The THD bench reads about 11 dB above the static transfer's third harmonic at 1 MHz (-47.2 against -58.6 dBc at
  100 kHz, schematic, tt). The THD row holds with 8.5 dB to spare at its worst corner; the source is not traced.

Fifth review: lanes with mismatch, and the fast loop
----------------------------------------------------

The drawn circuit was run with 30 mismatch samples at the fast corners, inputs centred (lanes bench, extracted), and
the FVF's fast loop was measured alone (adder_fast_loop, extracted).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test and status
   * - R34
     - With mismatch, lanes latched at fast corners (26.5, 6.9 %FS): gf near 0.07 V starved the level shift.
     - High
     - FVF nodes regulated to a replica level through Mf's gate.
     - lanes, 30 samples: 2.07 and 2.19 %FS (met).
   * - R35
     - The fast loop through Cl, alone, had 43.3 deg at ff_cold; the regulation's cut hid it.
     - Low
     - 7.8 kOhm rppd under each Cf: a zero near 210 MHz.
     - adder_fast_loop: 56.6 deg at worst (met).
