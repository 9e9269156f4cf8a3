Integrator
==========

The integrator is a Nauta transconductor integrator built from gm_cell units on the rail vgm. X1 drives the two core nodes (core_p, core_n) from the multiplier, and each core node is loaded by a self-connected inverter and by one driven from the other node, whose negative conductance lifts the DC gain. Five trim pairs add negative conductance in binary steps set by trim[4:0], and a current trim set by offset[6:0] cancels the offset. Bootstrapped hold switches connect the core nodes to the MIM capacitors on out_p and out_n while the core integrates, a bootstrapped clamp shorts the core nodes while the hold switches are open, the reset switch K2 shorts the outputs to vtrip, and the clock generator makes the three drives from the integrate and reset inputs. ``sial_integrator.schematic`` writes ``cells/integrator.spice`` from the first cut's counts in ``sial_integrator/sizes.toml`` (``first_cut.rst``) and the switch and mirror sizes under ``[integrator]`` and ``[boot_switch]`` in ``sial_integrator/cells.toml``.

The cell, its trim unit gm_trim, the switch cell boot_switch and the clock generator clocks are built and signed off at schematic level so far. Their layouts are not drawn yet.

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
X5_1, X5_2            core_p self-connected  2 units a side, r = 0.5
X4_1, X4_2            core_n self-connected
X6_1, X6_2            core_n to core_p       2 units a side, the fixed part of k = 1.0
X3_1, X3_2            core_p to core_n
XT<b>P<n>, XT<b>N<n>  cross-coupled          2^b gm_trim units a side for bit b
XHP, XHN              core_p to out_p,       hold switches K1, boot_switch
                      core_n to out_n
XCL                   core_n to core_p       clamp, boot_switch
XCP, XCN              out_p, out_n to vss    MIM, 12.40 um square (315 fF at typical)
XMK1, XMK2            out_p to out_n         reset short, 2 fingers of 2/0.15 um
XMKP1, XMKN1          out_p, out_n to vtrip  reset ties, 1/0.15 um
XCK                   integrate, reset       clocks: hold, clamp and rst drives
====================  =====================  ================================================

Every inverter of the core is a gm_cell or gm_trim instance, repeated, so that they all share one rail and one current density. gm_trim is one nfet finger of 1.10 um and one pfet finger of 2.20 um at L = 0.15 um, the gm_cell's ratio.

Each trim bit has one pfet header (gate tn<b>, from vgm) and one nfet footer (gate trim<b>, to vss) shared by its two sides, with one finger of 2/0.15 um and of 1/0.15 um for every unit of the bit, so that every unit sees the same drop on its rails. The two sides of a bit draw their differential current from each other, so the switches carry only the common-mode current and add no degeneration to the negative conductance. With one finger for every four units, bits 0 and 1 had oversized switches, the step fell to 21 uS at the carry into bit 2 at fast_hot, and one mismatch sample of 30 had a negative step at the carry into bit 4 (``first_cut.rst``). A disabled bit floats between its open switches and adds capacitance but no conductance. A small CMOS inverter from vdd makes tn<b> from trim<b>.

The offset trim copies ioffset into a pfet diode of seven fingers of 2/0.5 um (XMOR), copies one finger of that into an nfet diode of six fingers of 1/2 um (XMOD), and bit b sinks 2^b fingers of the same nfet (XMOU<b>_). An nfet steers each bit into the sum node osum while the bit is set, or into vdd while it is not, so that the bit current never stops, and the sign bit connects osum to core_p or to core_n, on the core side of the hold switches, where the clamp carries the trim current while the switches are open (design review DR15). The step is ioffset / 42, 0.680 uA at typical. At slow_cold, where the bias's current outputs carry about 120 uA, the step is about four times larger.

Calibration
-----------

