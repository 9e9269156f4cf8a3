Multiplier
==========

The multiplier is a folded Gilbert cell. The NMOS rf pair, on a tail at 1.10 V common mode, steers its current out of two PMOS fold sources, and the PMOS lo quad, at 0.25 V common mode, carries what is left of each fold source into the outputs. Each output is loaded by a poly resistor to the midpoint of the pair and by an NMOS sink. A two-stage common-mode amplifier holds the midpoint at vtrip, so that the outputs sit near the trip voltage of X1's units (cm in the table below) and the difference between the quad's current and the sinks' flows through the loads as a small common-mode shift. The cell has its own threshold-over-resistor current reference, because the bias cell's current outputs follow its pinned rail and carry about nine times their current at slow_cold. ``sial_integrator.schematic`` writes ``cells/multiplier.spice`` from the ``[multiplier]`` sections of ``sial_integrator/cells.toml``.

The cell is built and held at schematic level. Its layout is not drawn yet.

==============  =========  ===================================================================================
port            direction  description
==============  =========  ===================================================================================
rf_p, rf_n      input      received pulse, to the NMOS pair, common mode 1.10 V
lo_p, lo_n      input      template, to the PMOS quad, common mode 0.25 V
out_p, out_n    output     product, about vtrip, to X1 of the integrator
vtrip           input      trip voltage of the bias cell's replica, the output common mode
calibrate       input      high while the integrator's offset trim is set: shorts out_p to out_n
offset[6:0]     input      output offset trim, sign in offset6, six magnitude bits
rf_feed[5:0]    input      rf feedthrough trim, sign in rf_feed5, five magnitude bits
lo_feed[4:0]    input      lo feedthrough trim, sign in lo_feed4, four magnitude bits
vdd, vss        supply     1.62 V to 1.98 V
==============  =========  ===================================================================================

Full scale and gain plan
------------------------

The conversion gain is the output at the full-scale product (+100 mV differential on both inputs). It is set by the rf pair's gm, the quad's fraction of current steered per volt of lo and the load, about gm_rf R / Vov_q times 10 mV. At typical it is 16.9 mV (the fitted gain of ``multiplier_grid``, table below), against the 22.5 mV that would integrate to the 200 mV full scale in 2 ns. The load is held at 400 Ohm a side, because the rf bandwidth at slow_hot, set by the output node and by the fold node, has only 5 % to spare over the 1.2 GHz target at that load once X1's units are extracted, and more quad gain at lower overdrive compresses the lo input at slow_cold. At that load a 200 mV held value takes about 2.7 ns of full-scale product at typical.

The full scale stays inside X1's input range at every corner. ``studies/x1_range.txt`` gives 39.8 mV differential at slow_cold as the least input at which X1's large-signal transconductance leaves gm1 by 2 %, and the multiplier's full scale is largest there, 26.2 mV, because the quad runs at its lowest overdrive when cold.

Offset and feedthrough
----------------------

The product error row counts offset and feedthrough at the multiplier's own full scale, and no device size that the output node can carry keeps them inside a few percent. Exploratory runs of an earlier schematic over 30 samples, with ideal tail and fold currents and no trim, made outside the repository and not kept, gave an output offset of 8 % of full scale (one sigma), an rf feedthrough of 2.5 % and a lo feedthrough of 1.1 %, and a term in the square of the lo input of 2.3 %. The rf feedthrough and the squared term come from the quad's own offsets: the mean of the two pairs' offsets acts as an offset of the lo input, which multiplies the rf current, and their difference gives the output offset and, through the quad's curvature, the squared term. A quad large enough to cut them by matching loads the fold nodes with its gate capacitance and the outputs with its drains, and the rf bandwidth falls below 1 GHz.

The cell therefore trims the quad itself. Each quad device sits in a well of its own, tied to vdd through a 6.9 kOhm poly resistor, and a trim lowers two of the four wells by a current drawn from them through a pair of split resistors, which moves those devices' thresholds through the body effect:

* offset lowers the wells of the two devices that feed out_p (well1 and well4) or of the two that feed out_n, which moves the two pairs' offsets apart and nulls the output offset together with the squared term;
* rf_feed lowers the wells of the two devices on lo_p (well1 and well3) or on lo_n, which moves both pairs' offsets alike and nulls the rf feedthrough;
* lo_feed draws a current from one fold node, which unbalances the quad pairs' currents and nulls the lo feedthrough that the rf pair's offset and the fold sources' mismatch leave.

