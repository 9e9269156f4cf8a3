# Drawn inverter cells, in um. The schematic and layout writers both read this file.
# gm_cell is the unit transconductor of the integrator; gm_cell_10_20 is the size of the
# inverter rail sweep, drawn for comparison.
# gm_cell has two wide fingers: at ss and -40 C fingers of 8 um carry about 17 % more gm
# on the pinned rail than fingers of 2 um (the model bins and the corner threshold shift).

[gm_cell.nfet]
finger_width = 8.0
fingers = 2
length = 0.15

[gm_cell.pfet]
finger_width = 16.0
fingers = 2
length = 0.15

[gm_cell_10_20.nfet]
finger_width = 2.0
fingers = 5
length = 0.15

[gm_cell_10_20.pfet]
finger_width = 4.0
fingers = 5
length = 0.15

# transconductor rail: the gm the bias regulates to, and how close to vdd the rail can rise
[rail]
gm_target = 880e-6
headroom = 0.06

# bias cell: a constant-gm reference built from gm_cell replicas (one on the reference rail, wide_units below
# the resistor), its amplifier and start-up, the source that feeds vgm, the vtrip replica and the rail
# decoupling. Every nfet and pfet of a group is drawn as fingers of the size given.
[bias]
wide_units = 4
rail_units = 13

[bias.resistor]
width = 1.41
length = 22.6

[bias.source]
finger_width = 8.0
fingers = 2
length = 0.5

[bias.fold]
finger_width = 8.0
fingers = 4
length = 4.0

[bias.cascode]
finger_width = 8.0
fingers = 4
length = 0.5

[bias.pair]
finger_width = -4.0
fingers = 2
length = 4.0

[bias.mirror]
finger_width = 1.0
fingers = 16
length = 2.0

[bias.driver]
finger_width = 1.0
fingers = 64
length = 2.0

[bias.tail]
finger_width = 1.0
fingers = 2
length = 2.0

[bias.fold_sink]
finger_width = 1.0
fingers = 2
length = 2.0

[bias.amplifier_mirror]
finger_width = 2.0
fingers = 4
length = 4.0

[bias.compensation]
finger_width = 10.0
fingers = 3
length = 10.0

[bias.startup_pull]
finger_width = 0.42
fingers = 1
length = 15.0

[bias.startup_switch]
finger_width = 0.42
fingers = 1
length = 1.0

[bias.fold_start_pull]
finger_width = 0.42
fingers = 1
length = 15.0

[bias.fold_start_sense]
finger_width = 1.0
fingers = 1
length = 2.0

[bias.fold_start_switch]
finger_width = 1.0
fingers = 1
length = 0.5

[bias.decoupling]
finger_width = 6.0
fingers = 48
length = 5.0