The benches calibrate the core as the chip would: trim[4:0] and offset[6:0] are DC sources in the bench that the control section changes with ``alter``, without ``reset``, and every search step is a short transient from reset. In each transient integrate is high and reset falls at 0.1 ns, so that the clock generator opens the reset switch and the clamp and then closes the hold switches. A differential input pulse of 12 mV from 0.8 ns to 1.1 ns sets the start, and the differential output is read at 2.3 ns (the start) and 6.3 ns (the end). The clamp's gate is below 0.1 V by 0.41 ns (fast_cold) to 0.69 ns (slow_hot) into the transient, and the hold switches' gates are within 1 % of their bootstrapped level by 2.2 ns at every corner (at the calibrated codes), so the pulse charges the core nodes alone and the output is read with the capacitors connected. A pulse after the hold switches had closed (2.3 ns to 2.6 ns) came too late: a latched core ran away on its core nodes from the clamp's opening, both runs of a pair started 140 mV to 460 mV to one side, and the search at slow_cold called code 26 where code 10 latches. The template ``sial_integrator/templates/calibration.j2`` holds the search, and ``sial_integrator.benches`` writes it into every calibrated bench.

1. Code 0 is run from +V0 and from -V0 with the offset trim off. The core is called latched when the two runs end further apart than they started. If code 0 latches, no code is stable, and the codes are reported as zero and measured there. An offset search on a latched core would leave a large trim current that pushes both later runs the same way and hides their spread, which the planted fault showed at slow_cold.
2. The offset trim is set at gain code 0 by the sign of the drift from a zero start with both inputs at zero. The sign bit opposes the first drift, and each magnitude bit from the top is kept while the drift keeps its sign (seven runs).
3. The gain code is found by bisection from code 1 for the first code whose two runs spread apart (five pairs), and the code is set two codes below it, or to 0 where that is below 0. A core that does not latch at code 31 reports 32 as its first latched code and is set to code 30.
4. The offset trim is set again at that code.

A calibration runs 26 transients where code 0 does not latch. The deck prints ``trim_code``, ``first_latched``, ``offset_sign``, ``offset_magnitude`` and the threshold shift of one X1 nfet finger before and after the search (``delvto_before_mv``, ``delvto_after_mv``), which shows that the mismatch sample was kept. ``sial_integrator.calibration`` reads the codes back and replays the bisection from the runs' printed starts and ends.

The latch cannot be called from the sign of the drift after reset, because with an offset current I the output from a zero start follows (I/G)(1 - exp(-Gt/C)), which has the sign of I whether G is positive or negative. Comparing the signs of two runs started at +V0 and -V0 fails too, because the offset moves the threshold of that test away from G = 0 (``studies/two_start.txt``: 11 wrong calls of 30). In a linear core the difference of the two runs is 2 V0 exp(-GT/C), whatever the offset, so it grows only where G < 0.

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

``signoff run signoff/correlator.toml`` on a clean clone of commit eb5881e (2026-12-22), the first with the hold switches, the clamp and the clock generator in the cell, gave the figures below. The schematic items of signoff simulate the integrator's schematic with the bias cell that signoff extracted from its layout. The UGF limits are 300 MHz to 1.2 GHz, the DC gain at least 26 dB and the output conductance above zero. The trim step is the output conductance at the calibrated code less that one code above it.

==========  =========  ======  ===============  ================  ============  =========  ==========
corner      trim code  offset  UGF, 0 fF (MHz)  UGF, 50 fF (MHz)  DC gain (dB)  gout (uS)  step (uS)
==========  =========  ======  ===============  ================  ============  =========  ==========
typical     13         0       724              681               33.2          77.8       43.0
slow_hot    9          0       604              569               33.0          72.0       38.1
slow_cold   8          0       514              484               32.3          63.9       33.7
fast_cold   19         0       865              810               37.8          52.4       50.2
fast_hot    26         0       749              701               38.8          41.5       35.2
==========  =========  ======  ===============  ================  ============  =========  ==========

The codes are those of the cell without the hold switch (``signoff run`` of commit ba45c62), and the hold switch lowers the UGF by 2.3 % (fast_cold) to 3.2 % (slow_hot) with no load.

Over the 30 mismatch samples at typical the least DC gain is 32.7 dB (sample 9), the least output conductance 6.7 uS (sample 16) and the least trim step above the calibrated code 7.0 uS (sample 16). In sample 16 the next code up has an output conductance of -0.3 uS, so the search called the latch one code late there: over the 4 ns of a spread run a conductance that small moves the two runs apart by well under 1 %, which the search cannot tell from a stable core. The trim code lies between 11 and 16 (sigma 1.3 codes) and the signed offset code between -23 and +27 (sigma 10.8 codes), and every sample printed the same threshold shift before and after its search. The UGF runs from 645 MHz to 798 MHz with no load and from 606 MHz to 751 MHz with the load. ``studies/integrator_mismatch.txt`` lists every sample of the run of commit ba45c62, before the hold switch was built.

