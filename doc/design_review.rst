Design review
=============

The plan of the correlator was read for faults in ordinary operation, in limits and mode changes, and in its budgets, before any cell was drawn. Each case below gives the corner or condition that fails, how much it matters, the change made to the plan (or why none was made), and what covers it. A pending row in the last column means that the part is not built yet and the row stands in ``signoff/pending`` until it is.

Rows DR19 to DR23 come from the plan's second review, made once the integrator stood at schematic level with its bias, calibration and hold switch. They name the issue that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DR1
     - slow_cold with high MIM: the transconductors sit on the pinned rail, so gm1 of a 10/20 um inverter is 304 uS, while the integrator node was sized for 700 MHz at 880 uS. The UGF falls to about 230 MHz, below the 300 MHz limit.
     - blocks integrator_unity_gain
     - X1 and the network are sized for the pinned corner (about 16/32 um) and the MIM is reduced, so that the regulated corners stay near 700 MHz and slow_cold reaches about 350 MHz.
     - gm_cell is drawn at 16/32 um and characterised beside the 10/20 um cell (``gm_cell_characterisation.rst``); the first cut puts slow_cold at 350 MHz (``first_cut.rst``); integrator_unity_gain at slow_cold (pending row ``correlator:spec:integrator_unity_gain``)
   * - DR2
     - slow_cold: a DC-gain servo that holds a replica at an absolute conductance (22 uS) gives about 23 dB when gm1 is only 304 uS.
     - blocks integrator_dc_gain
     - No servo. A trim calibrated on the core itself at each corner sets the gain relative to the real gm1.
     - integrator_dc_gain at slow_cold (pending rows ``correlator:spec:integrator_dc_gain`` and ``unbuilt:calibration:trim``)
   * - DR3
     - typical corner with mismatch: the replica's offset current and the spread between core and replica let 17 to 26 percent of samples latch or fall below 26 dB.
     - risks stability and DC gain over mismatch
     - No replica. The calibration acts on the core in each sample, the trim spans the mismatch, and every differential pair gets a ``.nodeset``.
     - integrator_dc_gain_mismatch and integrator_stability_mismatch over 30 samples with the trim codes printed (pending rows)
   * - DR4
     - slow_hot: about 80 fF on the multiplier output node and a poly load of 2.41 kOhm at its high corner and 125 C put the pole at 0.83 to 0.88 GHz.
     - blocks multiplier_bandwidth
     - Node budget of 85 fF per side and at most 1.3 kOhm per side drawn, with the conversion gain recovered by quad current.
     - multiplier_bandwidth at slow_hot and slow_cold (pending row ``correlator:spec:multiplier_bandwidth``)
   * - DR5
     - slow_cold, output at vtrip + 100 mV: the NMOS hold switch has about 0.9 V threshold with body effect against 0.83 V of drive, so the held value compresses by about 12 percent and the switch adds a pole near the UGF.
     - risks integrator_unity_gain; no row saw the compression
     - Bootstrapped gate drive for the hold and reset switches, or rail-switched inverters. Low-threshold devices are not used.
     - integrator_hold on the schematic: the held value is 1.001 to 1.005 of the core's output (design_hold_transfer) and 0.963 to 0.997 of the leaky integration at the 200 mV full scale (design_held_band) with the rebuilt network; on the core of commit eb5881e, with the hold gates driven at vdd without the bootstrap, slow_cold gave 0.509 of the leaky integration against 0.503 with it at 350 mV (``studies/hold_linearity.py`` of that commit); integrator_unity_gain at slow_cold 464 MHz and 440 MHz with 50 fF on the schematic
   * - DR6
     - fast corners: a droop window that starts 0.5 ns after the hold edge misses the 4 to 5 percent pedestal; a signed figure near zero can pass a lone maximum; hold-off to clamp-on had no dead time, and 10 ps of overlap loses a third of the held value at ff.
     - risks hold_droop passing for the wrong reason
     - Droop is measured from the hold edge as a magnitude and the pedestal is printed. Every edge between hold, clamp and reset has at least 100 ps of dead time.
     - hold_droop/schematic at every corner, at most 0.36 % (typical) with the pedestal counted; the least dead time at the switches in integrator_hold is 215 ps (fast_cold), and design_dead_time holds the clock generator's drives (extracted item pending until the layout)
   * - DR7
     - clean clone in CI: rerunning the optimiser over every corner would not end in time.
     - blocks CI
     - The optimiser writes a committed sizes file and ``make`` builds from it. CI has 40 minutes on 2 cores.
     - ``.ci/run`` on a clean clone; ``make`` reads ``sial_integrator/sizes.toml`` and never optimises
   * - DR8
     - area: a 200 by 200 um budget equals the 0.04 mm2 stretch limit, and the 10 pF rail decoupling needs about 1,700 um2.
     - minor
     - Design target of 0.03 mm2.
     - area stretch row (pending row ``unbuilt:stretch:area``)
   * - DR9
     - planted fault: while the clean design misses integrator_dc_gain, the fault that doubles the cross-coupled pair has no passing row to break.
     - minor
     - The two fault entries stay pending until the clean rows pass.
     - faults check: the clean rows pass on the schematic, and both entries are caught there (``integrator.rst``, Planted fault)
   * - DR10
     - typical corner with mismatch: about 3.5 mV sigma of input offset, integrated over 10 ns, gives about 143 mV sigma at the output, 20 times the stretch target.
     - minor (stretch)
     - None yet. Offset cancellation during reset is a later improvement.
     - output_offset stretch row, printed (pending row ``unbuilt:stretch:output_offset``)
   * - DR11
     - calibration of the trim: after reset the output drift has the sign of the offset current whether the core is stable or latched, so a search on that sign never sees the latch, runs to the top code and steps back into a latched core. Comparing the signs of two runs from +V0 and -V0 fails too, since the offset shifts that test's threshold away from G = 0.
     - blocks integrator_stability and integrator_dc_gain after calibration
     - The latch is called when the difference of two held results started at +V0 and -V0 exceeds the difference of the starts (``integrator.rst``).
     - ``studies/two_start.txt``; the calibration of integrator_ac (``integrator.rst``); ``tests/test_integrator.py``, in which a forced offset current of 50 uA into out_p, past the offset trim's range, leaves the spread test's code within one of the clean core's, while at the first latched code both runs end on the same side and a test of the two signs would call the core stable; ``tests/test_calibration.py`` on linear stand-in cores
   * - DR12
     - typical corner with mismatch: with no offset cancellation an X1 pair of extracted gm_cells has 2.6 mV sigma of input offset, about 210 mV at 3 sigma at the output against 20 mV.
     - stretch row missed by ten times
     - A differential offset trim of a sign and six bits, set before and after the gain search (``integrator.rst``).
     - ``studies/pair_offset.txt``; the offset codes of the 30-sample run (``studies/integrator_mismatch.txt``); output_offset stretch row (pending row ``unbuilt:stretch:output_offset``)
   * - DR13
     - fast corners with a small load: the node budget counts the full 50 fF load, so a bench run at 50 fF would miss a UGF above 1.2 GHz with no load. For this design the devices alone exceed the 106 fF that this needs, and the first cut expects at most 770 MHz without load.
     - risks integrator_unity_gain passing for the wrong load
     - integrator_ac runs with no load and with 50 fF and reports the worse; the first cut sizes the MIM for both.
     - ``first_cut.rst``; integrator_unity_gain/schematic, both loads at every corner (``integrator.rst``, 464 MHz to 892 MHz with no load); the extracted row is pending (``correlator:spec:integrator_unity_gain``)

