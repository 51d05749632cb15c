Design review
=============

The notch-quad architecture was reviewed twice by reading, before any circuit was drawn. Each finding below is a
failing case found in that review, with its severity, the fix that the design took, and the test or run that shows
it now. Figures come from the sign-off configuration's benches on the schematic unless a row says otherwise.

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
