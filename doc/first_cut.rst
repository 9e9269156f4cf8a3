First cut of the integrator
===========================

``sial-integrator first-cut`` sizes the integrator core and its two trims in two passes (``make first-cut``). The budget pass works from the equation layer and the characterised gm_cell. It reads the extracted gm_cell rows of ``gm_cell_characterisation.csv`` and the pair offset of ``studies/pair_offset.txt``, simulates a 10 um and a 5 um MIM at each corner of the specification to get the capacitor's area and edge terms, and runs ``benches/bias_op.sp`` once at typical on the schematic bias cell for its ioffset current. The measured pass then simulates the schematic of the core at every corner and sets the gain-trim unit and the MIM from what it finds. The command writes ``sial_integrator/sizes.toml``, whose header names its inputs, its run and the keys that each pass set, and the gm_trim and gm_net finger widths and the bias's rail units in ``sial_integrator/cells.toml``.

The figures below are from that file, made by the first-cut run of 2026-12-22 15:02 UTC (commit b32a025 with the uncommitted changes of the linear-range work, which the commit that adds this text holds) on the characterisation of commit 722cf26. The measured pass took ten core runs, two at each corner, in 15 s on 8 cores.

Budget pass
-----------

X1 is four gm_cell units a side (two fingers of 8 um nfet and 16 um pfet each), the size on which the multiplier's node and the offset trim are planned. At a corner where the unit reaches its regulated gm of 880 uS, gm1 = 4 x 880 uS = 3520 uS. At slow_cold the rail pins at vdd less 60 mV, and gm1 is the unit's pinned gm scaled the same way.

The node capacitance follows the budget of the plan: 3.2 times the Cgg of X1 (its drain, the network, the trim pairs, the Miller part of the cross-coupled pair and the switches), 10 fF of wiring, the load, and the MIM. Cgg is the extracted cell's gate capacitance at the terminals, at that corner's operating point. The UGF is gm1 / (2 pi C) at each corner, with and without the 50 fF load and with the MIM at that corner's capacitance. The MIM is the least side that puts slow_cold (50 fF load, high capacitors) on its 350 MHz budget, and it must be at least the generator's least 2 um square. Where that is out of reach, the aim falls to 5 percent above the specification's 300 MHz. No X1 can pass gm / (2 pi 3.2 Cgg), the ceiling at which its own capacitance swamps the rest.

The network is built from gm_net, an inverter cell of one nfet finger and one pfet finger of twice the width at L = 0.15 um. Its self-connected inverters are a tenth of X1's nfet width a side (r = 0.1), two gm_net units of 3.2/6.4 um, because at that ratio the drain effect of the self-connected inverters over the full-scale swing cancels that of X1 against the cross-coupled pair, and the core stays linear to 200 mV of held value (``integrator.rst``, linear range). The core of commit eb5881e had its network at r = 0.5, built from gm_cell units.

The fixed k and the gain trim come from the k windows of the equation layer at each corner's gm/gds, at the network's ratio. The cross-coupled pair is the largest whole number of gm_net units that leaves three trim steps of margin below the lowest latch point. The trim has five binary bits (trim[4:0]). Its step in k is the lesser of the step that moves G by gm1 / 60 at every corner and the step that puts the top of the trim at k = 3.2, (3.2 - k_fixed) / 31, past the highest latch point at r = 0.1 (2.80 at fast_hot). It is then rounded down so that the trim unit's nfet is a whole number of 10 nm. The trim unit is one inverter cell, gm_trim, of one nfet finger and one pfet finger of twice the width at L = 0.15 um, and its nfet width is the step in k times the self-connected nfet width. Bit b is 2^b gm_trim units on each side. A unit below the kit's 0.42 um is raised to it, and the cut fails if that step would move G by more than gm1 / 60. The top of the trim must lie three steps past the highest latch point. The measured pass keeps X1, the network and the fixed pair, and replaces the trim unit's width and the MIM.

