gm_cell
=======

gm_cell is the inverter transconductor that every stage of the Nauta integrator repeats. It holds one sky130_fd_pr__nfet_01v8 and one sky130_fd_pr__pfet_01v8 at L = 0.15 um, each drawn as two fingers (8 um for the nfet, 16 um for the pfet), so 16/32 um in all. The pfet body is tied to the cell's own rail, not to vdd, because the transconductors run from the regulated rail vgm.

======  =========  ==========================================
port    direction  description
======  =========  ==========================================
in      input      gate of both devices
out     output     drains of both devices
vgm     supply     transconductor rail, pfet source and body
vss     supply     nfet source and body
======  =========  ==========================================

gm_cell_10_20 is the same circuit at 10/20 um in five fingers of 2 um and 4 um, the size of the inverter rail sweep of the plan. It is drawn and signed off beside the unit so that both sizes can be characterised from their extracted netlists.

Finger width
------------

The unit was first drawn in eight fingers of 2 um and 4 um. At slow_cold its rail pins, and there fingers of 8 um carry about 17 percent more gm than fingers of 2 um at the same rail (schematic sweeps of four 16/32 um inverters with 2, 4, 8 and 16 um nfet fingers: 373, 381, 435 and 437 uS at ss, -40 C and 1.56 V). Two effects add up. The 2 um and 4 um fingers fall in other model bins than wider ones, which gives about 12 percent less gm at tt, and the kit's corner threshold shift grows as the instance's w falls. The regulated corners are unchanged, since the bias sets their gm. The slow_cold gm decides how large X1 must be (``first_cut.rst``), so the unit now has two wide fingers.

Layout
------

``sial_integrator.layout`` writes a Magic Tcl script that draws each device with Magic's sky130 generator in a cell of its own, with a guard ring (a substrate ring for the nfet, an n-well ring for the pfet). At L = 0.15 um the generator alternates the gate contacts between the top and the bottom of the fingers, so both rows are strapped in metal1 and joined by a metal1 bar left of the rings. The odd source/drain columns carry the output on metal2 to a bar between the devices. The even columns go on metal2 to the rails, which are metal1 over the outer sides of the guard rings. Before Magic runs, the build deletes the cells of an earlier build, which Magic would otherwise load and draw over.

In ``signoff run`` (``make``) both cells pass the kit's KLayout DRC deck, Magic's full DRC, LVS and extraction. gm_cell covers 90.3 um2 (about 3 um by 30 um) and gm_cell_10_20 51.2 um2. At tt the extraction adds about 6 fF at the input and 20 fF at the output of gm_cell (the characterisation below). The output wiring is the larger: its metal2 runs beside the rail straps over the full length of the fingers.

Schematic
---------

The schematic writes one instance per finger. The kit's corner models shift the threshold by an amount that grows as the instance's w falls, and they read the instance's w, not the finger's. A single instance of W = 16 um with nf = 8 gets a 16 um device's shift while each drawn finger is 2 um wide, which overstates its current at ss by 16 percent at -40 C (a single nfet at Vgs = Vds = 0.7 V). With one instance per finger the schematic and the extraction give the same DC figures at every corner, and ``signoff``'s LVS merges the parallel fingers.

Characterisation
----------------

``sial-integrator characterise gm_cell`` sweeps the rail of each cell, self-biased with its input on its output, at the five corners of the specification and at five crossings (ff hot at 1.62 V, sf and fs cold at 1.62 V and hot at 1.98 V). From the DC sweep it takes two rails: the one at which the devices' gm reaches the regulated 880 uS, and the pinned rail, vdd less 60 mV. A second deck then biases the cell at each of those rails and measures at 10 MHz, at the terminals: gm with the output shorted, gds with the input shorted, the gate capacitance Cgg with the output shorted and the output capacitance Cout with the input shorted. fT is gm / (2 pi Cgg). The tables, the square-law fit at each point and the plot of gm against the rail are in ``gm_cell_characterisation.rst``, ``.csv`` and ``.png``, which name the run that made them.

