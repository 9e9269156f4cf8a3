Bias
====

The bias cell makes the transconductor rail vgm and the trip voltage vtrip. A constant-gm reference built from gm_cell replicas sets a current at which the unit's gm is a fixed multiple of the conductance of a poly resistor, and a pfet source copies that current into vgm once for every gm_cell on the rail. The rail then settles wherever the units draw the copied current, which is the rail at which each unit has the reference's gm. A self-biased gm_cell on vgm gives vtrip, and 48 nfet fingers of 6/5 um decouple vgm to vss.

=======  =========  ==============================================================================
port     direction  description
=======  =========  ==============================================================================
vdd      supply     1.62 V to 1.98 V
vss      supply     ground and substrate
vgm      output     transconductor rail for twelve gm_cell units (the integrator's X1, network and trim pairs, the vtrip replica)
vtrip    output     trip voltage of the replica, about 1 kOhm (1 / gm of one unit)
ioffset  output     current sink for the offset trim, one reference current (about 29 uA at typical)
imult    output     current sink for the multiplier, one reference current
=======  =========  ==============================================================================

The device sizes are in ``sial_integrator/cells.toml`` under ``[bias]``; ``sial_integrator.schematic`` writes ``cells/bias.spice`` from them and ``sial_integrator.layout`` draws the cell from the same table.

Choice of regulation
--------------------

The unit draws 21 uA (fast_cold) to 34 uA (fast_hot) at its regulated 880 uS, so a rail fed with a fixed current would move gm by the same spread. ``studies/bias_regulation.txt`` feeds one unit with the current of each candidate at the five corners, with the resistor of each reference set for 880 uS at typical:

=========================  =======  ========  =========  ========  ===============
candidate                  typical  slow_hot  fast_cold  fast_hot  max/min
=========================  =======  ========  =========  ========  ===============
fixed current, 26.38 uA    877      734       1060       712       1.490
nfet constant-gm           880      718       1130       896       1.575
gm_cell constant-gm, K=2   880      768       1014       926       1.320
gm_cell constant-gm, K=4   880      778       1033       929       1.328
servo to gm = 1 / R        880      738       1050       968       1.423
=========================  =======  ========  =========  ========  ===============

Figures are the unit gm in uS, each measured at the unit's terminals at 10 MHz with its rail held at AC ground; max/min is over the four regulated corners. A servo that holds gm at exactly 1 / R moves with the resistor alone, which rises 13.8 percent at its high corner and another 5 percent at 125 C. The reference of gm_cell replicas does better than that, because its constant moves against the resistor: the units are deepest in weak inversion at fast_cold, where the resistor is lowest. The nfet beta multiplier sets the gm of the nfet alone, so the pfet's share drifts with the corner. The bias therefore uses the reference of gm_cell replicas. At slow_cold every candidate pins the rail, and the unit gives the gm of the pinned rail.

Reference
---------

One gm_cell with its input on its output (XREFA) sits on the reference rail ra, and K = 4 such cells (XREFC1 to XREFC4) sit on rc below a resistor of res_high_po, 1.41 by 22.6 um (about 5.4 kOhm at typical). Equal pfet sources feed ra and the top of the resistor rb, and an amplifier drives their gate so that v(ra) = v(rb). The single replica then carries the current I at the rail v(ra), each of the K replicas carries I / K, and the resistor takes the difference of the two rails, I R = V(I) - V(I / K). In weak inversion this gives gm R = 4 ln K for one replica (both devices count, so gm = 2 I / (n UT)); in strong inversion, gm R = 8 (1 - 1 / sqrt K). For K = 4 these are 5.55 and 4.0, and the units sit between. K = 2 tracks the corners as well (the study above), but K = 4 puts the two rails about 150 mV apart at typical instead of about 75 mV, so the offset of the amplifier and the mismatch of the replicas move gm about half as much.

Amplifier and start-up
----------------------

The amplifier is a folded cascode, so that its input pair stays in saturation with its gates near vdd, where the reference rails sit at slow_cold. The nfet pair (4/4 um, two fingers) has its tail at an eighth of the reference current (two fingers of the mirror's 1/2 um nfet on nd). Its drains xa and xb are the fold nodes: pfet sources of 8/4 um (four fingers, MFA and MFB) feed them from vdd with an eighth of the reference current each, twice the pair's half of the tail, and pfet cascodes of 8/0.5 um (four fingers, MCA and MCB) take the rest down to an nfet output mirror of 2/4 um (four fingers), whose diode is on MCA's drain nm and whose output is og, so og rises with v(ra) - v(rb). The sources and the cascodes share one gate line pc, set by a diode of the sources' size (MFD) that two mirror fingers on nd (MNP) feed. The kit's pfet threshold rises with channel length (at ss and -40 C, about 1.15 V to 1.25 V at 1 um and more against 0.83 V at 0.15 um), so the 0.5 um cascode needs less gate-source voltage than the 4 um source at the same current, and the difference, 0.16 V to 0.24 V at the five corners, is the drain-source voltage left to each source. The fold nodes sit at 1.38 V (slow_cold) to 1.82 V (fast_cold), far above the pair's tail. A pair with pfet diode loads cannot work there: a diode load needs more than the pair's threshold at ss and -40 C, which puts the pair's drains within tens of millivolts of its tail, in triode.

og drives 64 fingers of the mirror's 1/2 um nfet, whose drain is the gate line pg of all the sources, held up by a diode-connected source unit. With three fingers of 10/10 um of nfet capacitance on og, besides the driver's gate, the loop gain is 53.8 dB to 55.0 dB at 1 kHz and crosses 0 dB at 2.97 MHz to 3.61 MHz with 71.8 to 72.9 degrees of phase margin at the four regulated corners (``studies/bias_loop.txt``, schematic, eleven loads, loop broken at og). A series source between pg and the gates of the reference's two sources and of MPN gave, at typical in the run made for this page, a crossing 4 percent higher and the same margin within 0.1 degree (``tests/test_bias.py`` holds them within 15 percent and 5 degrees). MPN must be in it, because nd biases the amplifier's tail and fold, a second path from pg to og that the break at og opens; with the two reference sources alone the series source read 65.8 degrees.

With no current in the reference, og floats and nothing starts. A source unit (MPS) then carries no current, a long nfet (0.42/15 um) pulls its drain su to vss, and a small pfet (0.42/1 um) charges og from vdd. Once the sources conduct, MPS lifts su to vdd and the start-up switch is off. The start-up acts on og, not on pg, so that the slow node is charged once and the amplifier takes over from there. The fold has a start-up of its own, because the sources' gate capacitance (about 3 pF) would carry pc up with vdd during a supply ramp, and the eighth of the reference current in MNP would then take about a microsecond to bring it down. A weak pfet (0.42/15 um) holds a node sf high until a finger of the mirror's nfet on nd pulls it down once the reference runs, and an nfet (1/0.5 um) on sf holds pc low meanwhile, so that MFD lifts pc to its operating point from below. Once the bias runs, sf sits at 6 mV (slow_cold) to 86 mV (fast_cold).

At slow_cold the unit cannot reach its regulated gm below vdd, and the reference rails rise towards vdd. The fold keeps the amplifier's gain there: v(ra) - v(rb) stays about a millivolt above zero, og rises to about 1.2 V, the driver pulls pg to about 50 mV, the sources enter triode and vgm pins 14 mV below vdd. There the reference's two branches differ by only a few percent of their current, so an offset of the amplifier that favours og falling is met by a v(ra) - v(rb) of the same size a little short of the deepest triode, and the amplifier's offset still moves the pinned rail by some millivolts (design_bias_pinned_mismatch, below). The current outputs follow pg, so at slow_cold they carry about 260 uA instead of about 29 uA. The op benches give ngspice a ``.nodeset`` near the regulated state, because from an arbitrary start Newton can settle on a state that the start-up would leave; bias_op prints the amplifier's input error (``reference_error_mv``) so that a wrong operating point shows.

Source, decoupling and vtrip
----------------------------

Every source unit is two fingers of 8/0.5 um pfet on pg. The rail source has twelve units, one for each gm_cell's worth of nfet width on vgm, so the units draw the reference current at the rail where they have the reference's gm. Eight are X1 of the integrator's core, two are its network of ten gm_net units of 3.2 um, about one stands for its gain-trim pairs at mid code, and one is the vtrip replica (``first_cut.rst`` gives the count). At the calibrated codes of ``integrator.rst`` (5 at slow_cold to 18 at fast_hot, two gm_trim units of 0.42 um a code) the trim pairs draw 0.26 to 0.95 units of current against the 0.84 counted. Where they draw less, the other units on the rail carry a little more than the reference current and give a little more gm, and where they draw more, a little less. The core of commit eb5881e, with a network of gm_cell units and a 1.10 um trim unit, had nineteen.

The decoupling is 48 nfet fingers of 6/5 um (1,440 um2, 12.0 pF of oxide capacitance) with the gate on vgm and source, drain and body on vss. The gate is above the threshold at every corner, so the capacitor is in inversion: 10.9 pF (fast_hot) to 11.4 pF (slow_cold) at the rail of each corner (``studies/bias_loop.txt``). ``tests/test_bias.py`` holds it at 10 pF or more at every corner.

vtrip is the output of a gm_cell with its input on its output, on vgm (XTRIP). It is the trip voltage of an integrator unit at the same rail, within the mismatch of two units.

Layout
------

``sial_integrator.layout`` draws the bias from the same table with Magic's sky130 device generators, each group of fingers as one generator device (or several of at most eight or ten fingers), and the five gm_cell instances as the gm_cell drawn alone. From the bottom up the cell holds the decoupling in five rows, the nfet mirrors and the pg driver in rows of three devices with the start-up pull-down, the amplifier's tail, fold sink, the fold start-up's two nfets and the output mirror in one row, the compensation, the fold sources and their diode, the row of gm_cell replicas with the resistor and, to their right, the cascodes with the two start-up pfets and above them the input pair, and at the top the pfet sources on pg in one row. Every terminal rises on metal2 to a metal3 track of its net in a channel above its row, and a net that appears in several channels is joined on a metal2 column left of the rows. The ports are labelled on metal3 at the left edge.

In the sign-off run named under Results the cell passes the kit's KLayout DRC deck and Magic's full rules, LVS matches its 263 devices and six ports, and the extraction adds 1.42 pF of wiring capacitance. The cell covers 11,916 um2 (68.1 um by 175.1 um).

Rows of the project's own
-------------------------

``signoff/correlator.toml`` holds five rows of the project's own on the bias, which signoff checks on the extracted netlist like the specification's rows:

===========================  ===================================  ===============  ===========================
row                          figure                               limit            corners
===========================  ===================================  ===============  ===========================
design_bias_gm               bias_op.unit_gm_us                   520 to 1140 uS   all but slow_cold
design_bias_pinned           bias_op.rail_headroom_mv             at most 30 mV    slow_cold
design_bias_pinned_mismatch  bias_op.rail_headroom_mv, 30         at most 30 mV    slow_cold
                             mismatch samples
design_vtrip                 bias_op.vtrip_error_mv               -10 to 10 mV     all
design_bias_startup          bias_startup.settle_us, ramps of     at most 2 us     all
                             1 ns and 1 us
===========================  ===================================  ===============  ===========================

The band of design_bias_gm comes from the first cut (``first_cut.rst``). There the unit at 880 uS gives UGFs from 678 MHz (fast_cold, 50 fF) to 770 MHz (slow_hot, no load) at the regulated corners. At a fixed node capacitance the UGF scales with gm, so 400 MHz with the load needs at least 880 x 400 / 678 = 519 uS at every corner, and 1.0 GHz without it allows at most 880 x 1000 / 770 = 1143 uS, which give 520 uS and 1140 uS once rounded inward. The band is a first-order one, because the device capacitance of the node moves a little with the rail. slow_cold is left out of it, because the rail pins there and the unit gives the most gm it can, and design_bias_pinned holds that corner instead, with design_bias_pinned_mismatch over mismatch, where the amplifier's offset moves the pinned rail. Its limit was 80 mV until design review DR23: the pinned unit loses about 1 % of gm a millivolt of headroom (659 uS at 20 mV, 435 uS at 60 mV), and the integrator's slow_cold UGF after extraction leaves no room for more than about 30 mV.

bias_op loads vgm with eleven gm_cell units, eight for the integrator's X1 and three for its network and trim pairs at mid code. Nine of them are self-biased, and the other two are driven in antiphase at 10 MHz, as the differential integrator drives its units, so that the rail carries no signal current, and the first of the two is measured at its terminals. bias_startup, with the same eleven units on vgm all self-biased, ramps vdd from 0 V in 1 ns and in 1 us and gives the time from the start of the ramp until vgm stays within 1 percent of its value at 5 us.

Results
-------

From the sign-off run of commit c1b2803 (``signoff run signoff/correlator.toml``, 2026-12-23 23:48 UTC, extracted netlists, SIGNOFF OPEN with every bias row met). The supply current is that of the bias with its eleven loads, and ioffset is the current that the bias sinks on that output.

==========  ============  ========  =========  ==============  ============  ===========  ===================  ===================
corner      unit gm (uS)  vgm (V)   vtrip (V)  vdd - vgm (mV)  ioffset (uA)  supply (uA)  start-up, 1 ns (us)  start-up, 1 us (us)
==========  ============  ========  =========  ==============  ============  ===========  ===================  ===================
typical     880           1.354     0.639      446             28.5          442          0.30                 1.06
slow_hot    776           1.196     0.615      424             29.7          465          0.42                 1.18
slow_cold   702           1.606     0.703      14              260.1         859          0.73                 1.57
fast_cold   1033          1.435     0.655      546             28.1          433          0.23                 0.96
fast_hot    928           1.004     0.557      976             37.3          593          0.28                 0.92
==========  ============  ========  =========  ==============  ============  ===========  ===================  ===================

At the four regulated corners the unit gm, vgm and vtrip are those of the earlier cell with the symmetrical OTA to the printed precision. At slow_cold vgm sits 14 mV below vdd, inside the 30 mV of design_bias_pinned, and the pinned pg, about 50 mV, makes the current outputs and the supply larger there than at the other corners. vtrip equals the trip voltage of a loaded unit to within numerical noise at every corner, because the replica and the unit are the same extracted cell on the same rail; mismatch is what separates them. After the 1 us ramp the start-up time is mostly the ramp itself; slow_cold is the slowest, where vgm creeps the last few tens of millivolts to the pinned rail as og rises. The bias_op figures of the extraction equal those of the schematic to the printed precision, because the extraction adds capacitance and no resistance.

Mismatch
--------

Over 30 mismatch samples at typical (``studies/bias_regulation.txt``, schematic, eleven loads) the unit gm has a mean of 877 uS and a sigma of 55.9 uS (6.4 percent), from 735 uS to 985 uS, and the amplifier's input error v(ra) - v(rb) has a sigma of 1.57 mV. Part of it is the measured unit's own mismatch; the part that comes from the bias is common to every unit on the rail and moves the integrator's UGF with it. The trim of the integrator is calibrated on the core, so the DC gain does not depend on it.

At slow_cold, over the 30 samples of design_bias_pinned_mismatch in the sign-off run above, vgm sits 13.5 mV to 20.2 mV below vdd (sample 29 the furthest), and the measured unit gives 620 uS to 748 uS. The amplifier's offset is what spreads the rail there (see Amplifier and start-up above). With the earlier symmetrical OTA, whose pair was in triode at slow_cold, the samples of the same seeds put the rail 13.8 mV to 140.2 mV below vdd, and the planted fault ``tests/faults/bias_diode_loads.patch`` puts that amplifier back, so that signoff's fault check sees this row catch it.

Crossings
---------

``studies/bias_loop.txt`` runs bias_op once at the five crossings on the schematic. The rail regulates at all five (unit gm 844 uS to 927 uS, v(ra) - v(rb) within 0.13 mV of zero), sf_cold with its rail 51 mV below vdd and 902 uS.
