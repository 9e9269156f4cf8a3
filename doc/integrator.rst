Integrator
==========

The integrator is not built yet. ``first_cut.rst`` gives its first-cut sizes, and this page holds the rules that its cells and benches must follow, from the design review. The pending list carries each rule's row until the part is built.

Calibration of the trim
-----------------------

The calibration raises the trim code until the core latches and then steps back. It cannot tell the latch from the sign of the drift after reset. With an offset current I, the output from a zero start follows (I/G)(1 - exp(-Gt/C)), which has the sign of I whether G is positive or negative. Comparing the signs of two runs started at +V0 and -V0 fails too, because the offset moves the threshold of that test away from G = 0 (``studies/two_start.txt``: 11 wrong calls of 30).

The latch is called from the spread of two runs. At each code the window is run from +V0 and from -V0, each start set by a short input pulse, and the core is called latched when the difference of the two held results exceeds the difference of the starts. In a linear core that difference is 2 V0 exp(-GT/C), whatever the offset, so it grows only when G < 0 (no wrong call of 30 in the same study). The sampler must therefore resolve the two held values, not only their signs.

Trim search in the benches
--------------------------

trim[3:0] is driven from DC sources in the benches and changed with ``alter``, without ``reset``, and each bench prints one device's threshold shift before and after the search. Under the sign-off tool's fixed seeds an ``alterparam`` with ``reset`` keeps the mismatch sample as well (``studies/mismatch_keep.txt``), but ``alter`` keeps it without resting on the seed.

Offset
------

An X1 pair of extracted gm_cells has 2.6 mV sigma of input offset at the typical corner (``studies/pair_offset.txt``, 30 samples). With 32 dB and 700 MHz a constant input is amplified 26.6 times by the end of the 10 ns window, so X1 alone gives about 210 mV at 3 sigma against the 20 mV of the output_offset row, which allows 0.25 mV sigma at the input. The network and the multiplier add to this. Offset cancellation is planned: either X1 and the multiplier are auto-zeroed during reset, or a differential offset trim is set with both inputs at zero. The choice is open.

Load of the unity-gain bench
----------------------------

integrator_ac runs with no load and with 50 fF on out_p and out_n and reports the worse UGF against each limit. The first cut sizes the MIM for both and expects at most 770 MHz without load, because by the budget of the plan the devices put about 520 fF on each node.

Bias
----

The first cut assumes that the bias holds the gm of every unit at 880 uS. The current that gives that gm runs from 21 uA (fast_cold) to 34 uA (fast_hot) in the characterisation, so the bias (``bias.rst``) holds gm instead: its constant-gm reference of gm_cell replicas keeps the unit at 776 uS to 1033 uS at the regulated corners. Its rail source is sized for the twelve units of the first cut and the vtrip replica, so the trim pairs that the code switches on draw more than the source gives and lower the rail, unless source units are switched with them.