design_integrator_gain and design_integrator_gain_mismatch hold the DC gain at 29.5 dB or more at every corner and sample, the figure that two steps of at most gm1 / 60 below the latch leave, and the budget's design target of 32 dB is met too. design_trim_step and design_trim_step_mismatch hold the step above the calibrated code above zero, because the bisection takes the latch to be monotonic in the code.

The calibrated codes run from 8 (slow_cold) to 26 (fast_hot) at the corners, and the latest first latched code, 28 at fast_hot, lies three codes below the top of the trim. The bias rail source is sized for two gm_cell units of trim pairs at mid code, which is code 15 with the 1.10 um unit (each code switches on two units of gm_trim, 0.14 gm_cell units). The fast corners sit above it and slow_cold below it. By the measured pass of ``first_cut.rst``, gm1 is 2 to 10 percent higher at code 0 than at code 16, because every code takes its share of the rail current.

Temperature
-----------

A code found at one temperature does not hold over the whole range (``studies/integrator_temperature.txt``: tt, ss and ff and the three worst mismatch samples, calibrated at 27 C and run from -40 C to 125 C with that code). Every case held from 0 C to 100 C. The first latched code rises with temperature, by one code per 26 C at ff, the fastest case, so cooling brings the core to its latch: ff latched at -40 C, and seed 7, the sample with the least output conductance, at -20 C, 47 C below its calibration. Heating lowers the gain instead, and ff fell to 24.4 dB at 125 C. The calibration must therefore be repeated at power-up and whenever the temperature has moved by more than about 20 C since the last calibration, which keeps the drift within one code in every case of the study.

Clock generator
---------------

The cell clocks makes three drives from the integrate and reset inputs: on, high while the core integrates onto the outputs, off, its non-overlapping complement, and rst, the drive of the reset switch. In the integrator (XCK) they drive the hold switches (net hold), the clamp (net clamp) and the reset switch (net rst).

on is the NOR of not(integrate and not reset) and the delayed off and rst, off is the NOR of (integrate and not reset) and the delayed on, and rst is the NOR of not reset and the delayed on. A drive therefore rises only after the drives that touch its node have fallen and their delayed copies have followed, and two inverters of long fingers (0.42/0.5 um and 0.84/0.5 um) in each feedback path set the dead time. Each drive leaves through two inverters, the second of three fingers of 0.84/0.15 um and 1.68/0.15 um.

``benches/clocks_frame.sp`` runs two 40 ns frames with 50 fF on each drive, the first with the inputs of the specification's frame and the second with integrate rising 0.5 ns before reset falls, and prints the six dead times under one name, each from one drive's fall through a fifth of vdd to the next drive's rise through it. design_dead_time holds every one of them at 100 ps or more. ``signoff sim signoff/correlator.toml clocks_frame --schematic`` (2026-12-22, before this commit) gave 221 ps (fast_cold, between on and off) as the least, and an on pulse of 9.51 ns (slow_cold) to 9.80 ns (fast_cold) for the 10 ns integrate input. ``tests/test_clocks.py`` drives the same measurement lines from a stand-in with known edges: 99 ps and 101 ps are read within 0.5 ps, and a missing edge voids the run.

Hold switch
-----------

The hold switches K1 (XHP, XHN) and the clamp (XCL) are instances of boot_switch, an nfet of two 4/0.15 um fingers from its terminal a to b whose gate is bootstrapped from a. While on is low, recharge (on inverted and delayed by two inverters of 0.42/0.5 um and 0.84/0.5 um) holds the bottom plate of a 10 um square MIM capacitor at vss, and a pfet charges the top plate to vdd. When on rises, a pfet connects the top plate to the gate, recharge falls, and an nfet of 0.42 um driven by the gate lifts the bottom plate to a, so that the gate sits above a by the capacitor's voltage after it has shared its charge with the gate, 1.44 V (slow_cold) to 1.65 V (fast_hot) (``hold_plates_v`` of integrator_ac). When on falls, the gate is pulled to vss through an nfet cascode whose gate is on vdd. The three pfets on the top plate (the charger, the plate inverter's pfet and the pass pfet) have their wells on the top plate. The hold switches are bootstrapped from the core nodes, and the clamp from core_n. The sizes are under ``[boot_switch]`` in ``sial_integrator/cells.toml``.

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

