First cut of the integrator
===========================

``sial-integrator first-cut`` sizes the integrator core and its two trims in two passes (``make first-cut``). The budget pass works from the equation layer and the characterised gm_cell. It reads the extracted gm_cell rows of ``gm_cell_characterisation.csv`` and the pair offset of ``studies/pair_offset.txt``, simulates a 10 um and a 5 um MIM at each corner of the specification to get the capacitor's area and edge terms, and runs ``benches/bias_op.sp`` once at typical on the schematic bias cell for its ioffset current. The measured pass then simulates the schematic of the core at every corner and sets the gain-trim unit and the MIM from what it finds. The command writes ``sial_integrator/sizes.toml``, whose header names its inputs, its run and the keys that each pass set, and the two gm_trim finger widths of ``sial_integrator/cells.toml``.

The figures below are from that file, made by the first-cut run of commit 954b9f9 with uncommitted changes (2026-12-22 00:38 UTC, the trim switches of commit ba45c62) on the characterisation of commit 722cf26. The run took 47 s on 8 cores: ten MIM runs, one bias run and 20 core runs (four passes at five corners, 34 s).

Budget pass
-----------

Every inverter of the core is built from gm_cell instances (two fingers of 8 um nfet and 16 um pfet), so they all share one rail and one current density. At a corner where the unit reaches its regulated gm of 880 uS, X1 of n units has gm1 = 880 uS x n. At slow_cold the rail pins at vdd less 60 mV, and gm1 is the unit's pinned gm scaled the same way.

The node capacitance follows the budget of the plan: 3.2 times the Cgg of X1 (its drain, the network at r = 0.5, the trim pairs, the Miller part of the cross-coupled pair and the switches), 10 fF of wiring, the load, and the MIM. Cgg is the extracted cell's gate capacitance at the terminals, at that corner's operating point. The UGF is gm1 / (2 pi C) at each corner, with and without the 50 fF load and with the MIM at that corner's capacitance.

X1 is the fewest gm_cell units for which the MIM that puts slow_cold (50 fF load, high capacitors) on its 350 MHz budget is at least the generator's least 2 um square, and whose network at r = 0.5 is a whole number of units. An odd X1 is therefore stepped over. Where no X1 reaches the budget, the aim falls to 5 percent above the specification's 300 MHz. An X1 of any size cannot pass gm / (2 pi 3.2 Cgg), the ceiling at which its own capacitance swamps the rest.

The fixed k and the gain trim come from the k windows of the equation layer at each corner's gm/gds. The cross-coupled pair is the largest whole number of units that leaves three trim steps of margin below the lowest latch point. The trim has five binary bits (trim[4:0]). Its step in k is the lesser of the step that moves G by gm1 / 60 at every corner and the step that puts the top of the trim at k = 1.8, (1.8 - k_fixed) / 31. It is then rounded down so that the trim unit's nfet is a whole number of 10 nm. The trim unit is one inverter cell, gm_trim, of one nfet finger and one pfet finger of twice the width at L = 0.15 um, and its nfet width is the step in k times the self-connected nfet width. Bit b is 2^b gm_trim units on each side. The top of the trim must lie three steps past the highest latch point, and the unit's nfet must be at least the kit's 0.42 um. The measured pass keeps X1, the network and the fixed pair, and replaces the trim unit's width and the MIM.

The offset trim has a sign bit and six magnitude bits (offset[6:0]) of current, and its step is at most a twentieth of the 3-sigma offset current of X1. The pair offset study gives the input offset sigma of a pair of single gm_cell units at typical. With n units a side, the differential offset current of X1 has a sigma of gm_unit x sigma_pair x sqrt(n), with gm_unit the regulated 880 uS. The trim current is mirrored from the bias cell's ioffset sink. The integrator takes it into a pfet diode of P fingers, copies one finger of that into an nfet diode of N fingers, and bit b is 2^b nfet fingers of the diode's size, so the step is ioffset / (P N). P is the least whole number at or above the square root of ioffset over the largest step, and N the least that gives P N at least that ratio. The six bits must reach the 3-sigma current.

Measured pass
-------------

The budget puts 3.2 Cgg of X1 on each node, and it gives the gain trim a step in k by width share. The drawn core has less capacitance than that, and its trim moves G by less than its width share, so the measured pass sizes the trim unit and the MIM from simulations of the core instead. Each run writes the core in memory from the pass's sizes (the gm_trim writer and the integrator writer's core view, which has X1, the network and the trims straight on the capacitors, without the hold switches, the clamp and the clock generator) and includes the gm_cell and bias schematics of ``cells/``. The hold switch lowers the UGF by about 3 % (``integrator.rst``), which the sizes do not yet count. It runs through the project's runner, one ngspice thread a run, with the run folders under the command's ``--folder``.