Review of the revised integrator plan
-------------------------------------

The integrator plan was revised after the first cut and the review above (two forms of the hold switch, the latch called from the spread of two runs, a differential offset trim, a bias that holds gm rather than current, and a DC-gain figure that is read with the sign of the output conductance) and read once more for faults. The bias (``bias.rst``) and the integrator core (``integrator.rst``) are built, and the findings that need the hold switch are covered by the issue that is still open, named by its title.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DR14
     - typical corner, a stable core at its calibrated code: X1 is an inverter, so the differential gain at 10 kHz is -gm1 / G, with a negative real part. A figure that printed -100 dB for a negative real part would fail every stable core and pass a core latched by one trim step.
     - blocks integrator_dc_gain
     - integrator_ac prints the gain magnitude where gout_us at the same operating point is above zero, and -100 dB where it is not, with the reason in a comment.
     - integrator_dc_gain/schematic and integrator_stability/schematic at every corner (``integrator.rst``); ``tests/test_integrator.py`` prints the magnitude on the clean core and -100 dB on the fault copy, and the two fault entries are caught on the schematic
   * - DR15
     - hold with an offset code other than zero: one trim step (about 2 uA) flowing onto the held node moves the held value by 68 mV over 20 ns on 604 fF in the rail-switched form, or by 0.56 V on 73 fF in the series form, against 4 mV. A corner bench without mismatch can end at code zero and never show it.
     - blocks hold_droop
     - The trim current enters on the transconductor side of the series switch, or is steered into the dummy bank with the core current, and integrator_hold runs once with the offset code at mid-scale.
     - integrator_hold's second frame with the offset code at mid-scale, printed into hold_droop: 0.56 % to 1.04 % on the schematic
   * - DR16
     - CI: a search that raises the trim code one step at a time takes 16 to 32 transients, about 1,750 across the calibrated benches, the samples and the fault copies, which would need under 2.7 core-seconds a transient to fit 40 minutes on 2 cores.
     - blocks CI
     - Bisection (ten short transients a search), one search a bench deck, and a measured transient time of the extracted integrator.
     - ``studies/integrator_timing.txt``: on the schematic at typical, one calibration transient takes 0.72 s of ngspice's analysis time (mean of the 26 of a search) and one integrator_ac run 27.6 s of wall clock, 5.7 s of it loading the models; ``.ci/run`` on a clean clone of commit 77e1584 took 11 min 36 s on 2 cores (``taskset -c 0,1``), of which the tests took 161 s, the spec check 461 s and the two fault copies 26 s; on commit 4ec358f, the first with the hold switches and integrator_hold, it took 28 min 38 s (tests 290 s, spec check 1286 s, fault copies 75 s); the extracted transient is timed when the layout exists
   * - DR17
     - rail-switched hold, typical corner: the inverters that are switched off keep drawing current from their floating virtual rails (0.4 pF to 1 pF) and integrate on for about 0.25 ns to 0.5 ns, 4.9 mV to 8.4 mV on 200 mV against 4 mV in all.
     - risks hold_droop
     - The virtual rails are pulled to vtrip while the core is off, and the droop from 1 ns to 20 ns after the hold edge is printed apart.
     - ``studies/hold_rail_switched.txt`` at slow_cold and fast_hot; the series form was chosen, and integrator_hold prints the droop from 1 ns to 20 ns after the edge, at most 0.001 % on the schematic
   * - DR18
     - typical corner with mismatch: the untrimmed offset pushes both spread runs by about 58 mV a node at 1 sigma (136 mV in the worst sample), out of small signal, so the latch is called up to one step late and the chosen code sits 0 to 1 step from the latch instead of 1 to 2.
     - risks integrator_stability_mismatch
     - The offset trim is set at code 0 first, then the gain code is searched, then the offset trim is set again at that code.
     - integrator_stability_mismatch/schematic over 30 samples, with both codes printed in every sample and the least output conductance (41.0 uS, sample 7) as the margin to the latch of the worst sample (``studies/integrator_mismatch.txt``); design_trim_step_mismatch holds the step above the calibrated code above zero in every sample
   * - DR19
     - slow_cold: when vgm pins, the bias's current outputs follow the gate of its source, and ioffset is 121.8 uA against 28.5 uA at typical. A multiplier mirrored from imult would draw about 4.3 times its budget there (about 6.4 mA for 1.5 mA) and push its fold sources into triode.
     - blocks total_current at slow_cold
     - The multiplier's reference must not follow the pinned loop (a constant-gm reference of its own, for example), and its current and headroom budgets include slow_cold.
     - The multiplier has its own threshold-over-resistor reference (``multiplier.rst``). multiplier_band prints the multiplier's supply current and the fold sources' headroom at every corner, at zero input and at the corner of the grid. total_current at slow_cold waits for the correlator (pending row ``correlator:spec:total_current``)
   * - DR20
     - every corner: a stress rule that limits every pair of terminals to 1.98 V, the body included, cannot be met by a bootstrapped switch, whose gate sits 2.14 V (slow_cold) to 2.35 V (fast_cold) above its body. The clamp's recharge was checked at slow_cold only, but the low-stress cell of the study recharged slowest at slow_hot (17.2 ns, against 9.4 ns of open time).
     - blocks the integrator layout
     - The rule limits gate to source, gate to drain and drain to source while the channel is on, and gate to body while it is off, with an edge overshoot of at most 100 mV for at most 100 ps. The recharge is checked at all five corners.
     - design_switch_stress, design_switch_junction and design_clamp_recharge on integrator_hold at every corner (Device ratings in ``integrator.rst``). The junction and recharge rows hold on the schematic. The stress row holds at typical and at the slow corners and misses at fast_cold and fast_hot by up to 43 mV, where the clock generator's nodes overshoot vdd (1.98 V) for longer than 100 ps; it stands in ``signoff/pending`` with that figure
   * - DR21
     - CI on 2 cores: the calibration order (code 0, offset, gain bisection, offset again) runs 26 transients a search, not ten. About 70 searches (integrator_ac at five corners and 30 samples, integrator_hold, the correlator's offset bench) make about 1,800 transients, 30 of the 40 minutes at 2 core-seconds each, before the model loads (about 5.7 s a deck), DRC, LVS and extraction.
     - blocks CI
     - The budget counts 26 transients a search and allows about 1.2 core-seconds for an extracted transient, and the second offset pass should refine the low bits only.
     - ``.ci/run`` timed on 2 cores at every issue that adds benches (the linear-range issue, 16, gives its figure in its closing note); the extracted transient is timed in the layout issue (issue 20)
   * - DR22
     - multiplier_error_mismatch: 2 % of a 25 mV full scale is 0.5 mV, about 1 uA of mismatch current at 470 Ohm, which needs quad and load devices too large for the 63 fF that X1 leaves on the node. A multiplier trim set like the integrator's cannot see the multiplier's offset, because the integrator's offset trim nulls the sum of both. X1's gate-drain capacitance near the UGF also loads the node.
     - blocks multiplier_error_mismatch and multiplier_bandwidth
     - A calibration switch shorts the X1 inputs while the integrator's offset trim is set, and with it open a multiplier offset trim is set by the same drift test. The multiplier's load is derived with X1's Miller capacitance (about 410 Ohm drawn).
     - The calibration switch and the offset trim are built, and two feedthrough trims with them, because the quad's own offsets give an rf feedthrough and a squared lo term of 2 % to 3 % of full scale (one sigma) that no offset trim removes (``multiplier.rst``). design_multiplier_error_mismatch holds the trimmed grid over 30 samples, with the trims set from the sign of the multiplier's output, and design_multiplier_bandwidth holds the bandwidth with X1 on a core of the integrator's units, so that its Miller capacitance counts. The calibration through the integrator's drift and the case with a forced offset are not run yet (pending row ``unbuilt:cell:multiplier``)
   * - DR23
     - slow_cold, extracted, 50 fF: the unit gives 659 uS at 20 mV of rail headroom and 435 uS at 60 mV, about 1 % a millivolt, while design_bias_pinned allowed 80 mV. Extraction adds about 184 fF to each core node of the earlier core (about 21 %), so the UGF would fall to about 260 MHz at 60 mV, and to about 350 MHz to 400 MHz at 20 mV once the trim bank and wiring are counted.
     - blocks integrator_unity_gain at slow_cold after extraction
     - design_bias_pinned is tightened to 30 mV, and the slow_cold UGF is estimated with the unit's extracted capacitances on every core node before a core is chosen. The rebuilt core's network is a tenth of X1's width, which also removes most of the network's capacitance from the node.
     - design_bias_pinned at 30 mV after extraction; ``studies/core_parasitics.txt`` (the linear-range issue, 16, ``integrator.rst``); integrator_unity_gain at slow_cold on the extracted integrator with 50 fF in the layout issue (issue 20)
   * - DR24
     - typical and cold corners, after a supply ramp: the multiplier's reference relaxed without end, its wake pulling pref and leaving amp low.
     - blocks the multiplier rows
     - The wake lifts amp.
     - design_multiplier_startup, its crossing row and fault pref_wake_startup
   * - DR25
     - slow_cold, mismatch: the bias amplifier's diode-loaded pair sat in triode, gates near vdd; mismatch set the pinned rail, up to 140 mV down.
     - blocks integrator_unity_gain at slow_cold
     - A folded cascode amplifier.
     - design_bias_pinned_mismatch, design_unity_gain_slow_cold_mismatch and fault bias_diode_loads_pinned

Minor findings of the same review: an offset step of a tenth of 3 sigma left 18 mV to 28 mV of residue at 3 sigma, so the step is a twentieth (six magnitude bits), and two gain steps of gm1 / 55 give 28.8 dB rather than 29 dB, so the gain step is gm1 / 60. Both are sizes of the integrator issue.
