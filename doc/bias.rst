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

The amplifier is a symmetrical OTA: an nfet pair at 4/4 um (two fingers), pfet mirrors of 8/1 um (four fingers) and an nfet output mirror of the 1/2 um finger, with its tail at an eighth of the reference current. Its output og drives 64 fingers of the same 1/2 um nfet, whose drain is the gate line pg of all the sources, held up by a diode-connected source unit. The output mirror and the pg driver run at the same current per finger, so the OTA is balanced at the output voltage that the driver needs at every corner, and the systematic offset is well under a millivolt. With three fingers of 10/10 um of nfet capacitance on og, besides the driver's gate, the loop gain crosses 0 dB at 3.3 MHz to 4.0 MHz with 65 to 67 degrees of phase margin at the four regulated corners (``studies/bias_loop.txt``, schematic, loop broken at og). A series source at the gates of the reference's two sources gave, at typical in the run made for this page, a crossing 9 percent higher and a margin one degree lower (``tests/test_bias.py`` holds them within 15 percent and 5 degrees). The two methods differ at 1 kHz (49 dB against 71 dB), because breaking at og opens every loop through og, while the series source opens only the loop through the two sources; they agree where the margin is read.

With no current in the reference, og floats and nothing starts. A source unit (MPS) then carries no current, a long nfet (0.42/15 um) pulls its drain su to vss, and a small pfet (0.42/1 um) charges og from vdd. Once the sources conduct, MPS lifts su to vdd and the start-up switch is off. The start-up acts on og, not on pg, so that the slow node is charged once and the OTA takes over from there.

At slow_cold the unit cannot reach its regulated gm below vdd, the reference rail rises towards vdd, the OTA inputs run out of headroom and og goes high. The driver then pulls pg low and the source enters triode, and vgm pins within about 20 mV of vdd. The current outputs follow pg, so at slow_cold they carry about 120 uA instead of about 29 uA. The op benches give ngspice a ``.nodeset`` near the regulated state, because from an arbitrary start Newton can settle on a state that the start-up would leave; bias_op prints the amplifier's input error (``reference_error_mv``) so that a wrong operating point shows.

Source, decoupling and vtrip
----------------------------

Every source unit is two fingers of 8/0.5 um pfet on pg. The rail source has twelve units, one for each gm_cell's worth of nfet width on vgm, so the units draw the reference current at the rail where they have the reference's gm. Eight are X1 of the integrator's core, two are its network of ten gm_net units of 3.2 um, about one stands for its gain-trim pairs at mid code, and one is the vtrip replica (``first_cut.rst`` gives the count). At the calibrated codes of ``integrator.rst`` (5 at slow_cold to 18 at fast_hot, two gm_trim units of 0.42 um a code) the trim pairs draw 0.26 to 0.95 units of current against the 0.84 counted. Where they draw less, the other units on the rail carry a little more than the reference current and give a little more gm, and where they draw more, a little less. The core of commit eb5881e, with a network of gm_cell units and a 1.10 um trim unit, had nineteen.

The decoupling is 48 nfet fingers of 6/5 um (1,440 um2, 12.0 pF of oxide capacitance) with the gate on vgm and source, drain and body on vss. The gate is above the threshold at every corner, so the capacitor is in inversion: 10.9 pF (fast_hot) to 11.4 pF (slow_cold) at the rail of each corner (``studies/bias_loop.txt``). ``tests/test_bias.py`` holds it at 10 pF or more at every corner.

vtrip is the output of a gm_cell with its input on its output, on vgm (XTRIP). It is the trip voltage of an integrator unit at the same rail, within the mismatch of two units.

Layout
------

``sial_integrator.layout`` draws the bias from the same table with Magic's sky130 device generators, each group of fingers as one generator device (or several of at most eight or ten fingers), and the five gm_cell instances as the gm_cell drawn alone. From the bottom up the cell holds the decoupling in five rows, the nfet mirrors and the pg driver in rows of three devices, the tail, the OTA's output mirror and the compensation, the start-up pull-down, the row of gm_cell replicas with the resistor and, to their right, the OTA's pfets and input pair, and at the top the pfet sources on pg in one row. Every terminal rises on metal2 to a metal3 track of its net in a channel above its row, and a net that appears in several channels is joined on a metal2 column left of the rows. The ports are labelled on metal3 at the left edge.

In ``signoff run signoff/correlator.toml`` on 2026-12-21 the cell passes the kit's KLayout DRC deck and Magic's full rules, LVS matches its 268 devices and six ports, and the extraction adds 1.26 pF of wiring capacitance. The cell covers 10,470 um2, and its row of sources ends inside the width that the mirror rows set.

Rows of the project's own
-------------------------

``signoff/correlator.toml`` holds four rows of the project's own on the bias, which signoff checks on the extracted netlist like the specification's rows:

===================  ===================================  ===============  ===========================
row                  figure                               limit            corners
===================  ===================================  ===============  ===========================
design_bias_gm       bias_op.unit_gm_us                   520 to 1140 uS   all but slow_cold
design_bias_pinned   bias_op.rail_headroom_mv             at most 30 mV    slow_cold
design_vtrip         bias_op.vtrip_error_mv               -10 to 10 mV     all
design_bias_startup  bias_startup.settle_us, ramps of     at most 2 us     all
                     1 ns and 1 us
===================  ===================================  ===============  ===========================

The band of design_bias_gm comes from the first cut (``first_cut.rst``). There the unit at 880 uS gives UGFs from 678 MHz (fast_cold, 50 fF) to 770 MHz (slow_hot, no load) at the regulated corners. At a fixed node capacitance the UGF scales with gm, so 400 MHz with the load needs at least 880 x 400 / 678 = 519 uS at every corner, and 1.0 GHz without it allows at most 880 x 1000 / 770 = 1143 uS, which give 520 uS and 1140 uS once rounded inward. The band is a first-order one, because the device capacitance of the node moves a little with the rail. slow_cold is left out of it, because the rail pins there and the unit gives the most gm it can, and design_bias_pinned holds that corner instead. Its limit was 80 mV until design review DR23: the pinned unit loses about 1 % of gm a millivolt of headroom (659 uS at 20 mV, 435 uS at 60 mV), and the integrator's slow_cold UGF after extraction leaves no room for more than about 30 mV.

bias_op loads vgm with eleven gm_cell units, eight for the integrator's X1 and three for its network and trim pairs at mid code. Nine of them are self-biased, and the other two are driven in antiphase at 10 MHz, as the differential integrator drives its units, so that the rail carries no signal current, and the first of the two is measured at its terminals. bias_startup, with the same eleven units on vgm all self-biased, ramps vdd from 0 V in 1 ns and in 1 us and gives the time from the start of the ramp until vgm stays within 1 percent of its value at 5 us.

Results
-------

From the sign-off run of the tree of the integrator's rebuilt network (``make all``, 2026-12-22 15:08 UTC, extracted netlists, SIGNOFF OPEN with every bias row met). The supply current is that of the bias with its eleven loads, and ioffset is the current that the bias sinks on that output.

==========  ============  ========  =========  ==============  ============  ===========  ===================  ===================
corner      unit gm (uS)  vgm (V)   vtrip (V)  vdd - vgm (mV)  ioffset (uA)  supply (uA)  start-up, 1 ns (us)  start-up, 1 us (us)
==========  ============  ========  =========  ==============  ============  ===========  ===================  ===================
typical     880           1.354     0.639      446             28.5          438          0.16                 1.18
slow_hot    776           1.197     0.615      424             29.7          461          0.59                 1.44
slow_cold   659           1.600     0.701      20              121.8         505          0.28                 1.14
fast_cold   1033          1.435     0.655      545             28.1          428          0.35                 0.90
fast_hot    928           1.004     0.557      976             37.3          587          0.26                 1.10
==========  ============  ========  =========  ==============  ============  ===========  ===================  ===================

With eighteen loads (the sign-off run of 2026-12-21) the unit gm, vtrip and ioffset were the same to the printed precision and vgm within 1 mV, and the supply was 608 uA to 838 uA, because each of the seven source units removed carried its share of the reference current. At slow_cold vgm sits 20 mV below vdd, inside the 30 mV of design_bias_pinned. vtrip equals the trip voltage of a loaded unit to within numerical noise at every corner, because the replica and the unit are the same extracted cell on the same rail; mismatch is what separates them. With the 1 us ramp the start-up time is mostly the ramp itself. The bias_op figures of the extraction equal those of the schematic to the printed precision, because the extraction adds capacitance and no resistance.

Mismatch
--------

Over 30 mismatch samples at typical (``studies/bias_regulation.txt``, schematic, eighteen loads) the unit gm has a mean of 876 uS and a sigma of 62.3 uS (7.1 percent), from 738 uS to 1006 uS, and the amplifier's input error v(ra) - v(rb) has a sigma of 2.9 mV. Part of it is the measured unit's own mismatch; the part that comes from the bias is common to every unit on the rail and moves the integrator's UGF with it. The trim of the integrator is calibrated on the core, so the DC gain does not depend on it.

Crossings
---------

``studies/bias_loop.txt`` runs bias_op once at the five crossings on the schematic. The rail regulates at ff_hot_low_supply, sf_hot, fs_cold and fs_hot (unit gm 845 uS to 927 uS). At sf_cold the unit cannot reach its gm below vdd either, and the rail pins 59 mV below vdd with 832 uS.
