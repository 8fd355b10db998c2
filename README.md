# leeward-prims

leeward-prims is a SKY130 layout primitive library for low-voltage analog
blocks. Each primitive is a Magic Tcl generator that draws its devices from
layers, with its own guard ring as its only well or substrate tie, so every
cell is DRC and LVS clean on its own. A variant table names the shipped cells,
and a separate schematic writer turns the same table into SPICE without
reading any layout, so LVS compares two views written apart.

The library is proved on the chopped symmetrical OTA of "An ASIC for the
Measurement of Low Frequency Noise in MOS Transistors" and then on a
first-order sigma-delta modulator. Devices are nfet_01v8_lvt and
pfet_01v8_lvt (L of at least 0.35 um) and nfet_03v3_nvt for bias, at 1.2 V
nominal, with every binding row held from 1.1 to 1.5 V and -40 to 125 C.

## Primitives

| Primitive | File | Drawn now |
|---|---|---|
| guard ring | `prims/guard_ring.tcl` | p+ ring in the substrate, n+ ring in an n-well |
| common-centroid pair | `prims/diffpair.tcl` | ABBA rows, or ABBA over BAAB, with dummies at both ends of every row, and a one-finger AB pair on a shared source |
| ratioed current mirror | `prims/mirror.tcl` | diode or gate input and one or more outputs in one symmetric row of finger pairs (1:4, 1:1, 1:1:4), one-finger units on islands of their own, with an optional cascode row (pfet_01v8_lvt or native) whose inner drains are pins and whose diode cascode may take its own size |
| MIM capacitor array | `prims/mim_array.tcl` | cap_mim_m3_1 units in one or two common-centroid groups with a ring of shorted dummies, or without for the OTA's compensation (0.21 to 3.5 pF) |
| chopper switch bank | `prims/chopper.tcl` | transmission gates, NMOS or PMOS switches as a 2 by 2 swap, a steer to N outputs or a list of single switches, each phase with its own inverter, NMOS in a p+ ring and PMOS in an n+ ring |
| shared helpers | `prims/draw.tcl` | finger rows, contacts, vias, tracks and pins |

The chopped OTA (`chopper_ota`) is drawn at schematic level in
`xschem/chopper_ota.sch` from the kit's device symbols, with every size
entered there, including its three-phase switch matrix and the gates' own
bias leg `vcg`. Its benches are the `xschem/tb_*.sch` testbenches that
`signoff/chopper_ota.toml` names: the static benches hold `phi1` high, and
`tb_chop.sch` runs the paper's injection test in its short form.
The block takes 1 uA into `ibias` from a source on `vdd`.
`inj_pair`, `inj_mirror` and `tail` reach inner nodes for the injection test
and are left unconnected in use, as in the static benches.
`doc/design_review.rst` records the sizing. Every one of its 85 devices is a
unit of a shipped variant at the same size, which the device map
`blocks/chopper_ota/devices.tcl` names and `checks/device_map.tcl` checks
against the schematic's netlist and the variant table. The block's layout is
not drawn yet.

The variants are listed in `prims/variants.tcl`. An illegal parameter (an L
below 0.35 um, a W below 0.42 um, a finger count that cannot form the
pattern, a ratio entry below 1, a cascode of the other polarity, a bulk named as
one of the cell's ports,
a MIM unit outside 2 to 30 um, a MIM group off the array's centre, a steer to
fewer than two outputs, an unknown switch mode or type, a diode cascode size
without a cascode row or with the gate a port)
stops the generator with an error that names
the parameter, before anything is drawn. `doc/prims.md` describes each
primitive and its characterisation. `prims/outlines.txt` lists the bounding
box of every variant's GDS for placement. `make outlines` writes it anew,
and sign-off requires the committed copy to equal the one just built.

## Tools

The build needs Magic, Netgen, xschem, ngspice, KLayout, tclsh with tcllib, GNU make,
patch, a Python with KLayout's `klayout` module (`$PYTHON_EXE`, else
`python3`) and the sky130A kit under `$PDK_ROOT`. Sign-off needs `signoff`,
the project's sign-off command, which runs DRC, LVS, extraction and the
benches on the extracted netlists. Only its last line `SIGNOFF PASS` means
signed off. `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending`, which also lists every part of the specification that is
not built yet. signoff only notes a missed stretch row, so `make signoff`
then runs `checks/pending_stretch.tcl`, which requires each such row in
`signoff/pending` with the run's worst figure.

Every cell is signed off on the project's merged extraction, which
`make extract` writes into `build/merged/`. It is Magic's extraction of the
flattened layout with capacitance only, in which parallel devices of the same
model, nets, W and L become one device written with both `m=N` and `mult=N`
(the kit's mismatch term divides by the root of `mult`) and with the group's
junction sums divided by N. Each merged device takes the name of the
schematic device that it matches, so a bench can read its operating point.
`checks/merged_extraction.tcl` compares it with signoff's per-finger
extraction and the schematic, and `checks/extraction_sim.tcl` compares the
two in simulation, both in `tests/merged_extraction.test`.

## Use

    make         # build every layout, netlist, merged extraction and bench deck into build/, then run signoff
    make test    # build, run the ring checks and our own tests, then signoff on the
                 # primitives and on the OTA; fails when anything fails

Nothing under `build/` is committed.

## Layout of the repository

| Folder | Contents |
|---|---|
| `prims/` | generators, drawing helpers, the variant table, the schematic writer and the outline table with its writer |
| `xschem/` | symbols, the OTA's schematic, testbench schematics and the xschemrc that loads the kit's |
| `blocks/` | one folder a block; `chopper_ota/devices.tcl` maps each device of the OTA's schematic onto a unit of a variant |
| `extract/` | the merged extraction: `magic.tcl` runs Magic's flat extraction, `merge.tcl` merges and names the devices |
| `checks/` | our own checks (`merged_extraction.tcl` compares the merged extraction with signoff's per-finger one and the schematic, `device_map.tcl` matches a block's device map against its schematic and the variant table, `ring_net.tcl` checks a lone guard ring's net, `guard_ring_rule.py` requires every transistor to sit in a closed tap ring of its own type, and every ring of a cell without transistors to be closed, `pending_stretch.tcl` requires every missed stretch row of a sign-off run in `signoff/pending`) |
| `signoff/` | sign-off configurations, the locked limits and `pending` |
| `benches/studies/` | study decks and scripts outside the sign-off run, with their commands in `doc/design_review.rst` |
| `tests/` | tcltest files, `cases/` for inputs we write, `fixtures/` for files from elsewhere |
| `doc/` | the design review table and short reports |
