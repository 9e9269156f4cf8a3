First cut of the integrator
===========================

``sial-integrator first-cut`` sizes the integrator core from the equation layer and the characterised gm_cell (``make first-cut``). It reads the extracted gm_cell rows of ``gm_cell_characterisation.csv``, simulates a 10 um and a 5 um MIM at each corner of the specification to get the capacitor's area and edge terms, and writes ``sial_integrator/sizes.toml``, which names its inputs and its run. The figures below are from the run at commit 9057ed7 on 2026-12-21, on the characterisation made at commit 69e6c5d.

Method
------

Every inverter of the core is built from the gm_cell finger pair (2 um nfet, 4 um pfet), so they all share one rail and one current density. At a corner where the unit reaches its regulated gm of 880 uS, X1 of N fingers has gm1 = 880 uS x N / 8. At slow_cold the rail pins at vdd less 60 mV, and gm1 is the unit's pinned gm scaled the same way.

The node capacitance follows the budget of the plan: 3.2 times the Cgg of X1 (its drain, the network at r = 0.5, the trim pairs, the Miller part of the cross-coupled pair and the switches), 10 fF of wiring, the load, and the MIM. The UGF is gm1 / (2 pi C) at each corner, with Cgg taken from the extracted cell at that corner's operating point and the MIM at that corner's capacitance.

X1 is the fewest fingers for which the MIM that puts slow_cold (50 fF load, high capacitors) on its 350 MHz budget is at least the generator's least 2 um square. The fixed k and the trim come from the k windows of the equation layer at each corner's gm/gds. The trim step is the largest that moves G by at most gm1/40 at every corner, rounded down to a 10 nm width step of the least trim device. The fixed k is the largest whole number of cross-coupled fingers that leaves three steps of margin below the lowest latch point, and the four trim bits must reach three steps past the highest.

Result
------

=====================  ==============================================
X1                     16 fingers, 32/64 um (two gm_cell units)
regulated gm1          1760 uS
network                r = 0.5: self-connected 8 fingers (one gm_cell)
cross-coupled pair     8 fingers, k = 1.000
trim                   4 bits of 0.0531 in k, up to k = 1.797
trim devices           nfet 0.85, 1.7, 3.4, 6.8 um; pfet twice those
MIM                    2.15 um square, 10.5 fF at typical
=====================  ==============================================

==========  ==================  ==================
corner      UGF, 0 fF (MHz)     UGF, 50 fF (MHz)
==========  ==================  ==================
typical     937                 803
slow_hot    949                 812
slow_cold   410                 350
fast_cold   922                 791
fast_hot    943                 807
==========  ==================  ==================

==========  ==========  =======
corner      k at least  k below
==========  ==========  =======
typical     1.2486      1.3578
slow_hot    1.1814      1.2889
slow_cold   1.1512      1.2579
fast_cold   1.3675      1.4797
fast_hot    1.4189      1.5325
==========  ==========  =======

The windows span 1.15 to 1.53, so no fixed k serves every corner and the trim covers them, from k = 1.0 up to 1.797, with a margin of 0.159 in k (three steps) at both ends.

Every UGF lies within the 300 MHz to 1.2 GHz of the specification, with and without the 50 fF load. The plan's two aims do not hold together, though. With the extracted unit the pinned gm at slow_cold is 0.42 of the regulated gm and the node capacitance moves little between corners, so a slow_cold UGF of 350 MHz puts the regulated corners near 800 MHz, not 700 MHz. The first cut keeps the slow_cold budget and reports the rest. The MIM comes out at the least size the generator draws, so the node is almost all device capacitance: 3.2 Cgg of X1 is 278 fF at typical against 10.5 fF of MIM.

These are first-cut figures from the budget factors of the plan, not simulations of a drawn integrator. The integrator and its benches are not built yet.