The offset trim has a sign bit and six magnitude bits (offset[6:0]) of current, and its step is at most a twentieth of the 3-sigma offset current of X1. The pair offset study gives the input offset sigma of a pair of single gm_cell units at typical. With n units a side, the differential offset current of X1 has a sigma of gm_unit x sigma_pair x sqrt(n), with gm_unit the regulated 880 uS. The trim current is mirrored from the bias cell's ioffset sink. The integrator takes it into a pfet diode of P fingers, copies one finger of that into an nfet diode of N fingers, and bit b is 2^b nfet fingers of the diode's size, so the step is ioffset / (P N). P is the least whole number at or above the square root of ioffset over the largest step, and N the least that gives P N at least that ratio. The six bits must reach the 3-sigma current.

The bias rail source is counted in gm_cell units by nfet width: X1 and the network of both sides, the trim pairs at mid code and the vtrip replica. The first cut writes it into the bias's ``rail_units``.

Measured pass
-------------

The budget puts 3.2 Cgg of X1 on each node, and it gives the gain trim a step in k by width share. The drawn core has less capacitance than that, and its trim moves G by less than its width share, so the measured pass sizes the trim unit and the MIM from simulations of the core instead. Each run writes the core in memory from the pass's sizes (the gm_trim, gm_net and bias writers and the integrator writer's core view, which has X1, the network, the trims and the reset switch straight on the capacitors, without the hold switches, the clamp and the clock generator) and includes the gm_cell schematic of ``cells/``. The hold switch lowers the UGF by about 3 % (``integrator.rst``), which the sizes do not count. It runs through the project's runner, one ngspice thread a run, with the run folders under the command's ``--folder``.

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

The step is (G(0) - G(16)) / 16 at each corner, and the latch code is G(0) over the step. The trim unit is the least nfet width on the 10 nm grid, and at least the kit's 0.42 um, at which the latch code is at most 26 at every corner: 31 less three steps of mismatch margin and two codes for the step that shrinks above code 16, where the trim pairs that are on take their share of the rail current. It is found by scaling each corner's measured step linearly with width. At that width the step must be at most gm1 / 60 at every corner, or the cut fails. The MIM is the least side on the 10 nm grid at which every ff corner has UGF = gm1 / (2 pi (C0 + C_MIM)) of at most 900 MHz with no load, where C0 is the measured node less the MIM of the run and C_MIM is the fitted MIM at that corner. slow_cold must then stay at or above 350 MHz with the 50 fF load, or the cut fails. gm1 and C are taken at code 16, the mid code for which the bias rail source is sized.

The pass starts from the budget's sizes and is repeated at the sizes that each run gives, until a run gives back the sizes it was made with (at most six runs at each corner). The last run is then the check at the final sizes.

=====  ===============  ==========  ========================
run    gm_trim nfet     MIM side    highest latch code
=====  ===============  ==========  ========================
1      0.42 um          4.76 um     18.87 (fast_hot)
2      0.42 um          17.68 um    18.87
=====  ===============  ==========  ========================

Result
------

=====================  ================================================================
X1                     4 gm_cell units a side, 8 fingers, 64/128 um
regulated gm1          3520 uS
network                gm_net 3.2/6.4 um; self-connected 2 units, r = 0.100
cross-coupled pair     3 gm_net units, k = 1.500
gain trim              5 bits of 0.0656 in k by width share, to k = 3.534
gm_trim                nfet 0.42 um, pfet 0.84 um, one finger each at L = 0.15 um
MIM                    17.68 um square, 635.7 fF at typical
offset trim            sign and 6 bits of 0.680 uA, P = 7, N = 6
bias rail              12 gm_cell units
=====================  ================================================================

The last core run gives the figures below. G, C and the step are those of one side, and C is the node less the MIM.

