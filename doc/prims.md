# Primitives: guard ring, common-centroid pair, current mirror, MIM array and chopper switch bank

## Guard ring

A guard ring is a closed band of tap diffusion with local interconnect and
metal1 over it, contacted along each side. The p+ ring sits in the substrate.
The n+ ring sits in an n-well that covers the ring and everything inside it,
with 0.18 um of well beyond the tap. Every primitive draws its own ring
around its devices, and that ring is the cell's only well or substrate tie.

| Parameter | Meaning | Limit |
|---|---|---|
| `type` | `p` (p+ in the substrate) or `n` (n+ in an n-well) | |
| `inner_w`, `inner_h` | free area inside the ring (um) | at least 1 |
| `ring_w` | width of the band (um) | at least 0.29 |

The ring's single port `b` is labelled on its metal1.

The contact strip runs along the middle of each side. A `ring_w` that is an
odd number of 5 nm grid steps puts that middle between two grid points, so
the strip is centred on the nearest grid point instead, and the pair and the
mirror snap the tie of their dummy straps to the ring in the same way. Before
this, such a width (0.485, 0.505, 0.525, 0.845 or 1.005 um) drew cuts that
Magic's DRC refused (licon.1 and mcon.1), and the kit's deck, LVS and the
guard-ring rule check all passed that GDS. `tests/layout_build.test` builds
each of these widths on a lone ring, a pair and a mirror
(`tests/cases/variants_ring_width.tcl`), and all 15 cells must build with no
Magic DRC error. A cell that fails Magic's DRC in the layout build is not
written, and any GDS of it from an earlier build is deleted first, so a
failed build never leaves a GDS for signoff to judge.

## Common-centroid pair

The pair is drawn as rows of units. A unit is an even number of fingers with
the sources shared at both ends (gate, drain, gate for two fingers), so
neighbouring units always meet on the common source `s`. The pattern gives the
order of the units in each row, for example `ABBA`, or `ABBA` over `BAAB` for
two rows, and the generator refuses a pattern whose A and B centroids differ.
Every row ends in dummy gates on both sides. Their gates are strapped in poly
and tied through local interconnect to the ring, and their diffusions sit on
`s`, so each dummy is off and shorted.

Each row carries its own metal2 tracks: the source and both drains on the ring
side of the row, the two gates on the inner side. With two rows the second
row is mirrored, so both groups of gate tracks meet in the middle. Metal1
spines at the right join every row's tracks of a net and carry the pins.

| Port | Net |
|---|---|
| `da`, `db` | drains of devices A and B |
| `ga`, `gb` | gates of devices A and B |
| `s` | common source |
| bulk | the ring, named by the `bulk` parameter (for example `vdd`) |

| Parameter | Meaning | Limit |
|---|---|---|
| `device` | `pfet_01v8_lvt` or `nfet_01v8_lvt` | |
| `w`, `l` | finger width and length (um) | w at least 0.42, l at least 0.35 |
| `fingers` | fingers a device | a multiple of twice the units of A in the pattern, or 1 with `pattern AB` |
| `pattern` | one or two rows of A and B, common-centroid | |
| `dummies` | dummy gates at each end of every row | at least 1 |
| `bulk` | name of the ring's port | |
| `ring_w` | ring width, 0.34 um unless given | at least 0.29 |

A pair of one finger a device has no common-centroid form, so `pattern AB`
with `fingers 1` is drawn as drain, gate A, source, gate B, drain, with the
source shared between the two gates and the dummies on the drain beside them.
The OTA's `vcpd` servo takes this form for its 0.42/8 pair, whose width
cannot be split into fingers. Any other pattern at one finger, and `AB` at
more than one, is refused as before.

The xschem symbol `xschem/diffpair.sym` takes the variant's cell name as its
`cell` attribute and netlists the ports in the order of the table above.

## Ratioed current mirror

A mirror is one row of finger pairs. Two neighbouring fingers of the same
device share a drain, and neighbouring pairs meet on the common source `s`,
so no two devices ever share a drain region. The input is diode-connected:
its drain and every gate in the row are the net `in`. Each ratio entry gives
a device that number of units, and a unit is `fingers` fingers of width `w`.
The OTA's load, for example, is `ratio {1 4}` with two fingers of 3.2 um a
unit, which makes one pair of input fingers and four pairs of output fingers.

The pairs are placed symmetrically about the centre of the row. The left
half spreads every device as evenly as its count allows, the right half is
its mirror image, and the one device with an odd number of pairs (if any)
takes the centre, so every device's centroid is the row's centre. A ratio in
which two devices have an odd number of pairs cannot be placed this way, and
the generator refuses it and asks for more fingers a unit. The rows of the
shipped variants read, pair by pair, with I the input and A and B the
outputs:

| Cell | Row, pair by pair |
|---|---|
| `mirror_p_1to4_w6p4_l1p5` | A A I A A |
| `mirror_p_1to4_w2_l0p5` | A A I A A |
| `mirror_n_1to1_w18_l3` | I A A I |
| `mirror_n_1to4_w2_l2` | A A I A A |
| `mirror_n_1to1to4_w2_l1` | B I B A B B B B A B I B |
| `mirror_p_1to4_w6p4_l1p5_cas` | A A I A A, with the cascode row the same |
| `mirror_n_1to1_w18_l3_cas` | I A A I, with the cascode row the same |
| `mirror_n_gate_4_w0p42_l0p35` | A A |

A unit of one finger cannot be split when it is 0.42 um wide, so a device
with an odd number of such fingers cannot pair up on a shared drain. With
`fingers 1` and an odd ratio entry, every finger therefore gets a diffusion
of its own (source, gate, drain), and the islands follow the same order with
the odd devices in the middle. The OTA's bias copies (`mirror_n_1to1x4_w0p42_l0p35`)
are drawn this way. The single fingers have no common centroid, which the
bias does not need, while a device with an even count (the two-unit `vcg`
copy of `mirror_p_1to1to1to2_w2p1_l4`) still sits symmetrically about the
centre. The end dummies sit on the outer net of the end islands.

Dummy gates at both ends of the row sit on `s` with their gates tied to the
ring, as in the pair. Below the row run metal2 tracks for `s` and each
drain, one pitch apart, and above it the gate track. Metal1 spines at the
right join the tracks and carry the pins, and the spine of `in` joins its
drain track below the row to the gate track above it, which is the diode
connection.

### Cascode row

Given `cascode_device`, `cascode_w` and `cascode_l`, the mirror gets a second
row with one cascode finger over each unit finger. The cascode row repeats the
unit row's order of pairs, so each device's cascode also has its centroid at
the centre. Each cascode's source is the drain of its own unit (`in_mid`,
`out1_mid` and so on), so the cascode row is cut into one diffusion for each
run of pairs of one device. The end dummies sit on the source of the cascode
beside them, which shorts them. The cascode row is flipped over the unit row,
so the gate tracks of both rows face each other in the middle and the
cascodes' source and drain tracks run above. The shorter row is centred over
the longer one.

The cascodes share only their gates. With a diode input the diode's cascode
has a gate of its own (`casc_in`) and every copy's cascode sits on `casc`,
because the OTA biases the diode-side cascode separately. The diode
connection runs from `in`, the drain of the diode's cascode, to every unit
gate, so the units' VDS is whatever the cascode bias leaves them. Every unit
drain under a cascode is a pin, so a block can reach it. The OTA's injection
bench, for example, drives M2c's inner drain (`out1_mid` of the load mirror).

The diode's cascode can take a size of its own (`input_cascode_w` and
`input_cascode_l`, same finger count as the unit). The OTA's loads need it,
because the diode side is biased by the `vcpd` servo with a wide, short
cascode (32/0.5) while the copies carry 16/1. The cascode row then holds
islands of two heights, and its gate tracks run beyond the taller one.