Each bit draws 2^b units of 1 uA from each of its side's targets through a sign switch and a bit switch under the mirror, and a bit that is off carries no current. The trims are neither binary nor monotonic at their major carries. Every bit, whatever its weight, shares one sign-switch finger and one bit-switch finger, so with a high bit on, its units' sources rise on the drop across those fingers and each unit carries less than bit 0's unit. The offset and rf_feed transfers therefore step back at their major carries (failing case: offset code 31 to 32 at typical), and a successive approximation on the sign of the drift, the plan's calibration, can stop at such a carry. In an exploratory run at typical (outside the repository), ten offset steps moved the output by 10 % of full scale, ten rf_feed steps moved the rf feedthrough by 3.5 % and five lo_feed steps moved the lo feedthrough by 4 %. The offset trim reaches about 60 % of full scale, past the range of the integrator's own offset trim referred to X1's input (42.8 uA over gm1, about 11.6 mV at typical).

The plan's calibration runs the integrator's offset search with calibrate high, so that the integrator's trim takes X1's offset alone, then the multiplier's trims by the same drift test with calibrate low. The calibration switch is two 10 um fingers. Its on-resistance is not small against the multiplier's loads, so a large share of the multiplier's offset stays across X1 while calibrate is high, most of all at slow_cold, where the switch's gate, at vdd, is only about 0.9 V above the outputs.

``multiplier_grid`` sets the trims from the multiplier's own output, in this order:

1. rf_feed from the difference of the outputs at rf of +100 mV and -100 mV with lo at zero, which leaves out the offset and the even terms of rf;
2. lo_feed from the difference at lo of +100 mV and -100 mV with rf at zero;
3. offset with both inputs at zero, last, because both feedthrough trims move it a little.

Each feedthrough trim is read at every other code in one nested sweep, and the code nearest the zero crossing of the difference, interpolated between the swept codes, is taken. The offset is read at every eighth code and then at every code about the crossing. A trim that does not reach its crossing stops at its end. With a monotonic trim this would be the code that a successive approximation on the sign of the drift finds, but the trims step back at their major carries (above), where the two can differ, and the bench reads the multiplier's output, not the integrator's drift. No bench runs the calibration through the integrator's drift with the calibration switch yet, and the case with a forced offset is not run, so both stand in ``signoff/pending`` under the multiplier's cell.

The grid is swept as one DC sweep of 81 points that walks each lo row forth and back in rf, because a nested sweep that jumps from +100 mV back to -100 mV at each row fell back to gmin stepping at every row. The bench sets ``rshunt`` to 1 GOhm, because a trim bit that is off leaves its mirror's source floating and the code sweeps then fell back to gmin stepping too. In one mismatch sample at typical this moved the error by 0.008 % of full scale. The bench also sets reltol to 1e-5, because the grid's first point is solved from a fresh operating point and the rest by continuation: under the default 1e-3 the high-impedance fold and trim nodes stopped millivolts from the continued solution, and the first point read up to 1.8 mV off in three of 30 mismatch samples at typical, 10 % of full scale in the worst. At 1e-5 every corner and sample found the same trim codes, and no other point moved by more than 20 uV.

The sign-off tool runs ``multiplier_grid`` through the project's command ``python -m sial_integrator.product --run``, which writes the tool's header and multiplier netlist, the committed schematics of gm_cell and bias and the bench into one deck and runs ngspice with the tool's ``.spiceinit`` less ``ngbehavior=hsa``. Under that setting every point of the bench's DC sweeps fell back to gmin or source stepping, and one run took about 5.5 min against 23 s to 36 s without it, which the CI budget cannot carry over 35 runs. In the sign-off run of commit c1b2803, with reltol at 1e-5 and eight runs at a time, the runs took 12 s (fast_hot) to 271 s (fast_cold, whose code sweeps fall back to gmin stepping at many of their points). The bias and X1's units of this bench are therefore the schematics, while ``multiplier_band`` runs in the tool with the extracted bias and gm_cell.

Sizes
-----