The built cell does not yet keep to the usual rules of a bootstrapped switch. Alone, with on driven by edges of 50 ps and 100 ps (``studies/boot_switch_stress.txt``), 10 of its 18 devices are on with more than vdd + 10 mV from gate to source or drain, by up to 359 mV and for up to 686 ps after an edge of on, and junctions are forward biased by up to 359 mV. The worst are the two delay inverters and the bottom-plate pull-down, whose nodes the edges drive past the rails through the gate-drain capacitance, and the charging pfet's well, which the top plate takes below vdd by up to 0.32 V (fast_hot) at turn-on and at recharge. A cell without the delay inverters, with a slow bottom-plate pull-down on off and an nfet that lifts the bottom plate to a while on is high, brings these to 85 mV for at most 136 ps and 113 mV of forward bias in the same study. It recharges its capacitor in 5.7 ns to 17.2 ns, though, too slowly for the clamp, which is open for about 9.4 ns a frame, and a well switch for the charging pfet failed in every form tried. The cell stays as it is until this is solved, and its layout should wait for it.

integrator_hold
---------------

``benches/integrator_hold.sp`` runs the bias cell and the integrator with no load, calibrates as integrator_ac does, measures the DC gain and the UGF with no load at the calibrated codes, and then runs the specification's frame: reset to 4 ns, integrate from 5 ns to 15 ns, hold to 40 ns, and the next frame's reset to 44 ns. The input is on while integrate is high, and its amplitude is set so that a linear core of the measured DC gain A and UGF f_u would integrate it to 350 mV. The frame runs once more with the offset code at mid-scale (sign 1, magnitude 32), whose current the clamp must carry while the hold switches are open (design review DR15).

The hold edge is the instant when the p hold switch's gate has fallen a tenth of vdd below its level at 14 ns. The switch is then still closed, so the change from the hold edge contains the pedestal, and the pedestal is printed as well (design review DR6).

==================  ===========================================================================================
figure              method
==================  ===========================================================================================
droop_pct           magnitude of the change of v(out_p) - v(out_n) from the hold edge to 20 ns after it, over
                    the value at the edge; printed for the calibrated frame and for the mid-scale frame; not
                    printed (and the run fails) where the held value is under 1 mV
held_mv             v(out_p) - v(out_n) at the hold edge
pedestal_mv         the change from the hold edge to 0.5 ns after it
late_droop_pct      the change from 1 ns to 20 ns after the hold edge, over the held value
held_core_ratio     the held value over v(core_p) - v(core_n) at the hold edge
held_ratio          the held value over the leaky integration -2 pi f_u times the integral of the input
                    weighted by exp(-(t_edge - t) / tau) to the edge, with tau = A / (2 pi f_u)
held_ideal_ratio    the held value over the ideal integration, -2 pi f_u times the integral of the input
residue_mv          v(out_p) - v(out_n) at 44 ns, the end of the next frame's reset
dead_time_ps        from one switch gate (or the reset drive) falling through a fifth of vdd to the next
                    rising through it: reset to hold, clamp to hold, hold to clamp, hold to reset
==================  ===========================================================================================

``tests/test_hold.py`` drives the same deck, with the codes and the small-signal figures given, from a stand-in integrator of piecewise-linear outputs and gates (``tests/cases/integrator_hold_pwl.spice``). It reads a droop of 2.01 % and of 1.99 % in both directions of change, the pedestal, the late droop and the residue within 0.005, the held value against the core's output, both integrations against the trapezoid rule at 0.2 %, and dead times of 99 ps and 101 ps in both orders within 0.5 ps. A hold gate that never falls and a held value of 0.5 mV each fail the run.

