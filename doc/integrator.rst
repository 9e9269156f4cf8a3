Integrator
==========

The integrator is a Nauta transconductor integrator built from inverter cells on the rail vgm. X1, of gm_cell units, drives the two core nodes (core_p, core_n) from the multiplier, and each core node is loaded by self-connected inverters and by inverters driven from the other node, whose negative conductance lifts the DC gain. These two form the network, of gm_net units a tenth of X1's width. Five trim pairs add negative conductance in binary steps set by trim[4:0], and a current trim set by offset[6:0] cancels the offset. Bootstrapped hold switches connect the core nodes to the MIM capacitors on out_p and out_n while the core integrates, a bootstrapped clamp shorts the core nodes while the hold switches are open, the reset switch K2 shorts the outputs to vtrip, and the clock generator makes the three drives from the integrate and reset inputs. ``sial_integrator.schematic`` writes ``cells/integrator.spice`` from the first cut's counts in ``sial_integrator/sizes.toml`` (``first_cut.rst``) and the switch and mirror sizes under ``[integrator]`` and ``[boot_switch]`` in ``sial_integrator/cells.toml``.

The cell, its network unit gm_net, its trim unit gm_trim, the switch cell boot_switch and the clock generator clocks are built and signed off at schematic level so far. Their layouts are not drawn yet.

=========  =========  ==========================================================================
port       direction  description
=========  =========  ==========================================================================
in_p       input      X1 input of out_p, about vtrip
in_n       input      X1 input of out_n, about vtrip
out_p      output     integrator output; its differential gain from in_p - in_n is -gm1 / G
out_n      output     integrator output
vtrip      input      trip voltage of the bias's replica, the reset level
integrate  input      high (vdd) while the product is integrated; the hold switches close after reset is low
reset      input      high (vdd) shorts out_p to out_n and ties both to vtrip
trim[4:0]  input      gain-trim code, CMOS levels, trim0 the least step
offset6    input      sign of the offset trim: high draws the trim current from core_p, low from core_n
offset5:0  input      magnitude of the offset trim, CMOS levels, offset0 the least step
ioffset    input      the bias's ioffset sink, the reference of the offset trim
vgm        supply     transconductor rail of the bias
vdd, vss   supply     logic supply of the trim decoders and the offset trim, and ground
=========  =========  ==========================================================================

Core
----

====================  =====================  ================================================
instances             connection             size
====================  =====================  ================================================
X1P1 to X1P4          in_p to core_p         4 gm_cell units a side, gm1 = 3520 uS regulated
X1N1 to X1N4          in_n to core_n
X5_1, X5_2            core_p self-connected  2 gm_net units a side, r = 0.1
X4_1, X4_2            core_n self-connected
X6_1 to X6_3          core_n to core_p       3 gm_net units a side, the fixed part of k = 1.5
X3_1 to X3_3          core_p to core_n
XT<b>P<n>, XT<b>N<n>  cross-coupled          2^b gm_trim units a side for bit b
XHP, XHN              core_p to out_p,       hold switches K1, boot_switch
                      core_n to out_n
XCL                   core_n to core_p       clamp, boot_switch
XCP, XCN              out_p, out_n to vss    MIM, 17.68 um square (636 fF at typical)
XMK1 to XMK6          out_p to out_n         reset short, 6 fingers of 2/0.15 um
XMKP1, XMKP2,         out_p, out_n to vtrip  reset ties, 2 fingers of 1/0.15 um
XMKN1, XMKN2
XCK                   integrate, reset       clocks: hold, clamp and rst drives
====================  =====================  ================================================