=====================  ================================================================
port or node           drive
=====================  ================================================================
in_p, in_n             vtrip of the bias, with 0.5 V of AC on each in antiphase for the gain
reset                  0 V (open)
offset[6:0]            0 V
trim[4:0]              vdd or 0 V by the code, code 0 then code 16
out_p, out_n           test current ``iout out_n out_p ac 1`` for the output admittance
operating point        ``.nodeset`` of 0.65 V on both outputs and the nodesets of ``bias_op.sp``
=====================  ================================================================

The output admittance of one side is Y = 2 / (v(out_p) - v(out_n)) with the test current. G is its real part at 10 kHz, and the node capacitance C is its imaginary part over omega at 100 MHz. gm1 comes from the differential gain A at 10 kHz as gm1 = -real(A Y), because near the latch point the susceptance at 10 kHz is no longer small against G. Near its latch point the core also has latched states a few millivolts from the symmetric one, and the operating point can settle in them. An inductor of 1e9 H across the outputs therefore holds them equal at DC, and it carries nothing at the test frequencies.

The step is (G(0) - G(16)) / 16 at each corner, and the latch code is G(0) over the step. The trim unit is the least nfet width on the 10 nm grid (pfet twice it) at which the latch code is at most 26 at every corner: 31 less three steps of mismatch margin and two codes for the step that shrinks above code 16, where the trim pairs that are on take their share of the rail current (at the pass's earlier limit of 28 the calibrated bench latched at code 30 at fast_hot, two codes after the estimate of 27.9). It is found by scaling each corner's measured step linearly with width. At that width the step must be at most gm1 / 60 at every corner, or the cut fails. The MIM is the least side on the 10 nm grid at which every ff corner has UGF = gm1 / (2 pi (C0 + C_MIM)) of at most 900 MHz with no load, where C0 is the measured node less the MIM of the run and C_MIM is the fitted MIM at that corner. slow_cold must then stay at or above 350 MHz with the 50 fF load, or the cut fails. gm1 and C are taken at code 16, the mid code for which the bias rail source is sized. The calibrated codes lie above it at the fast corners, where gm1 falls further as more trim pairs draw from the rail, and below it at slow_cold, where the code moves gm1 by only 2 percent.

The pass starts from the budget's sizes and is repeated at the sizes that each run gives, until a run gives back the sizes it was made with (at most six runs at each corner). The last run is then the check at the final sizes. The step grows more slowly than the width, so the linear scaling falls short at first.

=====  ===============  ==========  ========================
run    gm_trim nfet     MIM side    highest latch code
=====  ===============  ==========  ========================
1      0.82 um          4.76 um     31.61 (fast_hot)
2      1.00 um          13.49 um    28.38
3      1.10 um          12.82 um    25.99
4      1.10 um          12.40 um    25.99
=====  ===============  ==========  ========================

Result
------

=====================  ================================================================
X1                     4 gm_cell units a side, 8 fingers, 64/128 um
regulated gm1          3520 uS
network                r = 0.5: self-connected 2 units, 32/64 um
cross-coupled pair     2 units, k = 1.000
gain trim              5 bits of 0.0344 in k by width share
gm_trim                nfet 1.10 um, pfet 2.20 um, one finger each at L = 0.15 um
MIM                    12.40 um square, 315.0 fF at typical
offset trim            sign and 6 bits of 0.680 uA, P = 7, N = 6
=====================  ================================================================

The last core run gives the figures below. G, C and the step are those of one side, and C is the node less the MIM.

==========  ========  ========  =========  ==========  ==========  ===============  ================
corner      gm1 (uS)  C (fF)    step (uS)  gm1 / step  latch code  UGF, 0 fF (MHz)  UGF, 50 fF (MHz)
==========  ========  ========  =========  ==========  ==========  ===============  ================
typical     3548      462.2     46.19      76.8        14.90       727              683
slow_hot    3123      475.1     39.58      78.9        11.16       598              564
slow_cold   2634      459.8     34.27      76.9        10.04       513              484
fast_cold   4159      459.5     56.50      73.6        19.66       900              843
fast_hot    3782      482.0     41.20      91.8        25.99       794              745
==========  ========  ========  =========  ==========  ==========  ===============  ================

fast_hot sets the trim unit and fast_cold sets the MIM. Every corner lies inside the 300 MHz to 1.2 GHz of the specification with and without the load, and the regulated corners sit between 564 MHz and 843 MHz with the load. slow_cold keeps 484 MHz with the load against its budget of 350 MHz, so the pinned corner is no longer the one that sizes the MIM. At code 0, gm1 is 2 to 10 percent higher than at code 16 and C between 4 percent lower and 2 percent higher, because the trim pairs that are switched on draw from the same rail.

The node is about two thirds of the budget's 3.2 Cgg of X1 (695 fF at typical), so the MIM now carries about 40 percent of the integration capacitance (315.0 fF of 777 fF at typical). At the budget's sizes (run 1) the fast corners reached well above the 1.2 GHz limit with no load.

The trim rail switches were first one finger for every four units of a bit, so bits 0 and 1 had switches sized for four units and the other bits saw a larger drop on their rails. The step then fell at the carries into bit 2 (21 uS at fast_hot against about 40 uS elsewhere) and, with mismatch, became negative at the carry into bit 4 in one sample of 30. Every unit now has one header finger of 2/0.15 um and one footer finger of 1/0.15 um, which also raised the step at a given width: with them the unit came to 1.02 um at the earlier limit, and the limit of 26 takes it to 1.10 um. The 1.10 um unit brings the latest latch estimate to code 26.0 with a step of gm1 / 74 to gm1 / 92, inside the gm1 / 60 of the plan. In width terms the trim reaches k = 2.07, past the 1.8 of the budget, and the doubled pair of the planted fault (k = 2.0) latches at code 0 whatever the trim width (``integrator.rst``).

Budget figures
--------------

The budget pass expects the UGFs below at its own sizes (0.82 um trim unit, 4.76 um MIM of 48.2 fF at typical). They are kept in ``[integrator.expected]`` for the record, and the measured pass replaces them.

==========  ===============  ================
corner      UGF, 0 fF (MHz)  UGF, 50 fF (MHz)
==========  ===============  ================
typical     741              695
slow_hot    753              705
slow_cold   374              350
fast_cold   726              682
fast_hot    749              702
==========  ===============  ================

==========  ==========  =======  ======================
corner      k at least  k below  trim step, gm1 over
==========  ==========  =======  ======================
typical     1.2791      1.3891   85.6
slow_hot    1.1681      1.2752   83.4
slow_cold   1.1633      1.2704   83.3
fast_cold   1.4446      1.5589   89.0
fast_hot    1.4842      1.5995   89.7
==========  ==========  =======  ======================

Three units of gm_cell would put slow_cold on its budget too, but their network would be one and a half units, which cannot be built from gm_cell instances. Four units is the least X1 that can. By the budget, slow_cold sits on its 350 MHz budget (its ceiling is 410 MHz).

The range sets the budget's gain trim step. (1.8 - 1.0) / 31 is 0.0258 in k, 0.826 um of nfet, which rounds down to 0.82 um and 0.0256 in k. By the budget that step moves G by gm1 / 83.3 (slow_cold) to gm1 / 89.7 (fast_hot). The windows span 1.16 to 1.60, so no fixed k serves every corner, and the fixed pair at k = 1.0 lies a margin of 0.0769 in k (three budget steps) below the lowest of them.

The pair offset study gives 2.635 mV sigma, so X1 of four units a side has 3 x 880 uS x 2.635 mV x 2 = 13.91 uA of differential offset current at 3 sigma, and the step may be at most 0.696 uA. The bias sinks 28.55 uA on ioffset at typical (bias_op with eighteen gm_cell loads on vgm), which is 41.0 such steps. P = 7 and N = 6 give 42 steps of 0.680 uA, and the six bits reach 42.8 uA, about three times the 3-sigma current. The step follows ioffset across the corners. The output_offset row is taken at typical only, and at slow_cold, where the bias current outputs carry about 120 uA, the step is about four times larger.

The bias rail source has nineteen units, for the sixteen gm_cell units of the core, two units of trim pairs at mid code and the vtrip replica (``bias.rst``). With the 1.10 um trim unit, code 16 puts 16 x 2 x 1.10 um of trim nfet on vgm, which is 2.2 gm_cell units.

With the unit's earlier eight fingers of 2 um and 4 um, the slow_cold ceiling was 344 MHz and no X1 reached the budget. The first cut then needed 36 fingers (72/144 um) for 315 MHz. With wider fingers three units would reach the budget, and the whole-unit network makes it four.

Limits of the figures
---------------------

The core runs are AC runs of the schematic with the schematic bias, at codes 0 and 16. They carry no extraction, no wiring and no hold switch, and the calibration was not run in them, so no figure is at a calibrated code. ``integrator.rst`` gives the calibrated figures of integrator_ac at these sizes.
