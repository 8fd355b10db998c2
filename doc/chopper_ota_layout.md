# Chopped OTA: device map and area

The OTA's layout places library variants only, so every device of
`xschem/chopper_ota.sch` must be a unit of a shipped variant at the same
model, W, L and finger count. The map `blocks/chopper_ota/devices.tcl` names
24 instances and, for each of the 85 devices, the instance and the unit that
draws it. A unit is the schematic writer's device name without its finger
number (`mout1` for the fingers `XMOUT1_1` to `XMOUT1_16` of a mirror, `ma`
for a pair's device A). `checks/device_map.tcl` reads the block's netlist,
the map and the variant table, and requires every device on one unit, every
non-dummy unit of every mapped instance used by exactly one device, and
equal model, W a finger, L and fingers times `m`. Its findings name the
device, and `tests/device_map.test` runs it on the shipped files and on a
missing, a doubled and a shared device, a variant at a wrong L, a wider and a
longer schematic device, a device of the other polarity, garbled and short
map lines, and unknown instances, units and variants.

## Map

| Instance | Variant | Devices | Area (um2) |
|---|---|---|---|
| `pair` | `diffpair_n_w5_l1_nf16` | M1a, M1b (80/1) | 639.4 |
| `tail` | `mirror_n_gate_4_w0p42_l0p35` | MT (4 x 0.42/0.35) | 39.5 |
| `load_a`, `load_b` | `mirror_p_1to4_w9p6_l1p5_cas` | M2a with M2c, M2b with M2d (9.6/1.5), their 32/0.5 and 16/1 cascodes | 1001.6 each |
| `sink` | `mirror_n_1to1_w18_l3_cas20` | M4a, M4b (18/3) and their 20/0.9 natives | 896.3 |
| `compensation` | `mim_5x8_w6p5_l6p5_bare` | CC (40 units of 6.5 um) | 2533.4 |
| `bias_n` | `mirror_n_1to1x4_w0p42_l0p35` | MR and its copies MR1, MR2, MR3, MST | 97.1 |
| `bias_p` | `mirror_p_1to1to1to2_w2p1_l4` | MPB and its copies MPV, MPN, MPG | 318.8 |
| `vcm_leg`, `vcm_tail` | `mirror_n_gate_1_w40_l1`, `mirror_n_gate_1_w0p42_l0p35` | MVR, MTR | 185.9, 30.5 |
| `vcg_leg`, `vcg_tail` | `mirror_n_gate_1_w80_l1`, `mirror_n_gate_2_w0p42_l0p35` | MVG, MTG | 281.4, 33.5 |
| `native_bias` | `mirror_nvt_gate_1_w0p42_l0p9_cas` | MN2 under MN1 | 77.2 |
| `triode`, `triode_cascode` | `mirror_p_gate_1_w0p65_l1p5`, `mirror_p_gate_1_w8_l1` | MTP, MCP | 50.6, 82.7 |
| `replica` | `mirror_p_gate_1_w4p8_l1p5_cas` | MRL under MRC | 327.1 |
| `servo_load`, `servo_pair` | `mirror_p_1to1_w1_l1`, `diffpair_n_w0p42_l8_nf1` | MSLa, MSLb, MSa, MSb | 62.3, 231.2 |
| `swap` | `chopper_swap_tg_w4_l0p35` | S1a, S1b, S2a, S2b and their inverters | 331.9 |
| `steer` | `chopper_steer3_tg_n80_p120_l0p35` | the output steer and its inverters | 1735.2 |
| `pulldown` | `chopper_pulldown_n_w1_l0p35` | the phase-3 gate pull-down | 33.9 |
| `s3` | `chopper_s3_tg_w4_l0p35` | S3a, S3b and their inverter | 256.5 |
| `cm`, `short` | `chopper_cm_tg_w4_l0p35`, `chopper_short_tg_w4_l0p35` | the gates to `vcg`, the input short | 164.3, 124.0 |

A single device is a mirror with its gate a port, and a diode-connected
single device (MVR, MVG, MCP, MN1 with MN2, MRL with MRC) gets its diode
connection from the block's wiring. A stack of two devices of one finger
count is a one-unit mirror with its cascode row. The triode replica MTP
(one finger of 0.65 um) and its diode MCP (two of 4 um) differ in finger
count, so each is a cell of its own.

## Area before layout

The areas are the bounding boxes of the variants' GDS, from
`prims/outlines.txt` at commit 6140448, which `make outlines` writes from
the built GDS and signoff's `rebuilt` check holds equal to the build. The 24 instances add up
to 10536 um2 against the plan's block budget of 14000 um2 (the
specification's limit is 20000 um2), which leaves 3464 um2, 25 % of the
budget, for wiring and spacing.

That is less than a third, so the floor plan cannot simply tile the cells.
Three items take 60 % of the sum: the compensation array (2533 um2, 24 %),
the two loads (2003 um2, 19 %) and the output steer (1735 um2, 16 %). The
plan lets the compensation sit over the devices where no wire below uses
metal3, and every cell wires in metal1 and metal2 only, so the array can be
placed over the loads or the steer and take almost none of the footprint.
The steer is one row of 150 gates of 4 um fingers (121 by 14 um). Folded
into two rows it keeps its area but fits beside the output mirror. The
loads' cascode row is as tall as the diode's two 16 um cascode fingers,
while the copies' need 8 um, so about a third of each load is empty beside
the diode's cascode. A diode cascode of four 8 um fingers would remove it,
but the mirror then needs a cascode finger count of its own for the diode,
and the first redraw of the loads showed that the cascodes' finger widths
move the copy ratio by up to 2 % (`doc/design_review.rst`, Device map).