=====================  ==================  ====================================================================
group                  fingers (W/L, um)   reason
=====================  ==================  ====================================================================
reference              as in the table     the sense nfet's Vgs over 77 kOhm, near its zero-temperature current,
                                           gives about 25 uA; it was sized by runs outside the repository, and
                                           multiplier_band prints the cell's supply at every corner. A skewed
                                           inverter on vgs lifts amp, the gain nfet's gate on the compensation
                                           capacitor, while the resistor carries nothing, because at slow_cold
                                           a code sweep of multiplier_grid once settled in a second state with
                                           pref 0.85 V below vdd and vgs at zero. Lifting amp hands the current
                                           to the loop's own path; a pull on pref leaves amp low, and after a
                                           supply ramp the reference then relaxes without end at the cold
                                           corners, and at typical at 0.2 ns steps (the planted fault
                                           pref_wake.patch)
tail                   12 x 20/1           300 uA from the reference nfet's finger, 0.22 V of headroom at
                                           slow_cold is enough for a finger at 25 uA
rf_pair                2 x 10/1 a side     long enough that the rf input compresses by under 3 % at slow_cold
fold_source            14 x 20/1 a side    350 uA each, so that each quad pair keeps 200 uA and the grid's
                                           corner does not starve the pair on the far side at slow_cold
quad                   4 x 7/0.15          short, so that its gate capacitance leaves the fold node pole above
                                           2 GHz, and narrow, so that its drains add little to the outputs
load                   high_po 2.85/2.25   400 Ohm a side, for the bandwidth at slow_hot
sink                   7 x 6/1 a side      from a replica of one fold source less half the tail, so that the
                                           sinks follow the quad's current over the corners
common-mode amplifier  two stages          nfet pair in weak inversion, so that it works at vtrip of 0.70 V at
                                           slow_cold, and a pfet output stage that sources the difference
trim unit              0.5/2               1 uA, long enough to match; each well trim's side draws through
                                           two 13 kOhm resistors split to its two wells, which hang on
                                           6.9 kOhm to vdd, so that one set of fingers lowers both
calibration switch     2 x 10/0.15         short enough for the integrator's offset search, small enough for
                                           the output node
=====================  ==================  ====================================================================

Benches
-------

The test cell holds the bias cell, the multiplier on a supply of its own and X1's four gm_cell units a side as the load. ``multiplier_band`` puts X1's units on a core of the integrator's network units and MIM capacitors, so that X1's gate-drain capacitance is multiplied as in the integrator, and ``multiplier_grid`` holds X1's outputs at vtrip, because a core would integrate the DC grid to its rails and only slow the sweep.

============================  ================================================================================
figure                        method
============================  ================================================================================
multiplier_band.bw_ghz        -3 dB against 10 MHz of each input with the other at +100 mV DC, the lesser
multiplier_band.cm_error_mv   output common mode less vtrip, both inputs at zero
multiplier_band.supply_ma     the multiplier's own supply current, both inputs at zero
multiplier_grid.error_pct     9 by 9 DC grid over +-100 mV on both inputs at the trimmed codes, gain fitted by
                              least squares through the origin, largest deviation over the fitted full scale
multiplier_startup.settle_us  vdd of the bias and the multiplier ramped from 0 V in 1 ns, 100 ns, 1 us and
                              20 us, every trim at code 0 and both inputs at zero through 50 Ohm a side: the
                              time after the ramp's end from which vgs, pref and amp stay within 10 mV of the
                              operating point and the supply current within 1 %, over a run of 4 us past the
                              ramp; a run whose last sample is outside prints 4 us
============================  ================================================================================

``sial_integrator.product`` reads the grid from the run's log and prints the error, the fitted gain, the offset, both feedthroughs and the worst point, and ``tests/test_product.py`` checks it against grids worked out by hand. The rows design_multiplier_bandwidth (at least 1.2 GHz), design_multiplier_error (at most 4 %, at the corners and over 30 samples), design_multiplier_common_mode (within 30 mV) and design_multiplier_startup (at most 2 us, at the corners and at ss, 1.98 V, -40 C with resistors and capacitors high) hold the test cell on the schematic. The operating point of the start-up bench is ngspice's DC solution at the full supply, from the nodesets of the other benches. The locked rows name the correlator's own multiplier_ac and multiplier_dc benches, which come with the correlator.

Figures
-------

From the sign-off run of commit c1b2803 (``signoff run signoff/correlator.toml``, 2026-12-23 23:48 UTC, 8 shared cores): ``multiplier_band`` and ``multiplier_startup`` with the bias and gm_cell extracted and the multiplier's schematic, and ``multiplier_grid`` by the project's command with the schematics of all three:

=========  ===========  ===========  ==========  ===========  ==========  ===========  =========
corner     bw rf (GHz)  bw lo (GHz)  cm (mV)     supply (mA)  headroom    conversion   error (%)
                                                              (mV)        (1/V)
=========  ===========  ===========  ==========  ===========  ==========  ===========  =========
typical    1.55         1.76         12.2        0.857        602         1.72         1.13
slow_hot   1.25         1.48         12.1        0.730        541         1.46         0.48
slow_cold  1.27         1.57         10.3        0.738        288         2.68         1.27
fast_cold  1.94         2.16         12.6        1.006        721         1.85         2.35
fast_hot   1.90         2.01         14.6        1.007        986         0.99         0.86
=========  ===========  ===========  ==========  ===========  ==========  ===========  =========

Headroom is vdd less the higher fold node at +100 mV on both inputs, and conversion is the output per rf volt with lo at +100 mV, over 100 mV. The supply at slow_cold is 0.86 of typical. Over 30 samples at typical the largest error is 3.12 % (sample 25) and the mean 1.89 %, at trimmed codes.

Start-up, the time after the ramp's end from which the reference and the supply current stay at their operating point (us):

=====================  ======  ======  ======  ======
corner                 1 ns    100 ns  1 us    20 us
=====================  ======  ======  ======  ======
typical                0.54    0.53    0.43    0
slow_hot               0.48    0.46    0.38    0
slow_cold              1.14    1.13    1.08    0
fast_cold              0.76    0.75    0.64    0
fast_hot               0.37    0.36    0.11    0
ss, 1.98 V, -40 C      0.93    0.92    0.82    0
=====================  ======  ======  ======  ======

A 0 means that the reference and the supply were inside their bands before the ramp ended. The supply current follows vtrip, so the bench also waits for the bias, whose start-up is slowest at slow_cold (``bias.rst``). The bench steps at 2 ns under Gear's rule. At that step the cell with the wake on pref settled at typical after the 1 ns ramp, where steps of 0.2 ns showed its relaxation; the built cell settles with 0.2 ns steps under the trapezoidal rule after the three short ramps at typical, slow_cold, fast_cold and ss and ff at 1.98 V and -40 C (runs outside the repository).

``tests/test_multiplier_checks.py`` compares, at typical, the lo bandwidth with 1 / (2 pi R C) from the load and the capacitance that the operating point puts on out_p, and the conversion gain with gm_rf R times the quad's fraction of conductance steered at +100 mV of lo. Both agree within 1 %.

Crossings
---------

``studies/multiplier_crossings.txt`` (commit 1038683, outside CI) runs both benches once at the crossings of the plan:

========================  ===========  ===========  =======  ===========  =========  ==========  =========
crossing                  bw rf (GHz)  bw lo (GHz)  cm (mV)  supply (mA)  headroom   gain (mV)   error (%)
========================  ===========  ===========  =======  ===========  =========  ==========  =========
ff_hot_low_supply         1.96         2.22         13.9     0.976        658        9.91        0.75
sf_cold                   1.50         1.99         8.4      0.794        277        23.66       4.50
sf_hot                    1.67         1.90         11.7     0.817        865        12.85       0.59
fs_cold                   1.66         1.97         12.8     0.861        388        21.93       1.79
fs_hot                    1.77         1.88         15.6     0.887        969        11.75       0.72
ss_low_passives_cold      1.74         2.30         11.1     1.047        267        19.55       3.29
ff_high_passives_cold     1.61         1.86         11.2     0.709        745        23.80       2.26
ss_low_passives_hot       1.83         2.13         15.5     1.083        505        10.65       0.58
ff_high_passives_hot      1.54         1.72         11.8     0.681        1022       13.18       0.75
========================  ===========  ===========  =======  ===========  =========  ==========  =========

Every crossing holds the bandwidth and common-mode targets. sf_cold misses the error target (4.50 % against 4 %, under the 5 % of the specification), where the slow nfets and cold quad give the highest gain and the rf pair's compression grows. It stays listed in ``signoff/pending`` under the multiplier's crossings and is not yet a row of its own.

Not done yet
------------

No bench runs the calibration through the integrator's drift with the calibration switch, and the case with a forced offset current into one output is not run. No study prints the full scale against X1's range and the offset over samples for candidate full scales; the choice above rests on the figures of this page. The multiplier's supply current at slow_cold against typical is printed by ``multiplier_band`` and is not held by a row.