Every inverter of the core is a gm_cell, gm_net or gm_trim instance, repeated, so that they all share one rail and one current density. gm_net is one nfet finger of 3.2 um and one pfet finger of 6.4 um, and gm_trim one nfet finger of 0.42 um (the kit's least) and one pfet finger of 0.84 um, both at L = 0.15 um and the gm_cell's ratio.

Each trim bit has one pfet header (gate tn<b>, from vgm) and one nfet footer (gate trim<b>, to vss) shared by its two sides, with one finger of 2/0.15 um and of 1/0.15 um for every unit of the bit, so that every unit sees the same drop on its rails. The two sides of a bit draw their differential current from each other, so the switches carry only the common-mode current and add no degeneration to the negative conductance. With one finger for every four units, bits 0 and 1 had oversized switches, the step fell to 21 uS at the carry into bit 2 at fast_hot, and one mismatch sample of 30 had a negative step at the carry into bit 4 (``first_cut.rst``). A disabled bit floats between its open switches and adds capacitance but no conductance. A small CMOS inverter from vdd makes tn<b> from trim<b>.

The offset trim copies ioffset into a pfet diode of seven fingers of 2/0.5 um (XMOR), copies one finger of that into an nfet diode of six fingers of 1/2 um (XMOD), and bit b sinks 2^b fingers of the same nfet (XMOU<b>_). An nfet steers each bit into the sum node osum while the bit is set, or into vdd while it is not, so that the bit current never stops, and the sign bit connects osum to core_p or to core_n, on the core side of the hold switches, where the clamp carries the trim current while the switches are open (design review DR15). The step is ioffset / 42, 0.680 uA at typical. At slow_cold, where the bias's current outputs carry about 260 uA, the step is about nine times larger.

Calibration
-----------

The benches calibrate the core as the chip would: trim[4:0] and offset[6:0] are DC sources in the bench that the control section changes with ``alter``, without ``reset``, and every search step is a short transient from reset. In each transient integrate is high and reset falls at 0.1 ns, so that the clock generator opens the reset switch and the clamp and then closes the hold switches. A differential input pulse of 12 mV from 0.8 ns to 1.1 ns sets the start, and the differential output is read at 2.3 ns (the start) and 6.3 ns (the end). The clamp's gate is below 0.1 V by 0.41 ns (fast_cold) to 0.69 ns (slow_hot) into the transient, and the hold switches' gates are within 1 % of their bootstrapped level by 2.2 ns at every corner (at the calibrated codes, measured with the switch cell and clock generator of commit fb1b65c, not repeated on today's cells, which calibrate to the same codes at every corner), so the pulse charges the core nodes alone and the output is read with the capacitors connected. A pulse after the hold switches had closed (2.3 ns to 2.6 ns) came too late: a latched core ran away on its core nodes from the clamp's opening, both runs of a pair started 140 mV to 460 mV to one side, and the search at slow_cold called code 26 where code 10 latches. The template ``sial_integrator/templates/calibration.j2`` holds the search, and ``sial_integrator.benches`` writes it into every calibrated bench.

1. Code 0 is run from +V0 and from -V0 with the offset trim off. The core is called latched when the two runs end further apart than they started. If code 0 latches, no code is stable, and the codes are reported as zero and measured there. An offset search on a latched core would leave a large trim current that pushes both later runs the same way and hides their spread, which the planted fault showed at slow_cold.
2. The offset trim is set at gain code 0 by the sign of the drift from a zero start with both inputs at zero. The sign bit opposes the first drift, and each magnitude bit from the top is kept while the drift keeps its sign (seven runs).
3. The gain code is found by bisection from code 1 for the first code whose two runs spread apart (five pairs), and the code is set two codes below it, or to 0 where that is below 0. A core that does not latch at code 31 reports 32 as its first latched code and is set to code 30.
4. The offset trim is set again at that code.

A calibration runs 26 transients where code 0 does not latch. The deck prints ``trim_code``, ``first_latched``, ``offset_sign``, ``offset_magnitude`` and the threshold shift of one X1 nfet finger before and after the search (``delvto_before_mv``, ``delvto_after_mv``), which shows that the mismatch sample was kept. ``sial_integrator.calibration`` reads the codes back and replays the bisection from the runs' printed starts and ends.

The latch cannot be called from the sign of the drift after reset, because with an offset current I the output from a zero start follows (I/G)(1 - exp(-Gt/C)), which has the sign of I whether G is positive or negative. Comparing the signs of two runs started at +V0 and -V0 fails too, because the offset moves the threshold of that test away from G = 0 (``studies/two_start.txt``: 11 wrong calls of 30). In a linear core the difference of the two runs is 2 V0 exp(-GT/C), whatever the offset, so it grows only where G < 0.

The first latched code moves with X1's input common mode, because the core's balance does, so the calibration must run with X1's inputs at the common mode they have in use. The benches hold the inputs about vtrip. In the correlator they sit at the multiplier's output, 10 mV to 15 mV above vtrip (``multiplier.rst``), so there the integrator must be calibrated with the multiplier connected and driving X1. A code found with the inputs at vtrip and then held latches at slow_cold with the inputs at the multiplier's common mode (failing case). That calibration in the chain belongs to the correlator and is not built; it stands in ``signoff/pending`` under the correlator's cell.

The start must stay in small signal. With a pulse of 40 mV the starts were about 58 mV apart, the cross-coupled pairs compressed, and the search at fast_cold called the latch one code late, which left 1.2 uS of output conductance at the chosen code. At 12 mV the chosen code keeps one to two steps from the latch at every corner (the table below).

integrator_ac
-------------

``benches/integrator_ac.sp`` runs the bias cell and the integrator with the reset open, calibrates, and then linearises the core at the calibrated codes about the symmetric state. Every differential node pair has a ``.nodeset`` at 0.65 V, inside the 0.555 V to 0.701 V over which vtrip moves, and the bias has the nodesets of ``bias_op.sp``. The nodeset alone did not hold a barely latched mismatch sample at the symmetric state: with its residual offset current the operating point settled 58 mV to 124 mV off it, where the output conductance is positive (``studies/integrator_temperature.py``, first run). The bench therefore holds the outputs equal at DC through a 1e9 H inductor between them for the op and the AC runs, and opens that branch (1e12 Ohm in series) through the calibration, where it would carry the offset current that the search must see. At 10 kHz the inductor's admittance is 16 fS. The hold switches' bootstrap capacitors float in op, where the switch gates would settle near vdd instead of 1.4 V to 1.7 V above the core nodes. The bench therefore runs one more transient at the calibrated codes, prints each hold bootstrap's capacitor voltage at its end (``hold_plates_v``) and holds it across the capacitor through 1 MOhm for the op and AC runs, and opens that branch (1e12 Ohm) through every transient. An inductor in this place, as on the outputs, failed some calibration transients in their first femtoseconds (timestep too small) at each of the five corners over four trial runs, with and without 1 pS from every node to ground and with Gear integration, and the resistor failed none. Every transient starts with reset high and the clamp closed, but op, with no edge to bootstrap it, leaves the clamp's gate near vdd, where the clamp is nearly open at slow_cold, and a core at code 16 there settled 184 mV off the symmetric state before the clamp had opened. The benches therefore hold the clamp's bootstrap capacitor at 0.85 vdd (the hold bootstraps settle at 0.83 vdd to 0.89 vdd) for the first picosecond of each transient, after which it was within 1.3 mV of the symmetric state at the clamp's opening. The deck prints the operating point (``vgm_v``, ``vtrip_v``, ``out_common_v``, ``out_difference_mv``) and the current that the inductor carries (``symmetric_current_ua``), which is the residual offset current after the trim.

=============  ==================================================================================
figure         method
=============  ==================================================================================
ugf_mhz        0 dB crossing of (v(out_p) - v(out_n)) / (v(in_p) - v(in_n)), printed with no load and
               then with 50 fF on each output; 0 where the gain at 10 kHz is already below 0 dB
gout_us        real part of 2 / (v(out_p) - v(out_n)) at 10 kHz with 1 A injected into out_p and drawn
               from out_n, the conductance G of one side
dc_gain_db     gain magnitude at 10 kHz where gout_us is above zero, -100 dB where it is not
trim_step_us   gout_us less the output conductance one code above the calibrated code
=============  ==================================================================================

X1 is an inverter, so a stable core has a gain of -gm1 / G at DC, with a negative real part, and the sign of the gain cannot tell a latched core. A latched core has a right-half-plane pole at the symmetric state, where its gain magnitude can look large, so its gain is given as -100 dB.

Results
-------

The sign-off run of commit c1b2803 (``signoff run signoff/correlator.toml``, 2026-12-23 23:48 UTC, 20 min on 8 shared cores, SIGNOFF OPEN) gave the figures below. The schematic items of signoff simulate the integrator's schematic with the bias cell that signoff extracted from its layout. The UGF limits are 300 MHz to 1.2 GHz, the DC gain at least 26 dB and the output conductance above zero. The trim step is the output conductance at the calibrated code less that one code above it.

==========  =========  ======  ===============  ================  ============  =========  ==========
corner      trim code  offset  UGF, 0 fF (MHz)  UGF, 50 fF (MHz)  DC gain (dB)  gout (uS)  step (uS)
==========  =========  ======  ===============  ================  ============  =========  ==========
typical     10         0       705              667               44.2          22.8       21.3
slow_hot    6          0       566              538               42.6          24.7       15.8
slow_cold   5          0       492              466               44.0          17.8       14.5
fast_cold   14         0       890              836               40.6          39.7       28.4
fast_hot    18         0       782              734               43.6          25.0       23.4
==========  =========  ======  ===============  ================  ============  =========  ==========

The core of commit eb5881e gave 724, 604, 514, 865 and 749 MHz with no load and 33.2 dB to 38.8 dB in the same order. The rebuilt core has about 10 dB more DC gain at its calibrated codes, because its finer trim step (gm1 / 140 to gm1 / 205 against gm1 / 74 to gm1 / 92) lets the calibration stop closer to the latch, and the UGF follows the first cut's new MIM.

Over the 30 mismatch samples at typical the least DC gain is 35.4 dB (sample 18), the least output conductance 15.2 uS (sample 3) and the least trim step above the calibrated code 4.7 uS (sample 28). The trim code lies between 7 and 11 (sigma 0.8 codes) and the signed offset code between -18 and +28 (sigma 9.7 codes). The UGF runs from 620 MHz to 817 MHz with no load and from 586 MHz to 771 MHz with the load. Every device of the bench draws its mismatch in netlist order, so a change in the bias's device count gives every sample other values. In the sign-off run of 2026-12-22 15:08 UTC, with the earlier bias amplifier, sample 25 stopped at code 7 with 29.9 dB, because the step to code 8, the carry into bit 3, was 95.6 uS, four times the usual step: at 0.42 um the trim unit is the least device the kit draws, and the mismatch of its units between bits makes the trim non-monotonic in width terms. ``studies/integrator_mismatch.txt`` lists the samples of the earlier run of commit 77e1584, before the hold switch and the rebuilt network.

At slow_cold, where the bias rail pins and the bias's own mismatch moves the unit's gm with it, design_unity_gain_slow_cold_mismatch holds the UGF between 300 MHz and 1.2 GHz over 6 mismatch samples with the integrator calibrated in each. In the run above the rail sits 13 mV to 16 mV below vdd in those samples, and the UGF runs from 476 MHz to 498 MHz with no load and from 451 MHz to 473 MHz with 50 fF, at trim codes 3 to 7. Six samples, not thirty, because each calibrated run takes about a minute on one core.

design_integrator_gain and design_integrator_gain_mismatch hold the DC gain at 29.5 dB or more at every corner and sample, the figure that two steps of at most gm1 / 60 below the latch leave. design_trim_step and design_trim_step_mismatch hold the step above the calibrated code above zero, because the bisection takes the latch to be monotonic in the code.

The calibrated codes run from 5 (slow_cold) to 18 (fast_hot) at the corners, and the latest first latched code, 20 at fast_hot, lies eleven codes below the top of the trim. The bias rail source counts the trim pairs at code 16, 0.84 gm_cell units of nfet, and at the calibrated codes they draw 0.26 to 0.95 units. By the measured pass of ``first_cut.rst``, gm1 is 1.5 (slow_cold) to 8.7 (fast_cold) percent higher at code 0 than at code 16, because every code takes its share of the rail current.

Temperature
-----------

A code found at one temperature does not hold over the whole range (``studies/integrator_temperature.txt``, run on the core of commit 77e1584 and not repeated on the rebuilt one: tt, ss and ff and the three worst mismatch samples, calibrated at 27 C and run from -40 C to 125 C with that code). Every case held from 0 C to 100 C. The first latched code rises with temperature, by one code per 26 C at ff, the fastest case, so cooling brings the core to its latch: ff latched at -40 C, and seed 7, the sample with the least output conductance, at -20 C, 47 C below its calibration. Heating lowers the gain instead, and ff fell to 24.4 dB at 125 C. The calibration must therefore be repeated at power-up and whenever the temperature has moved by more than about 20 C since the last calibration, which keeps the drift within one code in every case of the study. The rebuilt core's step is about half as large in G, so the same drift in G spans about twice as many of its codes, but its calibrated DC gain also sits about 10 dB higher. The study has not been rerun on it.

Clock generator
---------------

The cell clocks makes three drives from the integrate and reset inputs: on, high while the core integrates onto the outputs, off, its non-overlapping complement, and rst, the drive of the reset switch. In the integrator (XCK) they drive the hold switches (net hold), the clamp (net clamp) and the reset switch (net rst).

on is the NOR of not(integrate and not reset) and the delayed off and rst, off is the NOR of (integrate and not reset) and the delayed on, and rst is the NOR of not reset and the delayed on. A drive therefore rises only after the drives that touch its node have fallen and their delayed copies have followed, and two inverters in each feedback path set the dead time. The delay inverters are of logic fingers (0.42/0.15 um and 0.84/0.15 um), and each of their outputs carries an nfet gate capacitor to vss and a pfet gate capacitor to vdd of 1/1 um, so that the delay comes from capacitance rather than from long channels. Each drive leaves through two inverters, the second of three fingers of 0.84/0.15 um and 1.68/0.15 um, except that rst's nfet is one finger. In the NAND that makes ab, integrate drives the lower nfet and not reset the upper one.

``benches/clocks_frame.sp`` runs two 40 ns frames with 50 fF on each drive, the first with the inputs of the specification's frame and the second with integrate rising 0.5 ns before reset falls, and prints the six dead times under one name, each from one drive's fall through a fifth of vdd to the next drive's rise through it. design_dead_time holds every one of them at 100 ps or more. The sign-off run of this commit's tree (2026-12-22 21:47 UTC) gave 150 ps (fast_hot) as the least, and an on pulse of 9.55 ns (slow_cold) to 9.82 ns (fast_hot) for the 10 ns integrate input. ``tests/test_clocks.py`` drives the same measurement lines from a stand-in with known edges: 99 ps and 101 ps are read within 0.5 ps, and a missing edge voids the run.

These choices come from the device ratings (Device ratings, below). The earlier delay inverters of 0.42/0.5 um and 0.84/0.5 um made slow edges, and the Miller current of those edges drove their own outputs and the next stages' nodes up to 0.27 V past the rails. With integrate on the upper nfet of the NAND, the fall of not reset left the node between the two nfets floating and kicked it up to 0.35 V below vss. In the integrator, an rst driver of three nfet fingers took rst 0.17 V below vss at fast_cold under the reset switch's gates, against 0.04 V with one finger (integrator_hold, two trial runs before this commit), so rst falls through one finger of 0.84/0.15 um.

``studies/clock_stress.txt`` runs the cell alone in ``benches/clocks_frame.sp`` at the five corners and reads every transistor's stress from the waveforms. Delay inverters of 0.3 um without loads cut the least dead time to 66 ps, and of 0.15 um without loads to -9 ps (fast_hot), below design_dead_time. Moving the gate capacitors between the two delay nodes, or sizing them from 1/1 um to 3/1 um, changed the stress at the fast corners by at most 6 mV. A pfet stack order with the fast input next to the output, tried on the three NORs in a run of the same study before the reset driver was changed, made things worse (2.44 V and 0.51 V of forward bias at fast_cold, because the inner nodes of the stacks then float when the slow inputs are high) and was not kept.

=========  ====================  ====================  ====================  ====================
corner     dead time, fb1b65c    dead time, built      stress, fb1b65c       stress, built
=========  ====================  ====================  ====================  ====================
typical    327 ps                246 ps                1.994 V, 0.323 V      1.842 V, 0.110 V
slow_hot   479 ps                354 ps                1.799 V, 0.292 V      1.672 V, 0.111 V
slow_cold  501 ps                454 ps                1.853 V, 0.337 V      1.649 V, 0.124 V
fast_cold  221 ps                180 ps                2.190 V, 0.350 V      2.021 V, 0.106 V
fast_hot   254 ps                150 ps                2.170 V, 0.291 V      2.039 V, 0.098 V
=========  ====================  ====================  ====================  ====================

The stress columns give the largest figure of any transistor under the rating rule and the largest forward bias. At the fast corners the built cell stays above 1.98 V by up to 59 mV. Its peak there is the series pfet of off's NOR whose gate is the delayed on, at 2.12 V, where the inner node of the stack overshoots vdd by about 0.1 V as a rises while the delayed on is still below vss, and the pfet gate capacitors of the delay nodes, which sit below vss for longer than 100 ps after each fall. At vdd = 1.98 V every such excursion counts in full, and none of the nine cells of the study brought the fast corners under 2.016 V.

Hold switch
-----------

The hold switches K1 (XHP, XHN) and the clamp (XCL) are instances of boot_switch, an nfet of two 4/0.15 um fingers from its terminal a to b whose gate is bootstrapped from a. While on is low, off holds the bottom plate of an 11.4 um square MIM capacitor at vss through an nfet of 1.5/0.5 um, and a pfet of 4/0.15 um, driven from an inverter between the plates, charges the top plate to vdd. When on rises, the lift nfet (0.75/0.15 um, gate on) takes the bottom plate to a, and the pass pfet connects the top plate to the gate through a cascode pfet whose gate is the bottom plate, and an nfet of 0.42 um driven by the gate holds the bottom plate on a. The gate then sits above a by the capacitor's voltage after it has shared its charge with the gate. When on falls, the gate is pulled to vss through an nfet cascode whose gate is on vdd, before the long pull-down has moved the plates, and the pass pfet's cascode keeps the pass pfet within one plate voltage meanwhile. The four pfets on the top plate (the charger, the plate inverter's pfet, the pass pfet and its cascode) have their wells on the top plate. The hold switches are bootstrapped from the core nodes, and the clamp from core_n. The sizes are under ``[boot_switch]`` in ``sial_integrator/cells.toml``.

The form was chosen with two studies, both on schematic copies of the core without a hold switch at the calibrated codes of slow_cold (8) and fast_hot (26) with ideal drives of 50 ps edges, which compare the two forms of the plan over a 40 ns frame with an input that would integrate to 200 mV.

===============================  =================  ================  ================  ===============
figure                           series, slow_cold  series, fast_hot  rails, slow_cold  rails, fast_hot
===============================  =================  ================  ================  ===============
droop from the hold edge, 20 ns  0.50 %             0.44 %            3.62 %            31.2 %
droop from 1 ns after the edge   0.000 %            0.000 %           0.11 %            33.1 %
pedestal                         +0.55 mV           +0.53 mV          -2.05 mV          +0.74 mV
vgm excursion across the frame   5.3 mV             14.5 mV           -21.4, +12.6 mV   -36.4, +9.4 mV
UGF change, no load              -4.3 %             -4.0 %            -2.3 %            +1.2 %
===============================  =================  ================  ================  ===============

The series form of the study is an nfet of two 4/0.15 um fingers a side between the transconductor output and the MIM, its gate bootstrapped to about 1.42 V (slow_cold) and 1.65 V (fast_hot) above its source, with a bootstrapped clamp across the transconductor outputs in hold and the offset trim moved to the transconductor side (``studies/hold_series.txt``, without dummies). The rail-switched form puts a pfet header and an nfet footer on the rails of X1 and the network, steers the rail current into a dummy bank of the same size in hold and ties both virtual rails to vtrip (``studies/hold_rail_switched.txt``, both rails tied). Both studies ran on the cell of commit 487b6b2, and their scripts now take the integrator writer's core view (``hold=False``) but still call the integrator_ac bench of today, so they no longer run as they did; check out that commit to repeat them.

The series form is chosen. The rail-switched core misses the droop row at both corners: at slow_cold the ties move the output common mode and step the held value, and at fast_hot the switched-off network still loads each held node with 5.7 uS to 15 uS of subthreshold conduction, which no tie level cured. Its rail also moves by more than the 20 mV of the plan, and the ties pull vtrip, the sampler's reference, by more than 100 mV. In the series form only the switch, the MIM and the load hold the result, and the MIM of this design (276 fF to 357 fF over the corners) is far larger than the 23 fF to 73 fF that the plan assumed, so the channel charge is small. Half-size dummies then make the differential error worse (1.63 % and 1.85 %), because once the clamp pulls the transconductor outputs together both dummy gates sit at one level, and the built form leaves them out.

The cell is built to the device ratings (Device ratings, below). The cell of commit fb1b65c did not keep to them. Alone, with on driven by edges of 50 ps and 100 ps (``studies/boot_switch_stress.txt``, run on that cell), 10 of its 18 devices were on with more than vdd + 10 mV from gate to source or drain, by up to 359 mV and for up to 686 ps after an edge of on, and junctions were forward biased by up to 359 mV. The worst were its two delay inverters and the bottom-plate pull-down, whose nodes the edges drove past the rails through the gate-drain capacitance, and the charging pfet's well. A cell without the delay inverters and with a slow bottom-plate pull-down recharged its capacitor in 5.7 ns to 17.2 ns, too slowly for the clamp. ``studies/boot_switch_design.txt`` runs the cell alone in a hold frame and a clamp frame (on low for 9.4 ns between two high periods) at the five corners with both levels of a and edges of 50 ps and 100 ps, and judges every transistor by the rule of ``sial_integrator.stress``. A fast bottom-plate pull-down (4/0.15 um) recharges in 0.5 ns but takes the pass pfet to 1.996 V as on rises, a gate pull-down to the bottom plate forward-biases the pass pfet's well by 0.51 V, and a late strong pull-down from a slow copy of off is kicked past the rail by the fall of on. The built cell needs no delay, because the gate falls through its cascode before the long pull-down moves the plates, and the cascode on the pass pfet holds that pfet within one plate voltage while the top plate is still high.

Alone, the built cell's largest figure is 1.810 V at typical, 1.685 V at slow_cold, 1.641 V at slow_hot and 1.980 V at both fast corners, its largest forward bias 0.210 V (slow_cold), and its capacitor recharges in 1.16 ns to 3.06 ns (slow_hot) against the 4.7 ns allowed. At fast_cold the figure is 1.98001 V, 6.3 uV over the rating, on the bottom-plate pull-down, the charger and the plate inverter's nfet: the bottom plate settles a few microvolts below vss for a few nanoseconds after each recharge, tighter gmin, reltol, vntol and abstol in a diagnostic run did not change it, and its cause was not found. Against the cell of fb1b65c at 50 ps edges, vgs moves by -19 mV to +14 mV, the switch opens up to 4 ps later, the step of b is 0.4 mV to 2.0 mV smaller, full boost comes within 584 ps at slow_cold, and the cell draws 84 % to 91 % of the earlier supply current. The channel forms later at the fast corners (up to 170 ps after on's midpoint against 70 ps), although full boost comes sooner.

integrator_hold
---------------

``benches/integrator_hold.sp`` runs the bias cell and the integrator with no load, calibrates as integrator_ac does, measures the DC gain and the UGF with no load at the calibrated codes, and then runs the specification's frame: reset to 4 ns, integrate from 5 ns to 15 ns, hold to 40 ns, and the next frame's reset to 44 ns. The input is on while integrate is high, and its amplitude is set so that a linear core of the measured DC gain A and UGF f_u would integrate it to 200 mV, the correlator's full scale. The frame runs once more with the offset code at mid-scale (sign 1, magnitude 32), whose current the clamp must carry while the hold switches are open (design review DR15).

The hold edge is the instant when the p hold switch's gate has fallen a tenth of vdd below its level at 14 ns. The switch is then still closed, so the change from the hold edge contains the pedestal, and the pedestal is printed as well (design review DR6).

====================  ===========================================================================================
figure                method
====================  ===========================================================================================
droop_pct             magnitude of the change of v(out_p) - v(out_n) from the hold edge to 20 ns after it, over
                      the value at the edge; printed for the calibrated frame and for the mid-scale frame; not
                      printed (and the run fails) where the held value is under 1 mV
held_mv               v(out_p) - v(out_n) at the hold edge
pedestal_mv           the change from the hold edge to 0.5 ns after it
late_droop_pct        the change from 1 ns to 20 ns after the hold edge, over the held value
held_core_ratio       the held value over v(core_p) - v(core_n) at the hold edge
held_ratio            the held value over the leaky integration -2 pi f_u times the integral of the input
                      weighted by exp(-(t_edge - t) / tau) to the edge, with tau = A / (2 pi f_u)
held_ideal_ratio      the held value over the ideal integration, -2 pi f_u times the integral of the input
residue_mv            v(out_p) - v(out_n) at 44 ns, the end of the next frame's reset
dead_time_ps          from one switch gate (or the reset drive) falling through a fifth of vdd to the next
                      rising through it: reset to hold, clamp to hold, hold to clamp, hold to reset
clamp_recharge_ns     from the clamp drive falling through half vdd until the clamp's bootstrap capacitor stays
                      within 1 % of its voltage when the drive next rises through a tenth of vdd
clamp_open_ns         from the clamp drive falling through half vdd to its rising through it
clamp_recharge_share  clamp_recharge_ns over clamp_open_ns, at most 0.5 (design_clamp_recharge)
stress_v              the larger of oxide_v and channel_v, at most 1.98 V (design_switch_stress)
oxide_v               the largest figure of any transistor of boot_switch and clocks from its gate-source or
                      gate-drain voltage while its channel is on, or gate-body voltage while it is off
channel_v             the same from its drain-source voltage while its channel is on
forward_v             the largest forward bias of any junction of those transistors, at most 0.3 V
                      (design_switch_junction)
stress_peak_v         the largest of those voltages with no allowance
stress_devices        the number of transistors measured
====================  ===========================================================================================

``tests/test_hold.py`` drives the same deck, with the codes and the small-signal figures given, from a stand-in integrator of piecewise-linear outputs and gates (``tests/cases/integrator_hold_pwl.spice``). It reads a droop of 2.01 % and of 1.99 % in both directions of change, the pedestal, the late droop and the residue within 0.005, the held value against the core's output, both integrations against the trapezoid rule at 0.2 %, and dead times of 99 ps and 101 ps in both orders within 0.5 ps. A hold gate that never falls and a held value of 0.5 mV each fail the run. The stand-in's clamp bootstrap ramps linearly from 0.8 vdd back to vdd, and the bench reads its recharge within 1 ps of 0.95 of the ramp's time and its share of the open time as 0.501 and 0.499 in two runs. One transistor across the stand-in's clamp plates reads 2.0 V of oxide stress and 1.8 V of channel stress, the gate and plate levels given.

Device ratings
--------------

The transistors of boot_switch and clocks must stay within the ratings of the 1.8 V devices. No transistor may have more than 1.98 V from gate to source, gate to drain or drain to source while its channel is on, or from gate to body while it is off, except an edge overshoot of at most 100 mV that lasts at most 100 ps, and no junction may be forward-biased by more than 0.3 V. A channel counts as on where the gate is beyond the channel end nearer the source by more than the model's vth at that instant.

integrator_hold measures this over the calibrated frame, from 1 ns to its end. ``sial_integrator.stress`` reads the integrator's netlist, follows XHP, XHN, XCL and XCK into boot_switch and clocks, and writes the measurement lines for every transistor it reaches, so that a transistor added to either cell is measured without an edit to the bench. The lines interpolate the frame's waveforms onto a 1 ps grid. A transistor's figure is the larger of its peak less 100 mV and the highest level that it holds through 100 ps (the least over 101 consecutive points of the grid). An excursion above 1.98 V therefore passes only if it stays within 100 mV and lasts at most 100 ps. Forward bias is the body's excess over the lower channel end for an nfet, and for a pfet the higher channel end's excess over the well and the substrate's excess over a well that is not on vdd. The bench echoes the transistor that sets each figure. A waveform that cannot be read leaves its transistor at 1e9 V, so the row fails as well as the run.

``tests/test_stress.py`` drives the same lines from a stand-in of two nfets and a pfet (``tests/cases/stress_stand_in.spice``). An overshoot of 101 mV lasting 50 ps reads 1.981 V and one of 99 mV reads 1.979 V, from the gate while on, from the drain while on and from the gate while off, and forward biases of 301 mV and 299 mV read within 0.3 mV, a pfet's drain over its well included. An excursion to 2.03 V lasting 101 ps above 1.98 V reads 2.03 V, and one lasting 99 ps reads 1.93 V, its peak less 100 mV. The worse of two nfets sets the figure and is echoed in both orders, a transistor with a missing waveform fails the run and reads 1e9 V, and the same waveforms read in Python by ``stress.evaluate`` agree within 1 mV. A bench whose device list lacks a transistor of the netlists fails ``stress.check``, and the committed bench is checked against the cells. The bench itself, run at typical with the codes of its calibration there and with the frame's waveforms written out, agrees with a Python search of those waveforms within 5 mV for the largest terminal voltage, the stress figure and the forward bias.

``studies/switch_stress.txt`` runs integrator_hold at the five corners with the switch cell and clock generator of commit fb1b65c and with those built now, and reads each group of transistors from the frame's waveforms. The table gives the stress figure and the forward bias of each group in the calibrated frame (V).

=========  =======  ==============  ==============  ===============
corner     cells    hold switches   clamp           clock generator
=========  =======  ==============  ==============  ===============
typical    fb1b65c  1.966, 0.272    1.954, 0.275    1.953, 0.291
typical    built    1.806, 0.128    1.802, 0.127    1.832, 0.094
slow_hot   fb1b65c  1.804, 0.284    1.805, 0.285    1.794, 0.253
slow_hot   built    1.626, 0.133    1.623, 0.092    1.665, 0.098
slow_cold  fb1b65c  1.750, 0.231    1.757, 0.238    1.788, 0.315
slow_cold  built    1.656, 0.166    1.659, 0.131    1.650, 0.139
fast_cold  fb1b65c  2.588, 0.272    2.436, 0.270    2.142, 0.337
fast_cold  built    1.984, 0.120    2.003, 0.169    2.003, 0.112
fast_hot   fb1b65c  2.127, 0.354    2.235, 0.376    2.135, 0.263
fast_hot   built    1.986, 0.191    1.982, 0.179    2.023, 0.089
=========  =======  ==============  ==============  ===============

design_switch_junction holds at every corner (at most 0.191 V, against 0.376 V before), and so does design_clamp_recharge (the clamp's bootstrap within 1 % in 1.13 ns to 3.28 ns of 10.28 ns to 10.57 ns of open time, a share of 0.31 at most, at slow_hot). design_switch_stress holds at typical and the slow corners and misses at fast_cold (2.003 V) and fast_hot (2.023 V), where vdd is the rating itself. There the clock generator's nodes overshoot (Clock generator, above), and its drives carry the overshoot into the switch cells' input inverters (the clamp's nfet at 2.003 V at fast_cold, the hold switches' at 1.986 V at fast_hot). The row stands in ``signoff/pending`` with these figures.

The sign-off run of commit c1b2803 (``signoff run signoff/correlator.toml``, 2026-12-23 23:48 UTC) gave:

.. list-table::
   :header-rows: 1

   * - corner
     - trim code
     - UGF, 0 fF (MHz)
     - droop (%)
     - droop, mid-scale offset (%)
     - pedestal (mV)
     - droop from 1 ns (%)
     - held (mV)
     - held / core
     - held / leaky
     - held / ideal
     - residue (uV)
     - least dead time (ps)
   * - typical
     - 10
     - 705
     - 0.37
     - 0.22
     - +0.72
     - 0.0001
     - -195.5
     - 1.006
     - 0.986
     - 0.856
     - +1.4
     - 348
   * - slow_hot
     - 6
     - 566
     - 0.19
     - 0.002
     - +0.37
     - 0.0001
     - -190.1
     - 1.010
     - 0.963
     - 0.835
     - +0.5
     - 522
   * - slow_cold
     - 5
     - 492
     - 0.12
     - 0.12
     - +0.25
     - 0.0000
     - -199.5
     - 1.008
     - 1.007
     - 0.906
     - -178.6
     - 568
   * - fast_cold
     - 14
     - 890
     - 0.27
     - 0.08
     - +0.50
     - 0.0002
     - -189.1
     - 1.008
     - 0.958
     - 0.736
     - +1.4
     - 275
   * - fast_hot
     - 18
     - 782
     - 0.37
     - 0.19
     - +0.72
     - 0.0002
     - -192.4
     - 1.010
     - 0.970
     - 0.822
     - -1.2
     - 254

hold_droop therefore holds at every corner on the schematic, with at most 0.37 % (fast_hot) against 2 %. Nearly all of it is the pedestal (up to 0.72 mV, toward zero), and from 1 ns after the edge the held value moves by at most 0.001 %. The pedestal has not been split into the core's decay while the switch opens, the channel charge and the clamp's closing. The offset code found was 0 at every corner. With the offset at mid-scale the held value is -405 mV to -977 mV, past the full scale, and the droop stays at or below 0.22 %.

The held value is compared with two references. Against the core's own output at the hold edge it is 1.006 to 1.010, so the switch passes the core's result without loss, and design_hold_transfer holds that ratio between 0.95 and 1.05. Against a leaky integration of the same input by a linear core of the measured A and f_u, design_held_band asks for 0.90 to 1.05. The band comes from the clock path and the switch. The core integrates only from the clamp's opening, 0.26 ns to 0.44 ns after the input starts (the clamp's gate through a fifth of vdd at fast_hot and slow_cold), and the leak weights that part of the input by exp(-T / tau), which takes 2 % to 3 % off the held value of a linear core. The remaining 7 % below the band's lower edge is left for the switch and the kicks of the clamp and hold edges, so that the compression of about 12 % that design review DR5 predicts for a lagging switch fails the row. Above 1, the band allows for the 20 points a decade of the AC run that finds f_u.

At the 200 mV full scale the held value is 0.958 (fast_cold) to 1.007 (slow_cold) of the leaky integration, and design_held_band holds at every corner on the schematic. The core of commit eb5881e gave 0.380 to 0.615 in the same bench at a target of 350 mV, and 0.535 (fast_cold) to 0.784 (slow_hot) at 200 mV (``studies/linearity_remedies.txt``), because its leak grew with the swing. The section below gives the cause and the remedy.

The residue of the previous frame at the end of the next reset is at most 179 uV (slow_cold), 0.09 % of the held value. With the MIM of 17.68 um the reset switch of two fingers left -11.4 mV at slow_cold in the first sign-off run of the rebuilt core (2026-12-22, before this commit), where rst reaches only 1.62 V: the switch of six fingers of 2/0.15 um with ties of two fingers of 1/0.15 um brings it to -0.14 mV (four fingers gave -1.1 mV in a trial run of the same bench). The least dead time at the switches is 254 ps (fast_hot, hold to clamp).

The core of commit eb5881e was also run with the hold switches' gates driven from the hold drive at vdd, without the bootstrap, at slow_cold (``studies/hold_linearity.py`` of that commit). It gave 0.940 and 0.509 against 0.941 and 0.503 at targets of 50 mV and 350 mV, and 1.015 and 1.040 against the core's output, so the compression that design review DR5 predicted for that switch did not appear in this frame at slow_cold. The bootstrap is kept, because the held value then follows the core to 1.3 % instead of 4 % and the droop is lower (0.56 % against 0.72 %).

Linear range
------------

The correlator's full scale is a held value of 200 mV, so the core must integrate linearly to 200 mV at every corner. The core of commit eb5881e did not. In integrator_hold with its input scaled to each target, its held value against the leaky integration of a linear core fell with the swing (``studies/core_linearity.txt``, at that core's sign-off codes):

==========  =====  =====  ======  ======  ======
corner      20 mV  50 mV  100 mV  200 mV  350 mV
==========  =====  =====  ======  ======  ======
slow_cold   0.975  0.941  0.855   0.677   0.503
fast_cold   0.966  0.896  0.747   0.535   0.380
==========  =====  =====  ======  ======  ======

The study splits the core's large-signal conductance with DC sweeps at its sign-off codes. The inputs sit on vtrip, and vgm and vtrip are held at the bias's operating point by ideal sources, a floating source sweeps the differential swing across out_p and out_n, and a copy of each part of the core (X1, the self-connected inverters, the cross-coupled inverters, the trim pairs) hangs on voltage-controlled followers of the two nodes, so that its current is read alone. The parts add up to the core's current within 0.1 nA. The table gives the conductance per side (the odd part of the current over the swing) at 10 mV and at 200 mV of differential swing.

==========  ==========================  ===============  ===============  ==========
corner      part                        10 mV (uS)       200 mV (uS)      change
==========  ==========================  ===============  ===============  ==========
fast_cold   core                        53.9             468.4            +415
fast_cold   X1                          496.5            513.1            +17 (3 %)
fast_cold   self-connected              2326.5           3457.5           +1131 (49 %)
fast_cold   cross-coupled               -1837.8          -2395.7          -558 (30 %)
fast_cold   trim pairs                  -931.4           -1106.4          -175 (19 %)
slow_cold   core                        64.9             233.5            +169
slow_cold   X1                          170.0            171.3            +1 (1 %)
slow_cold   self-connected              1423.9           2175.2           +751 (53 %)
slow_cold   cross-coupled               -1254.8          -1767.3          -513 (41 %)
slow_cold   trim pairs                  -274.2           -345.7           -72 (26 %)
==========  ==========================  ===============  ===============  ==========

X1's output conductance stays nearly flat. The network compresses the core, because its self-connected inverters expand faster with the swing than the cross-coupled inverters and the trim pairs that cancel them, which take back only 65 % (fast_cold) and 78 % (slow_cold) of their rise. A self-connected inverter's drain follows its gate, so drain-induced barrier lowering adds to its expansion, while the cross-coupled inverter's drain moves against its gate and takes from it. In a study copy whose self-connected inverters have their drains held at the common mode by ideal sources while their gates follow the node, their rise falls by 27 % (fast_cold) and 17 % (slow_cold), and held/leaky at 200 mV rises to 0.701 and 0.809. The drain effect is therefore a part of the cause, not the whole. The rest is the size of the network: at r = 0.5 the self-connected inverters carry 2327 uS a side against a net conductance of 54 uS (fast_cold), so a small difference in the parts' relative expansion becomes a large change of the core's conductance. The common mode of the two nodes falls by 12.0 mV (fast_cold) and 6.2 mV (slow_cold) at 200 mV.

The plan takes the units to be in weak inversion (gm / I near 30 per volt at the regulated rail, and still weak at slow_cold). One self-connected gm_cell at slow_cold on that core's rail carries 15.73 uA with a gm of 666.6 uS (nfet and pfet) and a gds of 42.7 uS, so n UT = 2 I / gm = 47.2 mV and eta = gds / gm = 0.064, about 21 per volt a device, in moderate inversion. The weak-inversion model of its current, sinh(u) / u with u = (1 + eta) v / (n UT), gives 1.226 at 50 mV on the node, and the sweep of the unit gives 1.142, so the model's expansion is 1.6 times the simulated one (it would meet the sweep at n UT = 58.9 mV). This is the hand check of the study. It catches a factor of 2 but misses its 30 % tolerance, and ``tests/test_linearity.py`` keeps the comparison on the committed sweep as a listed miss (strict xfail), beside a test of the figures themselves.

The remedy follows from the split: a network much smaller than X1. At r = 0.1 the self-connected inverters carry about 440 uS a side at fast_cold, and the cross-coupled inverters and trim pairs that cancel X1's drain conductance are larger than they are, so their compression balances the self-connected inverters' expansion. In the rebuilt core the network's conductance moves by 1.7 % (fast_cold) and 11 % (slow_cold) from 10 mV to 200 mV, and the core's by +4 uS and -16 uS against +415 uS and +169 uS (``studies/core_linearity.txt``). Held/leaky of the rebuilt core, calibrating in each run:

==========  =====  =====  =====  ======  ======  ======
corner      code   20 mV  50 mV  100 mV  200 mV  350 mV
==========  =====  =====  =====  ======  ======  ======
typical     10     0.979  0.969  0.969   0.988   1.068
slow_hot    6      0.964  0.960  0.960   0.965   0.979
slow_cold   5      0.967  0.966  0.971   0.997   1.096
fast_cold   14     0.964  0.965  0.960   0.963   1.048
fast_hot    18     0.968  0.969  0.969   0.972   0.991
==========  =====  =====  =====  ======  ======  ======

design_held_band (0.90 to 1.05) holds to 200 mV at every corner. Past the full scale the core turns expansive at typical and slow_cold: at slow_cold its conductance per side falls from 16 uS at 10 mV to 0.3 uS at 200 mV and -9.5 uS at 250 mV, and at 350 mV the held value is 1.096 of the leaky integration. A product that overloads the integrator past about 250 mV of held value can therefore run away until the reset, which no run has tested yet. About 3 % of the band is lost at every level down to 20 mV, in every variant, so it lies in the frame (the clamp's late opening and the edges), not in the core's linearity.

Four other remedies were tried on the core of commit eb5881e against the rebuilt core (R1), each calibrated at the five corners as the sign-off benches calibrate (``studies/linearity_remedies.txt``, 110 runs on the tree of this commit before it was committed, 2026-12-22 15:47 UTC). R2 draws every network and trim device at L = 0.30 um with the widths kept. R5 draws the network alone at L = 0.30 um, the plan's longer channel. R3 puts a res_high_po resistor of gm R = 1 at typical in the source of every network finger. R4 builds X1 and the network from one-finger units of 8/16 um on the same bias, with a 0.55/1.10 um trim unit and the MIM resized to 14.56 um for 900 MHz at fast_cold. R2, R5 and R3 take the count of cross-coupled units whose first latched code lies furthest inside codes 5 to 28 at every corner; for R2 no count does, and three units latch inside the window at two corners only.

=========  =======  ========  =========  =========  ========  ==================================
core       typical  slow_hot  slow_cold  fast_cold  fast_hot  held/leaky at 200 mV
=========  =======  ========  =========  =========  ========  ==================================
eb5881e    0.686    0.784     0.677      0.535      0.692     compressed at every corner
R1         0.988    0.965     0.997      0.963      0.972     in the band at every corner
R2         --       1.086     1.350      --         --        no code latches at three corners
R5         1.371    1.064     1.272      1.561      1.137     expands at every corner
R3         2.067    1.204     3.022      5.700      1.662     expands at every corner
R4         0.756    0.834     0.743      0.589      0.744     compressed at every corner
=========  =======  ========  =========  =========  ========  ==================================

=========  =================  ================  =========  ============  ================
slow_cold  UGF, 0 fF (MHz)    UGF, 50 fF (MHz)  DC gain    code, latch   integrator (mA)
=========  =================  ================  =========  ============  ================
eb5881e    514                484               32.3 dB    8, 10         0.544
R1         464                440               44.5 dB    5, 7          0.435
R2         434                415               53.8 dB    14, 16        0.441
R5         569                536               34.2 dB    8, 10         0.458
R3         612                571               33.0 dB    12, 14        0.486
R4         313                293               34.1 dB    7, 9          0.425
=========  =================  ================  =========  ============  ================

A longer channel lowers the network's gm / I, so its inverters expand less, but at r = 0.5 the network is still much larger than the core's net conductance. In R5 and R3 the held value overshoots the linear one, by up to 56 % (R5) and by a factor of 5.7 (R3, fast_cold). Their single cross-coupled unit leaves most of the negative conductance to the trim pairs at L = 0.15 um, whose expansion with the swing is the likely cause, but no run has split it. At L = 0.30 um the trim pairs of R2 step G so finely that 31 codes cannot span the corners' spread of G at code 0 (86 uS to 699 uS with three cross-coupled units), and three corners never latch. One-finger units (R4) change the density but not the balance of the network, and leave slow_cold at 293 MHz with 50 fF, below the 300 MHz limit. The remedies on the earlier core keep its nineteen rail units, so a network that draws less leaves more current to X1: vgm rises by 31 mV to 93 mV at the regulated corners and the UGF at fast_cold reaches 1393 MHz (R3) and 1445 MHz (R5), over the 1.2 GHz limit. Each would need its own first cut; none was pursued, because R1 holds the band at every corner with a higher DC gain and less current, and keeps slow_cold above 350 MHz after extraction by the estimate below.

Supply current
--------------

The integrator's supply is its rail current from vgm and the current of its vdd port (the trim decoders, the clock generator and the offset trim's reference), read after the operating point of integrator_ac at the calibrated code with 0 V meters in a study copy of the bench (``studies/linearity_remedies.txt``). The bias's own current is the whole supply less the integrator's. The figures are quiescent, with the outputs held equal, and rise with the swing in a frame.

==========  ======  ===============  =========  ==============  ======  ===============  ==================  ===================
corner      vdd     integrator (mA)  bias (mA)  with bias (mA)  P (mW)  P with bias      UGF 0 fF / P        UGF 50 fF / P
                                                                        (mW)             with bias (MHz/mW)  with bias (MHz/mW)
==========  ======  ===============  =========  ==============  ======  ===============  ==================  ===================
typical     1.80    0.365            0.149      0.513           0.656   0.924            1077 / 765          1018 / 723
slow_hot    1.62    0.384            0.155      0.539           0.622   0.873            912 / 650           867 / 617
slow_cold   1.62    0.435            0.334      0.769           0.704   1.245            659 / 373           624 / 353
fast_cold   1.98    0.356            0.147      0.504           0.706   0.997            1264 / 894          1187 / 840
fast_hot    1.98    0.501            0.194      0.695           0.991   1.376            789 / 568           741 / 534
==========  ======  ===============  =========  ==============  ======  ===============  ==================  ===================

The UGF over power is given for the integrator alone and with the bias. The rebuilt core draws 0.365 mA at typical against 0.551 mA for the core of commit eb5881e, because its network and trim carry less current. At slow_cold the vdd port carries 0.277 mA against 0.075 mA at typical, in every core of the study; it is most likely the offset trim's reference, which follows ioffset's rise to 121.8 uA there (design review DR19), but no run has split it. As a second simulation, bias_op of the sign-off run at typical, with eleven gm_cell loads in place of the integrator, draws 438 uA from vdd, against 0.289 mA of integrator rail and 0.149 mA of bias here.


X1's input range
----------------

The multiplier's full scale is chosen from X1's input range. ``studies/x1_range.txt`` sweeps the differential input of X1's four units a side, on the rail of the rebuilt core at its calibrated code, with the outputs held at vtrip by followers, and finds where X1's large-signal transconductance I / v departs from its small-signal gm1.

==========  ========  ================  ================  ===================
corner      gm1 (uS)  2 % (mV, diff.)   5 % (mV, diff.)   I / v over gm1 at 200 mV
==========  ========  ================  ================  ===================
typical     3743      54.4              86.2              1.260
slow_hot    3344      61.1              96.9              1.205
slow_cold   2676      39.8              63.0              1.489
fast_cold   4280      40.8              64.6              1.461
fast_hot    3808      71.9              114.0             1.150
==========  ========  ================  ================  ===================

X1 expands rather than compresses: I / v rises above gm1 with the input. The least input ranges are 39.8 mV differential for 2 % and 63.0 mV for 5 %, both at slow_cold. Both signs give the same figure because the schematic pair has no mismatch.

Slow_cold after extraction
--------------------------

Design review DR23 asks for the slow_cold UGF with 50 fF with the unit's extracted capacitances on every core node. ``studies/core_parasitics.py`` reads the capacitance that extraction adds to one gm_cell from ``build/extracted/gm_cell.spice`` against ``cells/gm_cell.spice``: 0.87 fF from input to output, 5.34 fF from the input to the rails and 18.83 fF from the output to the rails, of which 5.95 fF are the drain junctions that the schematic lacks. The same figures came from the admittances of the drawn and extracted unit in one run. gm_net and gm_trim have no layout, so their figures are the unit's scaled by device width (0.2 and 0.026), an estimate. Each core node carries X1's four outputs, five gm_net inputs and outputs and 31 gm_trim inputs and outputs, 127.6 fF a side in all.

=============================  ===========  ============  ============  ===========
integrator_ac at slow_cold     trim code    UGF, 0 fF     UGF, 50 fF    DC gain
=============================  ===========  ============  ============  ===========
schematic                      5            492 MHz       466 MHz       44.00 dB
with the added capacitance     5            431 MHz       411 MHz       44.00 dB
=============================  ===========  ============  ============  ===========

A hand estimate that scales the run's own UGF by the first cut's measured node (188.1 fF and 716.3 fF of MIM at slow_cold) over the node with the added capacitance gives 431 MHz and 411 MHz, within 0.1 % of the simulation; from the first cut's measured pass, whose rail sat about 20 mV below vdd, it gives 408 MHz and 388 MHz. The core keeps 411 MHz with 50 fF, above the 350 MHz of the budget, and a side could take about 190 fF more of routing, switches and MIM connections before it reaches 350 MHz (``studies/core_parasitics.txt``, run on the tree of commit c1b2803). The run's rail sat 13 mV below vdd. At the 30 mV that design_bias_pinned allows, the unit's gm would be about 17 % lower (about 1 % a millivolt, design review DR23), which would bring the figure to about 340 MHz, so the rows over mismatch at slow_cold, where the rail sits 13 mV to 20 mV below vdd, matter to the budget of the layout's wiring. Routing between units, the hold switches, the clamp and the MIM connections are not in the estimate.

Planted fault
-------------

``tests/faults/double_negative_resistance.patch`` doubles the fixed cross-coupled pair (X6_4 to X6_6 and X3_4 to X3_6 in a copy of ``cells/integrator.spice``), so that k is 3.0 at code 0. Two fault entries hold it on the schematic items, double_negative_resistance_gain on integrator_dc_gain/schematic and double_negative_resistance_stability on integrator_stability/schematic. In the sign-off run of this commit's tree both entries were caught (faults 2 of 2). The fault copy latched at code 0 at four corners, with -100 dB and an output conductance of -81 uS (fast_cold) to -279 uS (slow_hot). At fast_hot it stayed stable at code 0 (29.2 uS, 42.3 dB), so there the built network latches above k = 3.0, against the 2.80 that the equation layer gives from the gm_cell's gm/gds. That gap has not been split between the gm_net unit's own gm/gds and the load of the other cells on the node. When the layout exists, the entries move to the extracted rows.
