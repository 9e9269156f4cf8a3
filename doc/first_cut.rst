First cut of the integrator
===========================

``sial-integrator first-cut`` sizes the integrator core from the equation layer and the characterised gm_cell (``make first-cut``). It reads the extracted gm_cell rows of ``gm_cell_characterisation.csv``, simulates a 10 um and a 5 um MIM at each corner of the specification to get the capacitor's area and edge terms, and writes ``sial_integrator/sizes.toml``, which names its inputs and its run. The figures below are from that file, made at commit 24a508c on the characterisation of commit 722cf26.

Method
------

Every inverter of the core is built from gm_cell fingers (8 um nfet, 16 um pfet), so they all share one rail and one current density. At a corner where the unit reaches its regulated gm of 880 uS, X1 of N fingers has gm1 = 880 uS x N / 2. At slow_cold the rail pins at vdd less 60 mV, and gm1 is the unit's pinned gm scaled the same way.

The node capacitance follows the budget of the plan: 3.2 times the Cgg of X1 (its drain, the network at r = 0.5, the trim pairs, the Miller part of the cross-coupled pair and the switches), 10 fF of wiring, the load, and the MIM. Cgg is the extracted cell's gate capacitance at the terminals, at that corner's operating point. The UGF is gm1 / (2 pi C) at each corner, with and without the 50 fF load and with the MIM at that corner's capacitance.

X1 is the fewest fingers, with a network of whole fingers, for which the MIM that puts slow_cold (50 fF load, high capacitors) on its 350 MHz budget is at least the generator's least 2 um square. Where no X1 reaches the budget, the aim falls to 5 percent above the specification's 300 MHz. An X1 of any size cannot pass gm / (2 pi 3.2 Cgg), the ceiling at which its own capacitance swamps the rest.

The fixed k and the trim come from the k windows of the equation layer at each corner's gm/gds. The trim step is the largest that moves G by at most gm1/40 at every corner, rounded down to a 10 nm width step of the least trim device. The fixed k is the largest whole number of cross-coupled fingers that leaves three steps of margin below the lowest latch point, and the four trim bits must reach three steps past the highest. The plan gives the mismatch of G as about one step, so the margin is about three sigma.

Result
------

=====================  ==================================================
X1                     6 fingers, 48/96 um (three gm_cell units)
regulated gm1          2640 uS
network                r = 0.5: self-connected 3 fingers, 24/48 um
cross-coupled pair     3 fingers, k = 1.000
trim                   4 bits of 0.0533 in k, up to k = 1.800
trim devices           nfet 1.28, 2.56, 5.12, 10.24 um; pfet twice those
MIM                    3.23 um square, 22.9 fF at typical
=====================  ==================================================

==========  ===============  ================
corner      UGF, 0 fF (MHz)  UGF, 50 fF (MHz)
==========  ===============  ================
typical     756              693
slow_hot    770              705
slow_cold   382              350
fast_cold   738              678
fast_hot    761              698
==========  ===============  ================

==========  ==========  =======
corner      k at least  k below
==========  ==========  =======
typical     1.2791      1.3891
slow_hot    1.1681      1.2752
slow_cold   1.1633      1.2704
fast_cold   1.4446      1.5589
fast_hot    1.4842      1.5995
==========  ==========  =======

Both aims of the plan hold: slow_cold sits on its 350 MHz budget (its ceiling is 410 MHz) and the regulated corners lie near 700 MHz with the load. The UGF stays within the 300 MHz to 1.2 GHz of the specification at every corner with and without the 50 fF load. The windows span 1.16 to 1.60, so no fixed k serves every corner, and the trim covers them from k = 1.0 up to 1.800 with a margin of 0.160 in k at both ends. A doubled cross-coupled pair (k = 2.0) lies past every window, so no code stabilises it.

With the unit's earlier eight fingers of 2 um and 4 um, the slow_cold ceiling was 344 MHz and no X1 reached the budget: the first cut then needed 36 fingers (72/144 um) for 315 MHz. Wider fingers brought it to three units.

The MIM is small against the node: 3.2 Cgg of X1 is 521 fF at typical against 22.9 fF of MIM, so the integration capacitance is mostly device capacitance and moves with the corner.

These are first-cut figures from the budget factors of the plan, not simulations of a drawn integrator. The integrator and its benches are not built yet.