The sign-off run of commit eb5881e gave:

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
     - 13
     - 724
     - 1.34
     - 1.04
     - +2.32
     - 0.0006
     - -173.5
     - 1.009
     - 0.511
     - 0.314
     - 0.34
     - 326
   * - slow_hot
     - 9
     - 604
     - 0.93
     - 0.75
     - +1.93
     - 0.0005
     - -206.7
     - 1.012
     - 0.615
     - 0.397
     - 0.26
     - 498
   * - slow_cold
     - 8
     - 514
     - 0.84
     - 0.56
     - +1.43
     - 0.0010
     - -170.1
     - 1.013
     - 0.503
     - 0.337
     - -134.1
     - 498
   * - fast_cold
     - 19
     - 865
     - 0.94
     - 0.76
     - +1.23
     - 0.0000
     - -130.9
     - 1.006
     - 0.380
     - 0.269
     - 0.42
     - 215
   * - fast_hot
     - 26
     - 749
     - 1.24
     - 1.00
     - +2.20
     - 0.0002
     - -177.7
     - 1.008
     - 0.514
     - 0.392
     - 1.03
     - 261

hold_droop therefore holds at every corner on the schematic, with at most 1.34 % at typical against 2 %. Nearly all of it is the pedestal (1.2 mV to 2.3 mV, toward zero at every corner), and from 1 ns after the edge the held value moves by at most 0.001 %. The pedestal has not been split into the core's decay while the switch opens, the channel charge and the clamp's closing. The residue of the previous frame at the end of the next reset is at most 134 uV (slow_cold), 0.08 % of the held value, and the least dead time at the switches is 215 ps (fast_cold, hold to clamp). The offset code found was 0 at every corner, and at mid-scale the droop is lower than at code 0, because the larger held value (-168 mV to -297 mV) divides the same pedestal.

The held value is compared with two references. Against the core's own output at the hold edge it is 1.006 to 1.013, so the switch passes the core's result without loss, and design_hold_transfer holds that ratio between 0.95 and 1.05. Against a leaky integration of the same input by a linear core of the measured A and f_u, design_held_band asks for 0.90 to 1.05. The band comes from the clock path and the switch. The core integrates only from the clamp's opening, 0.26 ns to 0.44 ns after the input starts (the clamp's gate through a fifth of vdd at fast_hot and slow_cold), and the leak weights that part of the input by exp(-T / tau), 0.46 to 0.58 for the window T of 10 ns, which takes 2 % to 3 % off the held value of a linear core. The remaining 7 % below the band's lower edge is left for the switch and the kicks of the clamp and hold edges, so that the compression of about 12 % that design review DR5 predicts for a lagging switch fails the row. Above 1, the band allows for the 20 points a decade of the AC run that finds f_u.

The core misses the band at every corner, with 0.380 (fast_cold) to 0.615 (slow_hot), because its leak grows with the swing (``studies/hold_linearity.txt``, the integrator_hold deck at the calibrated codes with the input scaled to each target). At a target of 20 mV the ratio is 0.966 to 0.982, as the band expects, and it falls to 0.90 to 0.95 at 50 mV, 0.75 to 0.87 at 100 mV, 0.54 to 0.69 at 200 mV and 0.38 to 0.51 at 350 mV, lowest at fast_cold. No run has yet split the cause. The likely one is the network: its inverters work in weak to moderate inversion, where their current grows faster than linearly with the swing, and the self-connected inverter of each node and the cross-coupled one that cancels its conductance see the swing with opposite signs at their inputs, so their sum would conduct more as the held value grows. The linear range of the core, about 50 mV to 65 mV of held value for 10 % of compression, is far below the 200 mV of the frame, and design_held_band stands in ``signoff/pending`` until the core is made more linear.

The same study ran the hold switches with their gates driven from the hold drive at vdd, without the bootstrap, at slow_cold, with the reference of the bootstrapped switch. It gave 0.940 and 0.509 against 0.941 and 0.503 at targets of 50 mV and 350 mV, and 1.015 and 1.040 against the core's output, so the compression that design review DR5 predicted for that switch did not appear in this frame at slow_cold. The bootstrap is kept, because the held value then follows the core to 1.3 % instead of 4 % and the droop is lower (0.56 % against 0.72 %).

Planted fault
-------------

``tests/faults/double_negative_resistance.patch`` doubles the fixed cross-coupled pair (X6_3, X6_4, X3_3 and X3_4 in a copy of ``cells/integrator.spice``), so that k is 2.0 at code 0. Two fault entries hold it on the schematic items, double_negative_resistance_gain on integrator_dc_gain/schematic and double_negative_resistance_stability on integrator_stability/schematic. In the sign-off run of commit eb5881e, with the hold switches in the cell, the fault copy printed -100 dB and an output conductance of -635 uS to -1179 uS at all five corners. When the layout exists, the entries move to the extracted rows.