A PMOS cascode shares the units' n-well and n+ ring. A native cascode
(`nfet_03v3_nvt`) sits in the same p+ ring as its lvt units. Magic draws the
thick-oxide marker around the native's diffusion, and both the kit's KLayout
deck and Magic's full rules pass the shared ring (`signoff run
signoff/prims.toml --only drc,lvs` at commit 44b8737).

### Gate input

With `input gate` no device is diode-connected. Every ratio entry is an
output (`out1`, `out2` and so on, in the order of the list), the unit gates
are the port `g`, and a single entry is allowed. The OTA's tail, for example,
is `ratio {4}`. Since no diode connection has to hold its VGS, a native can
be a unit here.

| Port | Net |
|---|---|
| `in` | with a diode input, drain of the input (of its cascode, if any) and every unit gate |
| `out1`, `out2`, ... | drain of each output (of its cascode, if any), in the order of the ratio list |
| `in_mid`, `out1_mid`, ... | with a cascode row, the drain of each unit under its cascode |
| `g` | with a gate input, every unit gate |
| `casc_in` | with a cascode row and a diode input, the gate of the diode's cascode |
| `casc` | with a cascode row, the gate of every other cascode |
| `s` | common source |
| bulk | the ring, named by the `bulk` parameter |

Subcircuits list the ports in the order of this table.

| Parameter | Meaning | Limit |
|---|---|---|
| `device` | `nfet_01v8_lvt`, `pfet_01v8_lvt`, or `nfet_03v3_nvt` with a gate input | |
| `w`, `l` | finger width and length (um) | w at least 0.42, l at least 0.35 (0.5 to 0.9 for the native) |
| `fingers` | fingers a unit | every device must get an even number of fingers, unless `fingers` is 1 |
| `ratio` | units of the input, then of each output | whole numbers, at least 1, at least one output |
| `dummies` | dummy gates at each end of each row | at least 1 |
| `bulk` | name of the ring's port | not a port name |
| `ring_w` | ring width, 0.34 um unless given | at least 0.29 |
| `input` | `diode` (the default) or `gate` | |
| `cascode_device` | device of the cascode row, of the units' polarity | optional, with the two below |
| `cascode_w`, `cascode_l` | cascode finger width and length (um) | as for `w` and `l` of that device |
| `input_cascode_w`, `input_cascode_l` | the diode's own cascode size (um) | optional, both together, only with a cascode row and a diode input |

A native is refused as the diode of a mirror, because it conducts at VGS = 0
and its VGS at a mirror's current density can be negative, which a diode
connection cannot hold.

The xschem symbols `xschem/mirror.sym` (one output), `xschem/mirror2.sym`,
`mirror3.sym` and `mirror4.sym` (two, three and four outputs),
`xschem/mirror_cas.sym` (one output with its cascode row),
`xschem/mirror_gate.sym` (one output with a gate input) and
`xschem/mirror_gate_cas.sym` (the same with a cascode) take the cell name as
their `cell` attribute, with the ports in the order of the table above.

## Variants

| Cell | Device | W / L (um) | Fingers a device | Pattern | Gate a device (um2) | Area (um2) |
|---|---|---|---|---|---|---|
| `guard_ring_p_6x4` | p+ ring | | | | | 34.2 |
| `guard_ring_n_6x4` | n+ ring in n-well | | | | | 35.5 |
| `diffpair_p_w6_l1p5_nf8` | pfet_01v8_lvt | 6 / 1.5 | 8 | ABBA over BAAB | 72 | 535 |
| `diffpair_p_w2_l0p5_nf4` | pfet_01v8_lvt | 2 / 0.5 | 4 | ABBA | 4 | 107.6 |
| `diffpair_n_w3_l1_nf4` | nfet_01v8_lvt | 3 / 1 | 4 | ABBA | 12 | 183.4 |

`diffpair_p_w6_l1p5_nf8` was sized as the input pair of the chopped OTA in
its earlier PMOS-input plan, and we call it the OTA pair below. The OTA now
takes an NMOS input pair (`diffpair_n_w5_l1_nf16`, with the OTA's other
variants below), and the OTA pair keeps the input pair's budgets as its
limits. Its 72 um2 of gate a device keeps its
share of the offset budget near 5.5 mV (3 sigma). Areas are the `area_um2`
figures of `make test` at commit be1dc93.

| Cell | Device | Unit W / L (um) | Fingers a unit | Ratio | Dummies an end | Use | Area (um2) |
|---|---|---|---|---|---|---|---|
| `mirror_p_1to4_w6p4_l1p5` | pfet_01v8_lvt | 6.4 / 1.5 | 2 | 1:4 | 2 | OTA load and its copy | 243.1 |
| `mirror_p_1to4_w2_l0p5` | pfet_01v8_lvt | 2 / 0.5 | 2 | 1:4 | 1 | | 84.7 |
| `mirror_n_1to1_w18_l3` | nfet_01v8_lvt | 18 / 3 | 4 | 1:1 | 2 | OTA output mirror | 412.3 |
| `mirror_n_1to4_w2_l2` | nfet_01v8_lvt | 2 / 2 | 2 | 1:4 | 1 | | 187.8 |
| `mirror_n_1to1to4_w2_l1` | nfet_01v8_lvt | 2 / 1 | 4 | 1:1:4 | 1 | | 231.8 |
| `mirror_p_1to4_w6p4_l1p5_cas` | pfet_01v8_lvt, cascodes pfet_01v8_lvt 12 / 1 | 6.4 / 1.5 | 2 | 1:4 | 2 | OTA load with its cascodes | 618.9 |
| `mirror_n_1to1_w18_l3_cas` | nfet_01v8_lvt, cascodes nfet_03v3_nvt 12 / 0.9 | 18 / 3 | 4 | 1:1 | 2 | OTA output mirror with its cascodes | 801.7 |
| `mirror_n_gate_4_w0p42_l0p35` | nfet_01v8_lvt | 0.42 / 0.35 | 1 | 4, gate input | 1 | OTA tail | 39.5 |

The first five mirror areas are the `area_um2` figures of `make test` at
commit 7ab0c07, the last three those of `signoff run signoff/prims.toml
--only drc,lvs` at commit 44b8737.

The chopped OTA's schematic maps every device onto a unit of these variants
(`blocks/chopper_ota/devices.tcl`, `doc/chopper_ota_layout.md`):

| Cell | Device | Unit W / L (um) | Fingers a unit | Ratio or pattern | Use | Area (um2) |
|---|---|---|---|---|---|---|
| `diffpair_n_w5_l1_nf16` | nfet_01v8_lvt | 5 / 1 | 16 a device | ABBA over BAAB | input pair M1a, M1b | 639.4 |
| `diffpair_n_w0p42_l8_nf1` | nfet_01v8_lvt | 0.42 / 8 | 1 a device | AB | `vcpd` servo's pair | 231.2 |
| `mirror_p_1to4_w9p6_l1p5_cas` | pfet_01v8_lvt, cascodes 16 / 0.5 on the diode and 8 / 1 on the copy | 4.8 / 1.5 | 2 | 1:4 | loads with their copies | 1001.6 |
| `mirror_n_1to1_w18_l3_cas20` | nfet_01v8_lvt, native cascodes 5 / 0.9 | 4.5 / 3 | 4 | 1:1 | output mirror | 896.3 |
| `mirror_n_1to1x4_w0p42_l0p35` | nfet_01v8_lvt | 0.42 / 0.35 | 1 | 1:1:1:1:1, islands | reference and its copies | 97.1 |
| `mirror_p_1to1to1to2_w2p1_l4` | pfet_01v8_lvt | 2.1 / 4 | 1 | 1:1:1:2, islands | PMOS copies into the legs | 318.8 |
| `mirror_n_gate_1_w40_l1` | nfet_01v8_lvt | 5 / 1 | 8 | 1, gate input | `vcm` replica | 185.9 |
| `mirror_n_gate_1_w80_l1` | nfet_01v8_lvt | 5 / 1 | 16 | 1, gate input | `vcg` leg | 281.4 |
| `mirror_n_gate_1_w0p42_l0p35` | nfet_01v8_lvt | 0.42 / 0.35 | 1 | 1, gate input, island | `vcm` replica's tail | 30.5 |
| `mirror_n_gate_2_w0p42_l0p35` | nfet_01v8_lvt | 0.42 / 0.35 | 1 | 2, gate input | `vcg` leg's tail | 33.5 |
| `mirror_nvt_gate_1_w0p42_l0p9_cas` | nfet_03v3_nvt, native cascode 0.42 / 0.9 | 0.42 / 0.9 | 1 | 1, gate input, islands | native cascode bias | 77.2 |
| `mirror_p_gate_1_w0p65_l1p5` | pfet_01v8_lvt | 0.65 / 1.5 | 1 | 1, gate input, island | triode replica | 50.6 |
| `mirror_p_gate_1_w8_l1` | pfet_01v8_lvt | 4 / 1 | 2 | 1, gate input | triode replica's diode | 82.7 |
| `mirror_p_gate_1_w4p8_l1p5_cas` | pfet_01v8_lvt, cascode 16 / 0.5 | 4.8 / 1.5 | 1 | 1, gate input, islands | diode-side replica | 327.1 |
| `mirror_p_1to1_w1_l1` | pfet_01v8_lvt | 1 / 1 | 1 | 1:1, islands | servo's load | 62.3 |
| `mim_5x8_w6p5_l6p5_bare` | cap_mim_m3_1 | 6.5 by 6.5 | | 5 by 8, no dummies | compensation | 2533.4 |

Their areas are the bounding boxes in `prims/outlines.txt` as `make
outlines` wrote it at commit 6140448. Each passes DRC, LVS and
extraction on its own, and the guard-ring rule check, with the rows below.

The two lone rings have no device, so signoff's LVS cannot compare them. They
are listed as open `tool:` items in `signoff/pending`, and `make rings`
extracts each with Magic and requires a single net on port `b` and no
device. That check does not see a gap in a ring, because a ring with a gap is
still one net, so the guard-ring rule check below measures the gap of every
ring in a cell without transistors.

## Guard-ring rule check

`checks/guard_ring_rule.py` (KLayout Python) requires every transistor of a
layout to sit inside a closed tap ring of its own type: p+ tap in the
substrate around an NMOS, n+ tap in the n-well around a PMOS. LVS cannot see
a missing or broken ring as long as another ring still ties the same well or
the substrate, so this check is the one that must. `make ring-rule` runs it
on the GDS of every cell in the variant table, and `make test` runs it
before the tests.

A gate is poly over diffusion. It is an NMOS when it lies outside the n-well
under nsdm, and a PMOS when it lies in the n-well under psdm, and any other
gate fails the check. A device passes when the whole diffusion that holds
its gate lies in a hole of one merged ring of its type. Otherwise we close
the ring (size it up, fill its outline and size it back down, in 1 nm steps)
until it cuts the diffusion off from the outside, and report twice that
sizing as the gap. The outline is filled before the ring shrinks back,
because a gap cut across a corner opens onto the outside again as soon as
the bridge shrinks. Sizing keeps square corners, so a gap in a side reads
its width and a gap across a corner reads the larger of its x and y
offsets. The figure is never below the drawn gap and at most 0.002 um above
it, and a gap past 5 um is reported as no ring. The limit is a closed ring, so a gap
of one 5 nm grid step already fails. The check prints a line for each
failing device with its type and gate location, then a PASS or FAIL line
with the device count and the widest gap. It also counts the transistors in
the cell's schematic and fails when the layout has another number of gates.

A cell with no transistor, such as a lone guard ring, has no diffusion to
cut off, so there every merged piece of tap is taken as a ring and measured
on its own. A piece with a hole is a closed ring. Otherwise we close it
until its outline takes in the middle of its bounding box, and that closing
must still leave the middle open, because a tap strip fills solid. The gap
reads with the same precision as above, and a piece that never closes
within 5 um is reported as no ring. Tap that is neither p+ in the substrate
nor n+ in the n-well fails as unclassified. A cell with neither transistor
nor tap, such as a MIM array, passes and says so.

| Cell | Check line |
|---|---|
| `guard_ring_p_6x4` | 0 devices, 1 p+ ring, widest gap 0 um |
| `guard_ring_n_6x4` | 0 devices, 1 n+ ring, widest gap 0 um |
| `diffpair_p_w6_l1p5_nf8` | 20 devices, widest gap 0 um |
| `diffpair_p_w2_l0p5_nf4` | 10 devices, widest gap 0 um |
| `diffpair_n_w3_l1_nf4` | 12 devices, widest gap 0 um |
| `mirror_p_1to4_w6p4_l1p5` | 14 devices, widest gap 0 um |
| `mirror_p_1to4_w6p4_l1p5_cas` | 28 devices, widest gap 0 um |
| `mirror_p_1to4_w2_l0p5` | 12 devices, widest gap 0 um |
| `mirror_n_1to1_w18_l3` | 12 devices, widest gap 0 um |
| `mirror_n_1to1_w18_l3_cas` | 24 devices, widest gap 0 um |
| `mirror_n_gate_4_w0p42_l0p35` | 6 devices, widest gap 0 um |
| `mirror_n_1to4_w2_l2` | 12 devices, widest gap 0 um |
| `mirror_n_1to1to4_w2_l1` | 26 devices, widest gap 0 um |
| the four MIM arrays | no transistor and no guard ring |
| the six switch banks | 4 to 156 devices, widest gap 0 um (Chopper switch bank) |

Every cell passes. These lines are from `make ring-rule` in the `make test`
of `.ci/run` at commit 87efc94, and the switch banks' line from `make unit`
at commit b54e20c. The planted fault
`tests/faults/ring_gap.patch` draws the top side of every ring in two pieces
with a 1 um gap. On a copy with that patch at commit f437301, `signoff run
signoff/prims.toml --only drc,lvs` still passed every cell with devices,
and the check read a widest gap of 1 um on each of them. It now reads 1 um
on both lone rings too, and three `[[fault]]` entries in
`signoff/prims.toml` require that: `ring_gap` for any cell, and
`ring_gap_lone_p` and `ring_gap_lone_n` for the FAIL line of each lone
ring.

The cases in `tests/guard_ring_rule.test` for cells without transistors are
a closed ring and a ring with a 5 nm gap of each type, gaps of 4.995 and
5.005 um, two rings with gaps of 0.3 and 0.8 um in both orders, a closed p+
ring beside an n+ ring with a gap, a tap strip, an n+ ring without its
n-well and a MIM plate, alone and against a schematic with one transistor.
Rings of 10 by 8 um and 0.3 um wide with a gap across a corner read 0.15 um
for offsets of 0.15 um both ways (p+ and n+), and 0.3 um for offsets of 0.15
and 0.3 um in both orders. An NMOS whose ring is cut across a corner by
0.2 um both ways reads 0.2 um. Before the outline was filled first, each of
these read as no ring (a widest gap over 5 um), which still failed.
Note that a lone ring cut in two places fails, but each of its two pieces
reads as no ring rather than as its gap, because each piece is closed on
its own. A ring whose inside is narrower than its gap, or whose middle lies
outside its outline (an L-shaped ring with a gap), also reads as no ring.

The check does not see whether a ring is contacted or on the right net, or
whether an n+ ring shares the n-well of the PMOS it encloses, which are left
to LVS and `make rings`. One large ring around several devices passes, and
an NMOS drawn where the schematic has a PMOS passes the count, because the
count is a total.

## Outline table

`prims/outlines.txt` lists the bounding box of every variant's GDS over
every layer, in the order of the variant table, so that a block's placement
can read where each cell's edges lie. `make outlines` writes it into
`build/outlines.txt` with `prims/write_outlines.tcl`, which reads each GDS
with KLayout through `prims/outline.py`, and the committed copy is that file.
The `[[rebuilt]]` entry of `signoff/prims.toml` requires the two to be
equal, so a change that moves any cell's outline must come with a new copy.

Legal growth inside a cell passes DRC, LVS and the guard-ring rule check,
so this table is what sees it at the edge. The planted fault
`tests/faults/well_enclosure.patch` draws the n-well 0.22 um past every n+
ring instead of 0.18 um. Every n-well cell then grows by 0.04 um on each side
(the layout build and `prims/write_outlines.tcl` on a copy of commit 9fd214f
with the patch moved `guard_ring_n_6x4` from -0.52 to -0.56 um and the five
PMOS cells alike, and no other cell), and the fault `well_enclosure`
requires `rebuilt` to fail. Growth that stays inside the
outline, such as a longer gate endcap, is not seen.

`tests/outlines.test` compares the table with sizes by hand: a drawn NMOS
case with its p+ ring and implant, and the two lone rings (ring 0.34 um
around 6 by 4 um, plus 0.125 um of implant past the p+ ring and 0.18 um of
n-well past the n+ ring). A missing, garbled or empty GDS, a file with two
top cells and a cell's GDS that holds another cell each stop the writer,
and it then leaves no table.

## Merged extraction

Every cell is signed off on the project's own extraction rather than on
signoff's, because signoff's writes one device a finger and ngspice then
spends its time evaluating devices: the OTA's 85 schematic devices hold 301
fingers. `make extract` runs `extract/magic.tcl` in Magic on each built GDS
(flattened, capacitance only, as signoff extracts it) and then
`extract/merge.tcl` on each netlist. The merge collapses devices of the same
model, L, W and four nets, with drain and source in either order, into one
device written with both `m=N` and `mult=N`. The kit's mismatch term divides
by the root of `l w mult` and ngspice's `m` leaves `mult` at 1, so a device
written with `m` alone (as Magic's own `ext2spice merge` writes it) would
draw one threshold shift for the whole group, sqrt(N) times that of its
fingers. Magic gives each finger its own share of the diffusion, often the
whole of a shared node to one finger, so the merged device takes the group's
junction area and perimeter on each net summed and divided by N. A finger
on another net or at another size stays a device of its own.

The ports follow the schematic's order, and nets keep signoff's names (an
inner net `x1/n` becomes `x1_n`, an untied substrate `untied_substrate` with
1 mOhm to ground). Each merged device takes the name of the first schematic
device with the same model, nets, L and finger W, and takes its drain and
source order, so a bench can read `@m.xdut.xmin_1...` on the extraction as on
the schematic. A device that matches none keeps a plain number, which only
the shorted dummies of the MIM arrays do. `signoff/prims.toml` names
`build/merged/{cell}.spice` as every cell's `extracted`, and signoff then
checks that it matches the schematic and holds at least half of Magic's
capacitance. `signoff extract signoff/prims.toml -D extraction=` still
writes signoff's own per-finger netlist.

The comparison with signoff's own extraction has two parts.
`checks/merged_extraction.tcl` reads both netlists and the schematic and
requires the junction area and perimeter summed per net (times `m`) and the
capacitance summed per net within 1 %, the same total W in every parallel
group, `mult` equal to `m`, and every named device equal to its namesake
in model, nets, L and total W. `tests/merged_extraction.test` runs it on
every variant that the OTA places. `checks/extraction_sim.tcl` simulates the
OTA's input pair and its cascoded load on both netlists at tt, 27 C, 1.2 V:
the current of every source with no mismatch within 0.1 % (below 1 pA the
floor rules), and the sigma of 100 mismatch samples within 25 %. The samples
are 100 copies of the cell in one deck, each copy with its own bias, so each
kit instance draws its own shift in one run. The 25 % is about 3.5
standard errors of a sigma from 100 samples, and still tells a factor of 2.

| Comparison | Per finger | Merged |
|---|---|---|
| pair, devices | 40 | 3 |
| pair, drain currents | 1.000033 uA | 1.000033 uA |
| pair, offset sigma of 100 samples | 0.8635 mV | 0.8656 mV |
| pair, offset sigma by Pelgrom | 0.8627 mV | |
| pair, offset sigma, merged with `m` alone | | 3.4625 mV |
| load, devices | 28 | 6 |
| load, output current | 8.000502 uA | 8.000502 uA |
| load, copy error sigma of 100 samples | 3.554 % | 3.596 % |
| junction sums per net, worst of the 24 variants | | 0.0003 % |
| capacitance per net, worst of the 24 variants | | 0.0000 % |

The figures come from `tclsh tests/merged_extraction.test` and `tclsh
tests/extraction_sim.test` at commit 4e67d00.

The leakage into the pair's bulk differs by 0.13 % (65.52 against 65.44 pA)
and the load's by 0.34 %, under the 1 pA floor. It follows how Magic spreads
the junctions over the fingers, and it is gone when the per-finger netlist's
dummies are given even shares. The mismatch decks use seed 1; seed 11,
tried first, gave 0.793 against 0.946 mV (+19 %), still within 25 %.

On the merged extraction every row that draws no mismatch reads within
0.01 % of its value on signoff's per-finger extraction, and the switch rows
to the last printed digit. The mismatch rows draw other samples, because a
merged device draws one threshold shift where its fingers drew one each, so
their 3 sigma of 30 samples moved by 2 to 30 %. Two of them now miss and
are listed in `signoff/pending` (`offset_p_w6_l1p5` at 6.18 against 6 mV,
`offset_n_w0p42_l8` at 17.59 against 16.5 mV). Pinned to two cores, the
primitives' whole sign-off took 1397 s on the per-finger extraction
(`signoff run signoff/prims.toml -j 2` at 7b01f70) and 161 s on the merged
one (the same at 6580e0c), of which the benches took 110 s and the faults
50 s.

The planted merges `tests/faults/merge_no_mult.patch` (no `mult`) and
`tests/faults/merge_first_finger.patch` (one finger's junction values times
N, which put 330.6 um2 of junction on the pair's `s` against 68.15) fail
the comparison, and so do a device named after the other side of the pair,
a finger moved onto the other drain, and a missing or garbled netlist.

## Characterisation of the pairs

Every pair variant sits in one testbench, `xschem/tb_dp.sch`, each pair with
its own ideal 2 uA tail, so each device carries 1 uA. The PMOS pairs have
their drains held at 0 V and their gates at 0.2 V. The NMOS pair is biased
as their mirror image, with its drains held at VDD and its gates 0.2 V below
VDD. For the offset, the bench sweeps gate B of one pair at a time and reads
the gate B voltage, relative to gate A, at which the drain currents are
equal. For gm, it reads the slope of the drain current difference over a 2
mV sweep of gate B. It runs on the extracted netlists.

| Row | Figure | Limit | Result | Where |
|---|---|---|---|---|
| `offset_p_w6_l1p5` | worse tail of 30 samples, mean plus or minus 3 sigma | within 6 mV | 5.09 mV (sigma 1.66 mV) | tt |
| `offset_p_w2_l0p5` | worse tail of 30 samples, mean plus or minus 3 sigma | within 30 mV | -19.02 mV (sigma 6.16 mV) | tt |
| `offset_n_w3_l1` | worse tail of 30 samples, mean plus or minus 3 sigma | within 8.7 mV | 6.36 mV (sigma 2.02 mV) | tt |
| `gm_p_w6_l1p5` | gm of one device, worst of 30 crossings | at least 9.4 uS | 16.36 uS | fs, 125 C, 1.1 V |
| `gm_p_w2_l0p5` | gm of one device, worst of 30 crossings | at least 10 uS | 14.37 uS | fs, 125 C, 1.1 V |
| `gm_n_w3_l1` | gm of one device, worst of 30 crossings | at least 10 uS | 19.64 uS | ss, 125 C, 1.1 V |

The results were made by the `signoff run signoff/prims.toml` of `make test`
at commit 8f3054a. The other tails are -4.85, 17.97 and -5.75 mV.

### Offset against Pelgrom

The only mismatch in the models is a threshold shift of A_VT / sqrt(W L) a
device, with A_VT = 10.89 mV um for pfet_01v8_lvt and 5.456 mV um for
nfet_01v8_lvt. The hand value of a pair's 3 sigma is therefore
3 sqrt(2) A_VT / sqrt(W L), with W L the gate area of one device.

| Cell | Gate a device (um2) | Pelgrom 3 sigma | 30 samples, 3 sigma | 300 samples, 3 sigma | Row limit |
|---|---|---|---|---|---|
| `diffpair_p_w6_l1p5_nf8` | 72 | 5.45 mV | 4.97 mV | 5.13 mV | 6 mV |
| `diffpair_p_w2_l0p5_nf4` | 4 | 23.1 mV | 18.5 mV | 22.1 mV | 30 mV |
| `diffpair_n_w3_l1_nf4` | 12 | 6.68 mV | 6.06 mV | 6.65 mV | 8.7 mV |

The 30-sample column comes from the `make test` run above, and the
300-sample column from `signoff sim signoff/prims.toml dp --samples 300` at
the same commit. Both are 3 sigma about the mean, half the distance between
the two tails that signoff prints. The 30 samples of the small PMOS pair
read 20 % under Pelgrom, which is 1.5 times the 13 % standard error of a
sigma from 30 samples. With 300 samples every pair lies within 6 % of its
hand value.

The limit of the OTA pair is the share of the OTA's offset budget that we
give its input pair. The other pairs have no block budget yet, and their
limits are the Pelgrom value plus 30 %, a little over twice the standard
error of 30 samples.

### Transconductance and bias

The gm limit of the OTA pair comes from the OTA's budget, because a 3 MHz
UGF into 2 pF with a copy factor of 4 needs 2 pi x 3 MHz x 2 pF / 4 =
9.4 uS from each input device. The other pairs are drawn for weak and
moderate inversion at micro-amp currents, and their floor is 10 uS at 1 uA,
a gm/Id of 10 /V, about where a device leaves moderate inversion for
strong. Each pair's gm is lowest at 125 C, where UT is largest.

`tests/benches.test` runs the same decks with plain ngspice on the schematic
netlists at tt, 27 C and 1.2 V, and compares the gm of each pair with the
model's gm of one finger of device A times its fingers. The figures below
are from that test in `make test` at commit 8f3054a.

| Cell | Bench gm | Model gm | gm/Id |
|---|---|---|---|
| `diffpair_p_w6_l1p5_nf8` | 18.59 uS | 18.60 uS | 18.6 /V |
| `diffpair_p_w2_l0p5_nf4` | 16.63 uS | 16.64 uS | 16.6 /V |
| `diffpair_n_w3_l1_nf4` | 24.55 uS | 24.56 uS | 24.6 /V |

All three sit below the 29 /V of deep weak inversion (n of 1.3), in
moderate inversion at 1 uA.

The bench also prints each pair's gate-to-source voltage, which sets the
input common-mode window of a block that uses the pair. These are from
`signoff sim signoff/prims.toml dp` at commit 8f3054a.

| Crossing | OTA pair VSG, 1.1 / 1.5 V | small PMOS VSG, 1.1 / 1.5 V | NMOS VGS, 1.1 / 1.5 V |
|---|---|---|---|
| tt, 27 C | 0.498 / 0.564 V | 0.431 / 0.489 V | 0.495 / 0.545 V |
| sf, -40 C | 0.723 / 0.793 V | 0.668 / 0.731 V | 0.514 / 0.563 V |
| fs, -40 C | 0.493 / 0.555 V | 0.413 / 0.469 V | 0.568 / 0.619 V |
| fs, 125 C | 0.228 / 0.292 V | 0.151 / 0.206 V | 0.460 / 0.510 V |
| sf, 125 C | 0.462 / 0.531 V | 0.406 / 0.466 V | 0.405 / 0.454 V |

The VSG of the OTA pair spreads over about 0.50 V at 1.1 V, which is why
the OTA must make its own common mode from a replica. The gate-source
voltages rise with the supply because each bulk sits on a rail while the
sources move with the gates. Note that the NMOS pair is slowest at fs and the
PMOS pairs at sf, because the kit's fs parameters raise the nfet_01v8_lvt
threshold (by 27 mV) and lower its mobility, and do the opposite to the
pfet_01v8_lvt.

### Wiring

Magic's extraction (capacitance only, in the `make test` run above) gives
this wiring capacitance on each port:

| Cell | `da` | `db` | `ga` | `gb` |
|---|---|---|---|---|
| `diffpair_p_w6_l1p5_nf8` | 15.13 fF | 14.74 fF | 15.41 fF | 15.49 fF |
| `diffpair_p_w2_l0p5_nf4` | 3.27 fF | 3.02 fF | 3.06 fF | 3.23 fF |
| `diffpair_n_w3_l1_nf4` | 4.37 fF | 3.87 fF | 4.89 fF | 5.17 fF |

In the two-row pair the second row swaps the A and B tracks, so the two
devices see the same track lengths, and what remains on the drains comes
from the spines, which stand at different distances from the rows.

## Characterisation of the mirrors

Every mirror variant sits in one testbench, `xschem/tb_mirror.sch`, with an
ideal reference current into its diode and every output drain held at the
diode's voltage by a unity-gain VCVS through a 0 V source that reads the
output current. The references are 2 uA for the OTA load (the branch
current of the OTA), 8 uA for the OTA output mirror (the load's 1:4 copy)
and 1 uA for the others. The bench prints each copy ratio, the diode's
gate-source voltage and the diode's small-signal conductance, read over
0.99 to 1.01 times the reference. It runs on the extracted netlists.

| Row | Cell | Limit | Result over the 45 crossings |
|---|---|---|---|
| `copy_p_w6p4_l1p5` | `mirror_p_1to4_w6p4_l1p5` | 3.9 to 4.1 | 4 at every crossing |
| `copy_p_w2_l0p5` | `mirror_p_1to4_w2_l0p5` | 3.9 to 4.1 | 4 at every crossing |
| `copy_n_w18_l3` | `mirror_n_1to1_w18_l3` | 0.975 to 1.025 | 1 at every crossing |
| `copy_n_w2_l2` | `mirror_n_1to4_w2_l2` | 3.9 to 4.1 | 4 at every crossing |
| `copy_n_w2_l1_1` | `mirror_n_1to1to4_w2_l1` | 0.975 to 1.025 | 1 at every crossing |
| `copy_n_w2_l1_2` | `mirror_n_1to1to4_w2_l1` | 3.9 to 4.1 | 4 at every crossing |

The 45 crossings are the five corners at -40, 27 and 125 C and at 1.1, 1.2
and 1.5 V. The results are from the `signoff run signoff/prims.toml` of
`make test` at commit 7ab0c07. The limit of the OTA load comes from the
OTA's copy-ratio row, and the other mirrors take the same 2.5 % window.

Without mismatch every ratio is exact, because the units are identical, the
dummies give every finger the same neighbours, and the bench holds each
output at the diode's drain voltage. The rows therefore see a wrong count
of units and a swapped or wrong connection, but no systematic error of the
drawing. They do not see a wrong unit size either, because `w`, `l` and
`fingers` apply to the input and the outputs alike. The OTA load drawn with
half its unit width still reads 4, and only its diode voltage moves (from
569 to 619 mV at tt, 27 C, 1.2 V in `signoff sim signoff/prims.toml mirror
--corner tt` on a copy of commit f205ac9 with `w 1.6`), which no row
bounds. The fault
`load_mirror_1to3` enters the OTA load as 1:3 in the variant table, and the
row then reads 3 at all 45 crossings while LVS still passes, because layout
and schematic both follow the table.

### Mismatch of the copy

With only a threshold shift in the models, a copy's error is gm/Id times
the difference of the two devices' shifts, so its sigma is
gm/Id x A_VT x sqrt(1/A_in + 1/A_out), with A the whole gate area of the
input and of the output. The gm/Id below is the model's, of one input finger
at the reference, printed by the `gdiode` tests of `tests/benches.test`.

| Cell | Gate area, input / output (um2) | gm/Id | Pelgrom sigma of the ratio | 30 samples | 300 samples |
|---|---|---|---|---|---|
| `mirror_p_1to4_w6p4_l1p5` | 9.6 / 38.4 | 11.13 /V | 0.175 | 0.185 | 0.158 |
| `mirror_p_1to4_w2_l0p5` | 1 / 4 | 12.45 /V | 0.607 | 0.626 | 0.536 |
| `mirror_n_1to1_w18_l3` | 54 / 54 | 15.65 /V | 0.0164 | 0.0153 | 0.0159 |
| `mirror_n_1to4_w2_l2` | 4 / 16 | 16.44 /V | 0.201 | 0.213 | 0.190 |
| `mirror_n_1to1to4_w2_l1`, `out1` | 2 / 2 | 18.72 /V | 0.102 | 0.100 | 0.102 |
| `mirror_n_1to1to4_w2_l1`, `out2` | 2 / 8 | 18.72 /V | 0.323 | 0.370 | 0.341 |

The samples come from `signoff sim signoff/prims.toml mirror --samples N`
at tt, 27 C and 1.2 V, at commit 7ab0c07. Each column is the sigma of the
ratio that signoff prints. The NMOS mirrors lie within 6 % of their
hand values at 300 samples. Both PMOS mirrors read 10 to 12 % low, about
2.5 standard errors, as the PMOS pairs also read 4 to 6 % low. A 3 sigma
copy error of the OTA load is 12 to 13 %, which the OTA's offset budget
must carry (DR7 in `doc/design_review.rst`).

The PMOS shortfall comes from the model, not from the sampling. In
`benches/studies/copy_vt_response.sp` we shift the threshold of one output
finger by 1 mV with the model's own `delvto`, which carries its mismatch,
and compare the change of the copy's current with that finger's gm. The
copy of the plain PMOS load moves by only 0.865 gm, against 0.994 gm for
the NMOS output mirror (run at tt, 27 C, 1.2 V with `ngspice -b
benches/studies/copy_vt_response.sp` at commit 87efc94, after `make
views`). The PMOS copy's true sigma is therefore about 13 % below
Pelgrom's value with gm/Id.

### Copy-mismatch rows

Four rows hold the copy error of the OTA's load and output mirror, plain
and cascoded. The bench prints each as a percent of the drawn ratio
(`copy_error_*_pct`, the ratio over 4 or 1, less one). A row runs 30
fixed-seed mismatch samples at tt, 27 C, 1.2 V on the extracted netlist, and
signoff judges the mean minus and the mean plus 3 sigma against both
limits. Each limit is the Pelgrom 3 sigma plus 30 %, about two standard
errors of a 3 sigma read from 30 samples, with the model's gm/Id of an input
finger in the bench's bias.

| Row | Cell | gm/Id | Pelgrom 3 sigma | Limit | 30 samples, tails | 30 samples, 3 sigma | 300 samples, 3 sigma |
|---|---|---|---|---|---|---|---|
| `copy_mismatch_p_w6p4_l1p5` | `mirror_p_1to4_w6p4_l1p5` | 11.13 /V | 13.12 % | within 17.1 % | -14.09 to 13.63 % | 13.86 % | 11.85 % |
| `copy_mismatch_p_w6p4_l1p5_cas` | `mirror_p_1to4_w6p4_l1p5_cas` | 10.07 /V | 11.87 % | within 15.4 % | -7.93 to 9.04 % | 8.48 % | 9.24 % |
| `copy_mismatch_n_w18_l3` | `mirror_n_1to1_w18_l3` | 15.65 /V | 4.93 % | within 6.4 % | -4.82 to 4.35 % | 4.59 % | 4.77 % |
| `copy_mismatch_n_w18_l3_cas` | `mirror_n_1to1_w18_l3_cas` | 15.19 /V | 4.78 % | within 6.2 % | -5.67 to 5.36 % | 5.51 % | 4.32 % |

The tails are from the `signoff run signoff/prims.toml` of `.ci/run` at
commit 87efc94, and 3 sigma about the mean is half the distance between
them. The 300-sample column is three times the sigma that `signoff sim
signoff/prims.toml mirror --corner tt --samples 300` printed at the same
commit. The gm/Id values come from the model's operating point of the
bench at tt, 27 C, 1.2 V.

In the cascoded copies the units sit at 0.17 V (PMOS) and 0.14 V (NMOS),
near the edge of saturation, so a unit's change of current moves its own
drain through the cascode and is partly taken back. The study above reads
0.780 gm for the cascoded PMOS copy and 0.962 gm for the cascoded NMOS
copy. With these responses in place of gm the hand values become 3.78,
3.09, 1.63 and 1.53 % (one sigma), against 3.95, 3.08, 1.59 and 1.44 % from
300 samples. The limits keep the plain Pelgrom value with gm/Id, which is
the larger.

`tests/copy_mismatch.test` compares the sampled sigma once with Pelgrom. It
puts 30 instances of the OTA load's schematic in one `tt_mm` deck (each
transistor instance draws its own threshold shift), reads A_VT from the
kit's `models_global.spice` and the gate areas from the variant table, and
requires the sigma of the ratio within 35 % of the hand value, which a
factor of 2 cannot meet. With seed 1 it reads 0.1569 against 0.1747. Its
other cases put the comparison just past 35 % on either side, at twice the
hand value, and give it a missing or garbled sample. The `copy-error-sense`
test of `tests/benches.test` moves each reference by 1 % and requires
+1 % or -1 % from each copy-error figure, so the figure's sign and scale
are fixed.

### Diode voltage and conductance

| Cell | Gate-source voltage, lowest to highest (mV) | Conductance at tt, 27 C (uS) |
|---|---|---|
| `mirror_p_1to4_w6p4_l1p5` | 276.6 (fs, 125 C) to 814.3 (sf, -40 C) | 22.45 |
| `mirror_p_1to4_w2_l0p5` | 125.2 (fs, 125 C) to 688.3 (sf, -40 C) | 13.10 |
| `mirror_n_1to1_w18_l3` | 453.9 (sf, 125 C) to 592.8 (fs, -40 C) | 125.9 |
| `mirror_n_1to4_w2_l2` | 445.1 (sf, 125 C) to 607.1 (fs, -40 C) | 16.61 |
| `mirror_n_1to1to4_w2_l1` | 409.9 (sf, 125 C) to 596.0 (fs, -40 C) | 18.95 |

The voltages are from the same `make test` run and do not move with the
supply, because every source sits on a rail. The small PMOS mirror's diode
has only 125 mV across it at fs, 125 C, less than four thermal voltages
(137 mV at 125 C), so the diode itself is barely in saturation there. Its
ratio still holds in the bench because the output drain follows the diode,
but a copy held at another drain voltage will see its output resistance.
The conductance is the diode's gm + gds, which the `gdiode` tests compare
with the model's at tt, 27 C, 1.2 V within 2 % (22.45 against 22.48 uS for
the OTA load). It sets the pole at a mirror's diode node.

## Cascoded mirror characterisation

The cascoded mirrors and the OTA's tail have symbols of their own.
`xschem/mirror_cas.sym` serves both cascoded cells, with the pins `in`,
`out1`, `in_mid`, `out1_mid`, `casc_in`, `casc`, `s` and `b` in that order,
and `xschem/mirror_gate.sym` serves the tail with `out1`, `g`, `s` and `b`.
Both take the cell name as their `cell` attribute. `tests/benches.test`
reads the pin numbers of every mirror symbol and requires them to list the
cell's subcircuit ports in order, with `b` for the bulk.

### Copy ratio

The two cascoded mirrors sit in `xschem/tb_mirror.sch` beside the plain
ones, with the same ideal reference into `in` and the output held at V(in)
through a 0 V source. A VCVS with a gain of 10^4 drives `casc_in` and `casc`
together and holds the diode's own VDS (from `s` to `in_mid`) at a fixed
value. We take the low end of what the OTA's cascode bias gives: 0.17 V
across the PMOS loads and 0.14 V under the natives. There the units sit
closest to the edge of saturation, and the diode-side PMOS cascode keeps the
most room. At fs, 125 C the PMOS diode has only 0.29 V of VSG, so a target
near the top of the range would push that cascode out of saturation.

| Row | Cell | Limit | Result over the 45 crossings |
|---|---|---|---|
| `copy_p_w6p4_l1p5_cas` | `mirror_p_1to4_w6p4_l1p5_cas` | 3.9 to 4.1 | 4.0000 to 4.0001 |
| `copy_n_w18_l3_cas` | `mirror_n_1to1_w18_l3_cas` | 0.975 to 1.025 | 0.99999 to 1.00000 |
| `copy_n_gate_4` | `mirror_n_gate_4_w0p42_l0p35` | 3.9 to 4.1 | 4.0000 |

The OTA's tail has no diode, so the bench drives its gate from one kit unit
of the same size (0.42/0.35), diode-connected, with a 1 uA reference, and
holds the tail's drain at that diode's voltage. The first two results are
from `signoff run signoff/prims.toml -j 2 --only spec` at commit 886120b,
the tail's from `signoff sim signoff/prims.toml mirror --corner X` for each
of the five corners at commit 7b28578, all on the extracted netlists. In
the cascoded mirrors both sides see the same cascode bias and the same
drain voltage, and the tail and its diode are units of one size, so every
ratio is exact, as in the plain mirrors. The `copy-ratio` tests compare each
with the ratio of widths.
The rows see a wrong unit count or a swapped connection but not the output
resistance, which has a bench of its own.

Note that a servoed diode has a second operating point. In a first version
of the bench Newton settled the PMOS diode at tt, -40 C with `in` at
-82 V, where the model still gave the units their 2 uA, and the ratio
still read 4. Both benches therefore print a cascoded figure only when the
diode voltage lies between 0 and VDD, and the `false-root` tests start each
bench on that root and require the figure to be missing.

Both benches also start each servoed stack on its strong side with
`.nodeset`: the diode above the largest VGS that it needs (VDD - 0.85 V for
the PMOS diodes, 0.65 V for the NMOS ones), the cascode midpoints at their
target and the cascodes fully on. A native midpoint starts 50 uV under its
target, which starts its servo at 0.5 V. From the older starts (the diode
at VDD - 0.55 V or 0.5 V) Newton circled and fell back to gmin stepping at
most crossings, and on the merged extraction at 7 of 45 crossings every
fallback failed and the transient fallback left the servos unsettled
(`copy_n_w18_l3_cas` read 0.65). With the new starts the first operating
point converges by Newton in at most 18 iterations on both extractions.
The decks also set `reltol=1e-4`, because at the default a servoed cascode
gate stopped up to 1 mV from its solution depending on Newton's path. On
signoff's per-finger extraction no printed figure moved by more than the
smaller of 0.5 % and 5 % of its distance to its row's limit, the largest
being `vgs_casc_p_w9p6_l1p5_cas_mv` at ff, 125 C, 1.1 V (119.49 to 118.94
mV, the value of the old deck at reltol 1e-7).

### Output resistance

`xschem/tb_rout.sch` holds the cascoded 1:4 copy of
`mirror_p_1to4_w6p4_l1p5_cas` beside the plain copy of
`mirror_p_1to4_w6p4_l1p5`, and the native-cascoded 1:1 copy of
`mirror_n_1to1_w18_l3_cas`. Every PMOS diode takes a 2 uA ideal reference
and the NMOS diode 8 uA, so every copy carries 8 uA. Each copy's drain is
held by a 0 V source, with a 1 V AC drive, on the OTA's open-loop balance
level, and the output resistance is the inverse of the real part of that
source's current at 1 Hz. In the NMOS form the output balances at the gate
voltage of the NMOS mirror, so the bench takes the level from the NMOS
cell's own `in` through a unity-gain VCVS. It reads 456 to 596 mV over the
45 crossings (`balance_mv`). The gain row reads the gain there.

The cascode gates come from servos as in the copy-ratio bench. This bench
holds the units at the middle of what the OTA's bias gives them, 0.23 V
across the PMOS units and 0.21 V under the natives, because the output
resistance falls steeply as the units approach VDSsat. A second cascoded
PMOS copy with its units at 0.17 V, the low end, prints
`rout_p_cas_low_mohm` and has no row.

The rows' floor comes from the OTA's 55 dB gain budget. The gain is
B gm1 Rout, with B = 4 and Rout the PMOS and NMOS copies in parallel. At
125 C the input pair's gm/Id falls to about 22 /V, so B gm1 = 4 x 44 uS =
176 uS, and 562 (55 dB) needs Rout = 3.2 MOhm. With equal shares each copy
needs 6.4 MOhm.

| Figure | Row | Least over the 45 crossings | Where | Greatest |
|---|---|---|---|---|
| `rout_p_cas_mohm`, cascoded PMOS copy, units at 0.23 V | at least 6.4 MOhm | 8.09 MOhm | fs, 27 C, 1.1 V | 20.5 MOhm |
| `rout_n_cas_mohm`, native-cascoded NMOS copy, units at 0.21 V | at least 6.4 MOhm | 7.63 MOhm | sf, 125 C, 1.1 V | 12.6 MOhm |
| `rout_p_cas_low_mohm`, cascoded PMOS copy, units at 0.17 V | none | 3.86 MOhm | fs, 125 C, 1.1 V | 8.16 MOhm |
| `rout_p_mohm`, plain PMOS copy | none | 0.99 MOhm | | 1.79 MOhm |

The figures are from `signoff sim signoff/prims.toml rout --corner X` for
each of the five corners at commit 42715c1, on the extracted netlists. At
the two least figures in parallel give 3.9 MOhm, and with B gm1 = 176 uS
that is a gain of 56.8 dB. The units at 0.17 V leave the PMOS copy under
6.4 MOhm at 35 of the 45 crossings, every 125 C crossing among them, so the
OTA's PMOS cascode bias must not sit at its low end. A first version of
this bench held the drains at a fixed 0.59 V with the units at 0.17 V, and
it read 2.96 MOhm at fs, 125 C, 1.1 V.

### Hand comparison

The hand value of a cascoded copy is

R = 1 / gds_c + 1 / gds_u + (gm_c + gmbs_c) / (gds_c gds_u)

with the conductances of all eight fingers of the copy's cascode (c) and
of its units (u). The cascode's bulk is on `vdd` while its source sits
0.23 V lower, so gmbs adds to gm. The `rout-hand` test takes the model's
values of one finger times eight from the operating point and requires the
bench within 5 %.

| Crossing | gm_c | gmbs_c | gds_c | gds_u | Hand | Bench | Error |
|---|---|---|---|---|---|---|---|
| tt, 27 C, 1.2 V | 122.0 uS | 27.5 uS | 2.45 uS | 5.35 uS | 11.99 MOhm | 12.00 MOhm | +0.09 % |

The line is from `tclsh tests/benches.test` at commit 42715c1, with plain
ngspice on the schematic netlists. Without gmbs and the two ro terms the
hand value would read low by about a quarter.

The cascode gains less than its own gain, (gm_c + gmbs_c) / gds_c = 61,
would suggest, because the units near VDSsat have a gds of 5.35 uS, seven
times the whole output conductance of the plain copy (0.76 uS), whose units
have 0.67 V across them. The `rout-cascode-gain` test asks for ten times
the plain copy at tt, 27 C, 1.2 V and reads 9.1, and it stands in
`signoff/pending` as a listed miss.

## Rows of the OTA's variants

The variants that the OTA's device map added are measured by the same
benches as the others, each on its extraction at every crossing (mismatch
rows at 30 samples at tt), in `signoff run signoff/prims.toml -j 4` at
commit 6140448. Every row passed:

| Row | Cell | Limit | Worst, and where |
|---|---|---|---|
| `offset_n_w5_l1` | input pair | within 3.4 mV | 2.22 mV (3 sigma, -1.75 on the other tail) |
| `gm_n_w5_l1` | input pair | at least 10 uS | 21.9 uS at fs, 125 C, 1.1 V |
| `offset_n_w0p42_l8` | servo's pair | within 16.5 mV | 13.5 mV (3 sigma, -12.6 on the other tail) |
| `gm_n_w0p42_l8` | servo's pair | at least 2 uS | 2.41 uS at ss, 125 C, 1.1 V |
| `copy_p_w9p6_l1p5_cas` | loads | 3.9 to 4.1 | 4.0001 to 4.0009 |
| `copy_n_w18_l3_cas20` | output mirror | 0.975 to 1.025 | 0.99999 to 1.00000 |
| `copy_n_bias_1` to `_4` | reference copies | 0.975 to 1.025 | 1.0000 |
| `copy_p_bias_1`, `_2`, `_3` | PMOS copies | 0.975 to 1.025, 1.95 to 2.05 | 1.0000, 2.0000 |
| `copy_p_servo` | servo's load | 0.975 to 1.025 | 1.0000 |
| `copy_n_gate_w40`, `_w80`, `_1`, `_2` | gate-input singles | 0.975 to 1.025, 1.95 to 2.05 for two units | at most 1.0001 |
| `copy_nvt_gate_cas`, `copy_p_gate_w4p8_cas` | stacks | 0.975 to 1.025 | at most 1.0002 |
| `copy_p_gate_w0p65`, `copy_p_gate_w8` | triode replica and its diode | 0.975 to 1.025 | 1.0000 |
| `cap_5x8_w6p5` | compensation | 3.05 to 4.39 pF | 3.164 pF at ff, 4.163 pF at ss |

The Pelgrom limits of the two pairs are the model's 5.5 mV um over the
root of the gate area, times the root of two for the pair and three for 3
sigma, plus 30 %. The capacitance limits are the 40 units at the kit's low
and high cap corners, with 8 % for the wiring on the high side, as for the
other arrays.

A gate-input single has no diode of its own, so the bench drives it as the
tail's row does, from a kit device of its own total size, diode-connected.
The kit device is written one instance a finger (eight of W=5 for the 40/1
device), as the extraction holds it.
The kit's models read an `nf` device 1 to 4 % apart from the same fingers
as `m` at the skewed corners, while tt agrees. With 0.6 V on gate and drain
at -40 C (`tclsh benches/studies/nf_against_m.tcl` at commit 6140448):

| Device, nf against m | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| nfet_01v8_lvt W=40 L=1 nf=8 | 1.0000 | 1.0120 | 0.9905 | 0.9872 | 1.0178 |
| nfet_01v8_lvt W=80 L=1 nf=16 | 1.0000 | 1.0128 | 0.9898 | 0.9862 | 1.0191 |
| pfet_01v8_lvt W=8 L=1 nf=2 | 1.0000 | 1.0196 | 0.9886 | 1.0363 | 0.9854 |

The extraction holds one device a finger, which reads as `m` does, so a
row against a kit device in `nf` form would measure the model's difference
rather than the drawing. The OTA's schematic writes its devices with `nf`,
so its figures at the skewed corners can move by about as much when its rows
run on the extraction.

The load's bench gives the copies' cascodes a servo of their own, which
holds the copies' units at the diode's unit drain. With one servo on both
gates (as for the older load, whose cascodes are one size) the 16/1 copy
cascodes left the copies' units only 0.087 V against the diode's 0.17 V at
tt, 27 C, 1.2 V, and the row read 2.81 to 3.29 in a run of that bench
before it was committed.

## MIM capacitor array

A MIM array is a grid of identical sky130_fd_pr__cap_mim_m3_1 units on one
metal3 sheet, which is the shared bottom plate. Every unit is a capm
rectangle of `w` by `l` with a top plate contact strip (mimcc, 1 um tall,
0.2 um inside the capm edge) across its middle and metal4 over the strip.
The used units are surrounded by one ring of dummy units of the same size
and pitch, so every used unit sees the same neighbours. The capm spacing is
1.2 um in an array of one group, which leaves room for one metal4 track in
each gap between columns, and 1.8 um with two groups, which leaves room for
two.

The pattern names the group (A or B) of every used unit, row by row from the
top, in the way the pair's pattern does, and `one` puts every unit in group
A. The generator refuses a pattern in which the centroid of a group is not
the centre of the array. A unit of group A is joined to the track in the gap
to its right, which runs up to the group's bus above the array, and a unit
of group B to the track in the gap to its left, which runs down to a bus
below it. The wiring of B is therefore that of A turned by 180 degrees, and
both groups carry the same wiring capacitance when the pattern turned round
swaps A and B, as `ABAB BABA BABA ABAB` does. The extraction confirms it
(28.05 fF of wiring on each group of the 4 by 4 array). The generator does
not require this of a pattern, so a pattern that is common-centroid but not
turned-symmetric is drawn with unequal wiring.

| Port | Net |
|---|---|
| `top_a` | top plates of group A, labelled on the metal4 bus above the array |
| `top_b` | top plates of group B (two-group arrays only), on the bus below |
| `bottom` | the metal3 sheet, labelled at its lower left corner |

| Parameter | Meaning | Limit |
|---|---|---|
| `w`, `l` | unit capm width and length (um) | 2 to 30, the range of the kit's MIM generator |
| `rows`, `columns` | used units, without the dummy ring | at least 1 |
| `pattern` | `one`, or one string of A and B a row | exactly `rows` strings of `columns` letters, each group common-centroid |
| `dummies` | 1 for the ring of dummy units (the default), 0 for none | 0 or 1 |

The xschem symbols `xschem/mim_array.sym` (one group) and
`xschem/mim_array2.sym` (two groups) take the cell name as their `cell`
attribute, with the ports in the order of the table above. The top plate
comes first on every unit in the written schematic, which writes each unit
as its own instance.

### Dummies and substrate

Each dummy's metal4 strip is taken outwards, beyond its capm edge, to a via3
onto the bottom plate, so both plates of a dummy are on `bottom`. The written
schematic holds no dummy, because signoff's LVS drops shorted dummies from
the layout. In `signoff run signoff/prims.toml -j 2` at commit 3551a52, LVS
matched 16 devices in the 4 by 4 array, whose layout holds 36 units, and
the planted fault `mim_dummy_open`, which leaves the top row of dummies
floating, was caught by LVS of `mim_2x2_w5_l5`. A pin for the dummies would only add a port that every block must
tie to the bottom plate.

The arrays carry no guard ring. A MIM array has no diffusion and no well, so
a ring would tie nothing of the cell's own and would only add a port with no
device behind it, which signoff's LVS cannot judge (as with the lone rings).
The bottom plate is the plate nearer the substrate and carries its
capacitance to it (13.8 fF in the 2 by 2 array to 61.1 fF in the 6 by 6
in `signoff extract signoff/prims.toml` at commit 3551a52), so a block should put `bottom` on its quieter,
low-impedance node, for example `vss` for the OTA's compensation. The
guard-ring rule check passes every MIM cell with no device, in `make unit`
at commit 0fa1194.

### Variants

| Cell | Unit (um) | Used units | Pattern | Units a group | Drawn capm (um2) | Area (um2) | Use |
|---|---|---|---|---|---|---|---|
| `mim_2x2_w5_l5` | 5 by 5 | 2 by 2 | `one` | 4 | 400 | 688.6 | |
| `mim_4x4_ab_w5_l5` | 5 by 5 | 4 by 4 | `ABAB BABA BABA ABAB` | 8 and 8 | 900 | 1787.6 | matched pair of capacitors |
| `mim_6x6_w6p5_l6p5` | 6.5 by 6.5 | 6 by 6 | `one` | 36 | 2704 | 3974.9 | OTA compensation, about 3.2 pF |
| `mim_4x6_w6p5_l6p5` | 6.5 by 6.5 | 4 by 6 | `one` | 24 | 2028 | 3013.9 | modulator integrating capacitor |

The drawn capm includes the dummies. The areas are the `area_um2` figures
of `signoff run signoff/prims.toml -j 2` at commit 3551a52.

The random mismatch of a group depends on its total capm area alone, so the
unit size of a matched array is chosen for the interleave and the area. We
use 5 um, which keeps the perimeter share of a unit (the size change `dw`
below) at 6 % and puts eight units in each group of a 4 by 4 array. For the
two large capacitors the dummy ring is the main cost. Fewer, larger units
shrink the gaps' share, and more, smaller units shrink the ring's share. For
3.2 pF the bounding box is flat between 36 and 80 units (about 3800 to
4000 um2 by hand), while the perimeter share grows from 4.5 % at 6.5 um to
6 % at 5 um. We take 36 units of 6.5 um, 3.18 pF at the typical corner.
The modulator's integrating capacitor uses the same unit, 24 of them for
2.12 pF, so both block capacitors share one characterised unit. Note that the
ring and the gaps make the compensation 3975 um2, against the 1521 um2 of
its used capm, which the OTA's area budget must carry.

A compensation capacitor needs no matching, so the OTA's schematic takes 40
units of 6.5 um and the block draws them as `mim_5x8_w6p5_l6p5_bare`, with
`dummies 0`. Its 5 by 8 units fill 62.4 by 40.6 um (2533 um2), 36 % less than
the 36 units with their ring, for 11 % more capacitance. The outer units then
see no neighbour on one side, which shifts their fringe capacitance by a
little and matters to nothing but the absolute value, which the `cap_` row
bounds.

### Capacitance against the hand value

signoff simulates with the kit's `libs.tech/combined` models, where a unit
is a plain capacitor of `ca (w + dw) (l + dw)`. It has no separate perimeter
term, and `dw` takes its place, so that `ca dw / 2` is 0.15 fF for each um
of perimeter at the typical corner. The coefficients are in
`continuous/parameters_cap_nom.spice`, `_high` and `_low`:

| Cap corner | Process corner of this project | `ca` (fF/um2) | `dw` (um) | 5 um unit | 6.5 um unit |
|---|---|---|---|---|---|
| typical | tt, sf, fs | 2.00 | 0.150 | 53.05 fF | 88.44 fF |
| high | ss | 2.23 | 0.245 | 61.35 fF | 101.45 fF |
| low | ff | 1.78 | 0.055 | 45.48 fF | 76.48 fF |

The model has neither a voltage nor a temperature term.

The testbench `xschem/tb_mim.sch` drives the bottom plate of every array with
a 1 V AC source at 1 MHz and holds each top plate at 0 V through a 0 V
source, whose current gives the group's capacitance. It prints one figure a
group in pF and the mismatch of the 4 by 4 array, A less B over their mean,
in percent. It runs on the extracted netlists.

| Group | Hand value, tt | Schematic, tt, 27 C | Extracted, tt | A unit, extracted | Error a unit | Extracted, ff / ss |
|---|---|---|---|---|---|---|
| `mim_2x2_w5_l5` | 212.18 fF | 212.18 fF | 223.53 fF | 55.88 fF | +5.35 % | 193.29 / 256.74 fF |
| `mim_4x4_ab_w5_l5`, A | 424.36 fF | 424.36 fF | 452.41 fF | 56.55 fF | +6.61 % | 391.93 / 518.83 fF |
| `mim_4x4_ab_w5_l5`, B | 424.36 fF | 424.36 fF | 452.41 fF | 56.55 fF | +6.61 % | 391.93 / 518.83 fF |
| `mim_6x6_w6p5_l6p5` | 3184.0 fF | 3184.0 fF | 3292.1 fF | 91.45 fF | +3.39 % | 2861.5 / 3760.4 fF |
| `mim_4x6_w6p5_l6p5` | 2122.7 fF | 2122.7 fF | 2198.2 fF | 91.59 fF | +3.56 % | 1911.2 / 2510.5 fF |

The schematic column comes from `tests/mim_bench.test` in `make unit` at
commit 0fa1194, which requires every group within 0.5 % of its hand value
(one unit of the 36 is 2.8 %). The extracted columns come from `signoff sim
signoff/prims.toml mim --corner tt` (and `ff`, `ss`) at the same commit. The
error a unit is the wiring alone, the `Cw` capacitors of the extraction from
top plate to bottom plate (11.3, 28.1, 108.1 and 75.5 fF in `signoff
extract` at commit 3551a52), and it is mostly
the fringe of the metal4 tracks onto the bottom plate. Magic does not count
the capm as a shield, so it also extracts the metal4 over each unit as
metal4 to metal3 capacitance, which the capm screens in silicon. We keep
the top plate contact a narrow strip for that reason. A draft of the
generator with the contact over the whole unit, which was not committed,
read 19.0 fF of wiring on the 2 by 2 array instead of 11.3 fF in `signoff
extract signoff/prims.toml mim_2x2_w5_l5`.

Each capacitance row (`cap_*`) has as its minimum the units at the low cap
corner without wiring, and as its maximum the units at the high cap corner
plus 8 % for the wiring. The 2 by 2 and 4 by 4 rows fail with one unit
less at the low corner and with one unit more at the high corner. The large
arrays are too finely divided for that, and a wrong unit count there is left
to LVS and to the writer tests. Every row
passed in `signoff run signoff/prims.toml -j 2` at commit 3551a52, with the
ff and ss values of the table above as its extremes. The OTA's compensation
reads 2.86 pF at ff, 11 % under the 3.2 pF of the plan study, so the OTA's
phase margin must hold with that value.

### Mismatch

The model gives every unit a random relative error of 0.47 % um divided by
the square root of its area (with `dw` added to both sides), which is
0.0913 % for a 5 um unit. The mismatch of two groups of eight units is then
0.0457 % (one sigma), and because the wiring does not vary, the device share
of each group (424.36 of 452.41 fF) brings it to 0.0428 %.

| Figure | Hand value | 30 samples | 300 samples | Row limit |
|---|---|---|---|---|
| sigma of the 4 by 4 mismatch | 0.0428 % | 0.0416 % | 0.0429 % | |
| worse tail, mean plus or minus 3 sigma | 0.128 % | 0.126 % | | within 0.17 % |

The 30-sample sigma comes from `signoff sim signoff/prims.toml mim --corner
tt` at commit 0fa1194 and its tail from the row `mismatch_4x4_w5` in
`signoff run signoff/prims.toml -j 2` at commit 3551a52, which draws the
same samples. The 300 samples come from `signoff sim signoff/prims.toml mim
--corner tt --samples 300` at commit 0fa1194. The limit is the hand value plus 30 %, as for the pairs. The models hold no
gradient, so no simulation here shows what the common-centroid order gains,
and the row sees the random term and any difference of wiring between the
groups.

## Chopper switch bank

A switch bank holds the switches of one chopping function together with
the clock inverters that they need, so a block wires only the phases to it.
Each switch is a transmission gate, an NMOS or a PMOS, with one W, L and
finger count for every NMOS half and one for every PMOS half. The NMOS half
takes its phase on the gate, and the PMOS half takes the complement
(`phi_b` for `phi`) from the bank's own inverter, one for each phase. A bank
with only NMOS switches has no inverter and no `vdd`.

Every NMOS device, switch halves and inverter NMOS alike, sits in a row in
one p+ ring tied to `vss`. Every PMOS device sits in a row in an n+ ring
tied to `vdd`, 1.2 um to the right of the p+ ring. Each switch is one
island of fingers whose sources and drains alternate between its two
terminals. The stripes go down to one metal2 track a terminal below the
rows, and the gates are strapped above the row and go up to one metal2 track
a phase. A terminal on the ring's own rail (the pull-down's `vss`) is
striped straight onto the ring. The metal1 spines that carry the pins sit
inside the last ring, one a net, with the inverters' outputs labelled on
their spines but given no pin. The schematic writer writes every finger as
its own device, with the NMOS bulks on `vss` and the PMOS bulks on `vdd`.

| Mode | Switches, each as terminal to terminal on a phase | Terminal ports |
|---|---|---|
| `cross` | `a1`-`b1` and `a2`-`b2` on `phi1`, `a1`-`b2` and `a2`-`b1` on `phi2` | `a1 b1 a2 b2` |
| `steer` | `in`-`out`i on `phi`i, for i from 1 to `outputs` | `in out1` ... `out`N |
| `single` | the entries of `switches`, each `{terminal terminal phase}` | the terminals in order of first use |

The ports follow the terminals in this order: the phases in order of first
use, then `vdd` when the bank has a PMOS side, then `vss`.

| Parameter | Meaning | Limit |
|---|---|---|
| `mode` | `cross`, `steer` or `single` | |
| `type` | `tg`, `nmos` or `pmos` | |
| `outputs` | steer outputs | at least 2 |
| `switches` | single switches, `{a b phase}` each | at least one; two distinct terminals; a rail only as a terminal of the switch type whose ring carries it; no net both a phase and a terminal; no net named as an inverter's output |
| `n_w`, `n_l`, `n_fingers` | NMOS half: finger W and L (um), fingers | L at least 0.35, W at least 0.42, at least 1 finger |
| `p_w`, `p_l`, `p_fingers` | PMOS half, the same | the same |
| `inv_n_w`, `inv_n_l`, `inv_p_w`, `inv_p_l` | inverter devices, one finger each (a bank with a PMOS side only) | the same |
| `ring_w` | width of both rings (um), 0.34 by default | at least 0.29 |

A missing or unknown parameter, a mode or type outside the lists and every
limit above stop the generator with an error that names the parameter,
before anything is drawn.

### Variants

The six banks of the chopped OTA are drawn at the sizes of its schematic
(Chopping matrix in `doc/design_review.rst`). Each xschem symbol in
`xschem/` takes the cell name as its `cell` attribute, with the ports of
the table.

| Cell | Symbol | Mode and switches | NMOS half | PMOS half | Inverters, PMOS over NMOS | Area (um2) |
|---|---|---|---|---|---|---|
| `chopper_swap_tg_w4_l0p35` | `chopper_swap` | cross, drain swap S1a, S1b, S2a, S2b | 4 / 0.35 | 4 / 0.35 | 1 / 1 over 0.42 / 0.35 | 331.9 |
| `chopper_steer3_tg_n80_p120_l0p35` | `chopper_steer` | steer to `out1` to `out3` | 20 fingers of 4 / 0.35 | 30 fingers of 4 / 0.35 | 4 / 1 over 2 / 0.35 | 1735.2 |
| `chopper_pulldown_n_w1_l0p35` | `chopper_pulldown` | single, `g1` and `g2` to `vss` on `phi` | 1 / 0.35 | | none | 33.9 |
| `chopper_s3_tg_w4_l0p35` | `chopper_s3` | single, `l1`-`d1`, `d1`-`t`, `l2`-`d2`, `d2`-`t` on `phi` (S3a and S3b) | 4 / 0.35 | 4 / 0.35 | 1 / 1 over 0.42 / 0.35 | 256.5 |
| `chopper_cm_tg_w4_l0p35` | `chopper_cm` | single, `g1` and `g2` to `c` on `phi` | 4 / 0.35 | 4 / 0.35 | 1 / 1 over 0.42 / 0.35 | 164.3 |
| `chopper_short_tg_w4_l0p35` | `chopper_short` | single, `a` to `b` on `phi` | 4 / 0.35 | 4 / 0.35 | 1 / 1 over 0.42 / 0.35 | 124.0 |

The areas are the `area_um2` figures of `signoff run signoff/prims.toml -j 6`
at commit b54e20c, where every bank passed DRC, LVS and extraction. The
steer is one row of 50 switch islands and three inverters, 121 um long and
14 um tall, which the OTA's floor plan must take as it is.

`tests/chopper_ota_switches.test` reads the netlist of the OTA's schematic
and requires every switch and switch inverter there (46 devices) to be a
device of the bank that draws it, at the same model, W, L and finger count
and with `mult` and `m` of 1. Every device matches in `make unit` at commit
b54e20c. The guard-ring rule check passes every bank (12, 156, 2, 10, 6 and
4 devices, widest gap 0 um) in the same run.

### Bench

The testbench `xschem/tb_switch.sch` holds two instances of every bank. The
first measures the on-resistance. Every terminal of the bank is held at the
level of the node that it switches in the OTA, one terminal 10 mV above the
rest, and the current through that terminal gives the resistance of the
closed switch. The swap and S3 work at the load's diode node, which a kit
9.6/1.5 PMOS diode at 2 uA sets to VDD less its VSG. The steer works at
`out`, at VDD/2 and 100 mV either side, and `cm` and `short` at `vcg`, at
0.45, 0.6 and 0.75 V. The pull-down works at `vss`.

The second instance measures the charge. Every terminal is on its own 1 pF,
charged to the node's level until 2 ns and then left floating. The phase
rises at 5 ns and falls at 65 ns, with 2 ns edges. The charge as the switch
closes is the step on the measured terminal from 4 to 60 ns times 1 pF, and
the charge as it opens is the step from 64.5 to 90 ns. The pull-down's
turn-on charge goes to `vss`, so it has only the opening row. The delay is
the time from the phase crossing VDD/2 to the bank's inverter output
crossing VDD/2, as the PMOS halves close and as they open. The NMOS halves
take the phase itself.

Every row runs at the 45 crossings of the lock (5 corners, -40, 27 and
125 C, 1.1, 1.2 and 1.5 V) on the extracted netlists.

| Rows | Limit | Reason |
|---|---|---|
| `ron_swap` | at most 34.7 kOhm | The pair is a current source, so the swap's resistance makes a pole only with the pair drain's own capacitance, 0.071 pF at most. A pole at ten times the OTA's highest UGF (6.46 MHz) costs at most 5.7 degrees of phase margin. |
| `ron_s3` | at most 47 kOhm | Each branch current (2 uA) flows through two S3 switches into the tail in phase 3, and the tail has 188 mV of room at sf, -40 C, 1.1 V. |
| `ron_steer_lo`, `_mid`, `_hi` | at most 14 kOhm | The steer's drop at 2.1 uA adds to the load drop at `out` (BL1). |
| `ron_cm_lo`, `_mid`, `_hi` | at most 1270 kOhm | Each 0.194 pF gate must settle to 1 uV of `vcg` within 1 % of a 333 us phase. |
| `ron_short_lo`, `_mid`, `_hi` | at most 2540 kOhm | The short sees both gates in series. |
| `ron_pulldown` | at most 2590 kOhm | Each gate must fall from 0.75 V to 1 mV within 1 % of a phase. |
| `q_swap_on`, `_off`, `q_s3_on`, `_off` | within 16.7 fC | 1 % of the 1.67 pC that the paper's smallest test current (5 nA) carries in a phase. |
| `q_steer_on`, `_off` | within 66.7 fC | The same at `out`, behind the copy factor of 4. |
| `q_cm_on`, `_off`, `q_short_on`, `_off`, `q_pulldown_off` | within 24 fC | A tenth of the 0.24 pC that the gates draw from `vcg`. |
| `delay_*_on`, `delay_*_off` for swap, S3, steer, `cm` and `short` | at most 5 ns | A quarter of the 20 ns gap between the phases of the chopping bench. |

The swap's limit is taken against the pair drain and not against the diode
node. Held against the diode node's 0.33 pF, the same pole would allow only
7.5 kOhm, which the swap does not meet at ss, 27 C, 1.1 V. The diode node is
driven by the load's own 1/gm, so the swap's resistance does not add to its
pole. An AC run of the OTA's schematic with the closed swap switches shorted
moved the phase margin by 0.16 degrees at that crossing, where the swap is
at its highest.

### Results

| Row | Worst | Where | Other extreme |
|---|---|---|---|
| `ron_swap`, `ron_s3` | 20.95 kOhm | ss, 27 C, 1.1 V | 1.32 kOhm |
| `ron_steer_lo` | 1.24 kOhm | ss, -40 C, 1.1 V | 0.05 kOhm |
| `ron_steer_mid` | 13.13 kOhm | ss, -40 C, 1.1 V | 0.07 kOhm |
| `ron_steer_hi` | 5.10 kOhm | sf, -40 C, 1.1 V | 0.08 kOhm |
| `ron_cm_lo`, `ron_short_lo` | 24.8 kOhm | ss, -40 C, 1.1 V | 0.55 kOhm |
| `ron_cm_mid`, `ron_short_mid` | 258.5 kOhm | sf, -40 C, 1.1 V | 0.88 kOhm |
| `ron_cm_hi`, `ron_short_hi` | 27.8 kOhm | sf, -40 C, 1.2 V | 1.67 kOhm |
| `ron_pulldown` | 4.21 kOhm | ss, 125 C, 1.1 V | 1.22 kOhm |
| `q_swap_on` | -4.58 fC | fs, 125 C, 1.5 V | +2.61 fC |
| `q_swap_off` | +4.76 fC | fs, 125 C, 1.5 V | -2.42 fC |
| `q_s3_on` | -7.74 fC | fs, 125 C, 1.5 V | +3.73 fC |
| `q_s3_off` | +4.65 fC | fs, 125 C, 1.5 V | -2.80 fC |
| `q_steer_on` | +35.5 fC | sf, -40 C, 1.5 V | -19.3 fC |
| `q_steer_off` | -36.6 fC | sf, -40 C, 1.5 V | +21.5 fC |
| `q_cm_on` | +4.04 fC | sf, 27 C, 1.5 V | -1.05 fC |
| `q_cm_off` | -3.74 fC | sf, 125 C, 1.5 V | +0.24 fC |
| `q_short_on` | +2.82 fC | sf, 27 C, 1.5 V | -0.96 fC |
| `q_short_off` | -2.17 fC | sf, 27 C, 1.5 V | +1.44 fC |
| `q_pulldown_off` | -1.71 fC | sf, 125 C, 1.5 V | -1.01 fC |
| `delay_steer_on`, `_off` | 1.20 ns, 3.93 ns | fs, 125 C, 1.1 V and sf, -40 C, 1.1 V | |
| `delay_s3_on`, `_off` | 1.44 ns, 2.81 ns | the same | |
| `delay_swap_on`, `_off` | 1.17 ns, 2.28 ns | the same | |
| `delay_cm_on`, `_off` | 1.01 ns, 2.06 ns | the same | |
| `delay_short_on`, `_off` | 0.88 ns, 1.68 ns | the same | |

Every row passed in `signoff run signoff/prims.toml -j 6` at commit b54e20c,
on the extracted netlists. The transmission gates are weakest at the middle
of their range, where neither half has much overdrive, and at 1.1 V and
-40 C. The charge of a transmission gate is the difference of two halves of
opposite sign, so it changes sign between the skewed corners, and at sf the
strong NMOS half wins. The inverters are slowest as the phase falls, where
the 1/1 PMOS (4/1 for the steer) pulls the output up. The PMOS half of a
transmission gate therefore opens up to 3.93 ns after its phase has fallen,
which leaves 16 ns of the 20 ns gap with every switch of both phases open.

### Hand comparisons

`tests/switch_bench.test` runs the bench on the schematic netlists at tt,
27 C, 1.2 V with plain ngspice and compares each kind of figure once.

| Figure | Bench | Hand or second simulation | Tolerance |
|---|---|---|---|
| swap on-resistance | 7.655 kOhm | 7.755 kOhm, 1 / (gds_n + gds_p) | 10 % |
| steer on-resistance at VDD/2 | 0.317 kOhm | 0.329 kOhm, 1 / (20 gds_n + 30 gds_p) | 10 % |
| short on-resistance at 0.6 V | 8.468 kOhm | 8.855 kOhm | 10 % |
| pull-down on-resistance | 2.392 kOhm | 2.266 kOhm, 1 / gds_n | 10 % |
| charge of the short's NMOS half, closing and opening | +1.950 and -1.950 fC | +1.981 fC, half the channel charge plus Cgdo VDD | 15 %, with sign |
| short inverter delay, closing and opening | 0.412 and 0.714 ns | 0.412 and 0.714 ns, a second deck of kit devices with its own `trig` and `targ` measurement | 10 % |

The conductances are the model's `gds` at the bench's own operating point.
For the charge the PMOS half of the short is deleted in a copy, because the
pfet model keeps its overlap charge in a bias-dependent term that no
operating-point value gives. The hand value is the difference of the
drain charge `qd` of a kit nfet with VDS = 0 at the node's level, on
against off, plus its `cgdo` times VDD. The test also requires the two
delays to differ by more than 1.3 times, so a swapped edge fails, and a
renamed ammeter or a misnamed inverter node must leave its figure unprinted
while the other banks are still measured. These
figures come from `make unit` at commit b54e20c.