==========  ========  ========  =========  ==========  ==========  ===============  ================
corner      gm1 (uS)  C (fF)    step (uS)  gm1 / step  latch code  UGF, 0 fF (MHz)  UGF, 50 fF (MHz)
==========  ========  ========  =========  ==========  ==========  ===============  ================
typical     3638      189.1     21.89      166.2       11.30       702              662
slow_hot    3219      198.4     15.72      204.7       7.85        560              531
slow_cold   2641      188.1     13.45      196.4       6.60        465              440
fast_cold   4203      184.0     30.07      139.8       15.44       899              843
fast_hot    3837      197.6     25.16      152.5       18.87       806              756
==========  ========  ========  =========  ==========  ==========  ===============  ================

fast_cold sets the MIM, and no corner sets the trim unit: the latest latch, code 18.87 at fast_hot, lies well inside the limit of 26 at the kit's least unit, so the unit stays at 0.42 um. Every corner lies inside the 300 MHz to 1.2 GHz of the specification with and without the load, and slow_cold keeps 440 MHz with the load against its budget of 350 MHz. The network of a tenth of X1 puts far less capacitance on the node than the earlier one of half, so the node less the MIM is 184 fF to 198 fF against 460 fF to 482 fF with the core of commit eb5881e, and the MIM carries about 77 percent of the integration capacitance (635.7 fF of 825 fF at typical).

With the 0.42 um unit the step is gm1 / 140 to gm1 / 205, finer than the gm1 / 60 of the plan, and the codes sit low in the trim (the calibrated codes run from 5 to 18, ``integrator.rst``). A unit of 0.42 um is also the least the kit draws, so its mismatch is the largest of any device in the core. In one sample of 30 the step at the carry into bit 3 was 95.6 uS instead of about 22 uS, which left that sample's DC gain at 29.9 dB (``integrator.rst``).

Budget figures
--------------

The budget pass expects the UGFs below at its own sizes (0.42 um trim unit, 4.76 um MIM of 48.2 fF at typical). They are kept in ``[integrator.expected]`` for the record, and the measured pass replaces them.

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
typical     1.6173      2.1672   167.2
slow_hot    1.2901      1.8257   162.9
slow_cold   1.2760      1.8111   162.7
fast_cold   2.1054      2.6766   173.7
fast_hot    2.2222      2.7985   175.2
==========  ==========  =======  ======================

At r = 0.1 a step of gm1 / 60 is at least 1 / 6 in k (1.07 um of nfet), so the range sets the step. (3.2 - 1.5) / 31 is 0.0548 in k, 0.351 um of nfet, which is below the kit's least finger, so the unit is raised to 0.42 um and the step is 0.0656 in k, to k = 3.53 at the top. The windows span 1.28 to 2.80, so no fixed k serves every corner, and the fixed pair at k = 1.5 lies a margin of 0.197 in k (three steps) below the lowest latch point, 1.81 at slow_cold.

The pair offset study gives 2.635 mV sigma, so X1 of four units a side has 3 x 880 uS x 2.635 mV x 2 = 13.91 uA of differential offset current at 3 sigma, and the step may be at most 0.696 uA. The bias sinks 28.55 uA on ioffset at typical, which is 41.0 such steps. P = 7 and N = 6 give 42 steps of 0.680 uA, and the six bits reach 42.8 uA, about three times the 3-sigma current. The step follows ioffset across the corners. The output_offset row is taken at typical only, and at slow_cold, where the bias current outputs carry about 260 uA, the step is about nine times larger.

The bias rail source has twelve units: X1's 64 um, the network's five gm_net units of 3.2 um and the sixteen trim units of 0.42 um at code 16 make 87.4 um a side, 5.46 gm_cell units, and twice that with the vtrip replica rounds to 12 (``bias.rst``).

Limits of the figures
---------------------

The core runs are AC runs of the schematic with the schematic bias, at codes 0 and 16. They carry no extraction, no wiring and no hold switch, and the calibration was not run in them, so no figure is at a calibrated code. ``integrator.rst`` gives the calibrated figures of integrator_ac at these sizes.