The figures below are from the run at commit 722cf26 (40 DC sweeps and 40 small-signal runs).

At the regulated rail the unit draws 21 to 34 uA at the corners of the specification. gm/gds is 7.7 (fast_hot) to 15.5 (slow_hot), and 15.8 at slow_cold, where the rail pins. The trip voltage lies between 0.553 V (fast_hot) and 0.682 V (slow_cold), and between 0.545 V and 0.720 V at the crossings. The terminal gm at the target rail is 877 uS, 0.3 percent below the devices' own 880 uS, for the series resistance of source and drain.

================  ==========  ========  =========  ========
gm_cell, typical  netlist     Cgg (fF)  Cout (fF)  fT (GHz)
================  ==========  ========  =========  ========
regulated rail    extracted   54.3      32.5       2.57
regulated rail    schematic   48.1      12.9       2.90
================  ==========  ========  =========  ========

At slow_cold the rail pins at 1.56 V and the target is not reached:

==============  ==========  =======  ======  ========  =========  ========
cell            netlist     gm (uS)  I (uA)  Cgg (fF)  Cout (fF)  fT (GHz)
==============  ==========  =======  ======  ========  =========  ========
gm_cell         extracted   435      9.9     52.8      33.1       1.31
gm_cell         schematic   435      9.9     46.6      13.4       1.49
gm_cell_10_20   extracted   233      5.2     34.2      23.7       1.08
gm_cell_10_20   schematic   233      5.2     28.8      8.3        1.29
==============  ==========  =======  ======  ========  =========  ========

sf_cold does not reach the target either (823 uS for the unit), and the 10/20 cell also misses it at fs_cold.

Both lie below the rail sweep of the plan (304 uS and 486 uS at 1.57 V for single 10 um and 16 um devices). The 10/20 cell loses by its narrow fingers, as above. Both lose a little to the pinned rail, which is 10 mV lower here.

The fT here is lower than the sweep's too (2.2 GHz for 10/20 um at ss -40 C), because the sweep divides by the model's device cgg, which leaves out the gate overlap. At the terminals the gate capacitance of the schematic is about 35 percent above that figure, and the extraction adds its wiring.

Cross-checks
------------

Each is a test in ``tests/test_characterise.py`` that runs its own simulations:

* The study's 10/20 um inverter, written as single devices, reproduces the rail sweep's printed gm, current, gm/gds, trip voltage and fT (with the model's cgg, as the sweep computes it) at tt and at ss -40 C, read at the sweep's own rail, to the printed precision.
* The drawn 10/20 um schematic gives 0.88 (tt) and 0.86 (ss -40 C) of the sweep's gm at the sweep's rail, for its narrow fingers. The test holds the ratio between 0.8 and 0.95.
* The small-signal deck and the DC sweep of the same schematic agree in gm within 1 percent and in gm/gds within 2 percent at tt and 1.4 V, and the gate capacitance at the terminals is 1.1 to 1.6 times the model's cgg.
* Driving the output of the extracted cell with an AC current instead of a voltage gives the same Cout and gds within 1 percent at tt and 1.4 V.
* The extracted and the schematic gm_cell agree in gm and current within 1 percent at tt and 1.4 V. The extracted Cgg is 1.05 to 1.5 times the schematic's and the extracted Cout 1.5 to 4 times.
* The square law with beta_n = 20.01 mA/V2, V_TN = 0.623 V, beta_p = 11.62 mA/V2 and |V_TP| = 0.678 V, fitted to the extracted sweep over 1.64 V to 1.84 V at tt, gives 6.70 mS at a rail of 1.74 V, against 6.36 mS from the devices. Fitted over ±100 mV about the regulated rail, the square law overestimates the terminal gm by 9 to 18 percent at the regulated corners (``fit_gm_us`` in the table).

Batch runner
------------

The characterisation of the two-finger unit ran twice, one run after the other on the same otherwise idle 8-core machine: with the process pool (8 workers, commit 722cf26) in 66 s and serially (commit 5de8f6c, which changed only documents and the sizes file) in 398 s, 6.0 times longer. Both runs gave the same table.
