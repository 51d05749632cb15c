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
     - transfer: highest node 0.294 to 0.302 V, lowest 0.136 to 0.171 V over the corners (met); cmfb_loop 74 to 83
       deg (met). The sinks' own Vds - Vdsat is 10 to 40 mV (sink_headroom, open).
   * - R3
     - The tail left saturation at ss_hot.
     - High
     - Stack closed at ss_cold and ss_hot with measured thresholds; quad gates centred near 0.22 V.
     - transfer: tail Vds - Vdsat 103 mV at ss_cold and 63 mV at ss_hot (tail_headroom, met).
   * - R4
     - Full scale was budgeted at the load node and missed at the hot corners.
     - High
     - Budget at the pins; RL 33 kOhm to make up the sinks' shunt; followers in their own wells.
     - transfer: full scale 139.6 mV at ss_hot and 122.5 mV at ff_hot (met, against 100); adder gain 0.87 and
       follower gain 0.986 printed at every corner. Crossing ss MOS, bcs, 85 C: 120 mV (``make crossings``).
   * - R5
     - An X mirror's pole limited the bandwidth.
     - Medium
     - No mirror node in the X path: X drives the V-to-I devices, whose drains are the FVF nodes.
     - ac: 48.9 MHz at ss_hot, 56.6 MHz at ss_cold (schematic; the bandwidth row asks for the extracted layout,
       which does not exist yet, so the row is open).
   * - R6
     - The adder current followed the input common mode and Vtn.
     - High
     - Fallback V-to-I devices, with the X common mode taken from a V-to-I replica (vxcm) at 6 uA an adder.
     - supply at tt at X = Y = 0 and at X = Y = +200 mV: 159.8 uW at X = Y = 0 and 165.0 uW at X = Y = +200 mV (met, against 200); transfer and thd at ss_cold met.
   * - R7
     - A switch in the V-to-I drain pushed it out of saturation.
     - High
     - No switch in a signal path; the adders' sleep switch sits in their shared source, the quad's in series with
       the tail.
     - transfer: V-to-I Vds - Vdsat 96 mV at ss_hot; M6 88 mV at ss_hot, -72 mV at ff_hot (m6_headroom, open; see
       case 1 of the second review).
   * - R8
     - The feedthrough budget spent 4% twice and left out the adders.
     - High
     - Quad 5.2 um2, M6 15.6 um2, V-to-I 6 um2, level-shift return 9 um2, each its own instance.
     - feedthrough, 30 samples at tt: 2.61 %FS mean plus 3 sigma (met, against 4).
   * - R9
     - Wake-up was set by the bias lines slewing on the reference current.
     - High
     - Tail Vdsat near 0.15 V at 48 uA (0.5 pF on vbp); no fs boost needed so far.
     - wake: 115 ns at tt, 132 ns at ss_cold, 108 ns at ss_hot, 116 ns at ff_hot (met, against 200); burst: products within 1.12 %FS at tt and 1.47 %FS at ss_cold of the bilinear fit, sampled the clock after ready (met).
   * - R10
     - The controller's clock while asleep draws 50 times the power-down limit.
     - High
     - The clock reaches the counter through one OR gate with the sleep state.
     - Not run: the supply bench runs nq_sleep in d_cosim, which draws no current; the controller as kit
       standard-cell transistors comes with its netlist (open).
   * - R11
     - ready could rise before the product settled; a burst held through reset was never seen.
     - High
     - WAKE_CYCLES of 24 (240 ns) against a worst wake of 132 ns (at least 20 and 1.2 times the wake, 16 clocks); pd from the burst level; counter held clear.
     - burst: ready after 24 clocks at every corner, products within 1.47 %FS (met). The logic bench's cases come with the controller's bench (open).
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
     - transfer at all five corners: M6 Vds - Vdsat 179, 88, 84, 43 and -72 mV (ss_cold, ss_hot, tt, ff_cold,
       ff_hot). Still open at ff_cold and ff_hot (m6_headroom in signoff/pending); the nonlinearity there is 1.9% and
       0.7%.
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
     - feedthrough, 30 samples at tt: highest load node 0.319 V in every sample (load_node_mismatch, met); output
       offset 9.3 mV sigma, 20.7 %FS as mean plus 3 sigma (output_offset, open). X feedthrough excludes the static offset.
   * - 4
     - No RL meets both full scale and the load window when resistors and MOS corners cross.
     - Medium
     - Both crossings run by ``make crossings`` and recorded in doc/crossings.md.
     - ss MOS, bcs, 85 C: full scale 120 mV (met). ff MOS, wcs, 0 C: highest load node 0.358 V (open, listed);
       vcmr follows rppd and should not.
