# Primitives: guard ring and common-centroid pair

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
| `fingers` | fingers a device | a multiple of twice the units of A in the pattern |
| `pattern` | one or two rows of A and B, common-centroid | |
| `dummies` | dummy gates at each end of every row | at least 1 |
| `bulk` | name of the ring's port | |
| `ring_w` | ring width, 0.34 um unless given | at least 0.29 |

The xschem symbol `xschem/diffpair.sym` takes the variant's cell name as its
`cell` attribute and netlists the ports in the order of the table above.

## Variants

| Cell | Device | W / L (um) | Fingers a device | Pattern | Gate a device (um2) | Area (um2) |
|---|---|---|---|---|---|---|
| `guard_ring_p_6x4` | p+ ring | | | | | 34.2 |
| `guard_ring_n_6x4` | n+ ring in n-well | | | | | 35.5 |
| `diffpair_p_w6_l1p5_nf8` | pfet_01v8_lvt | 6 / 1.5 | 8 | ABBA over BAAB | 72 | 535 |
| `diffpair_p_w2_l0p5_nf4` | pfet_01v8_lvt | 2 / 0.5 | 4 | ABBA | 4 | 107.6 |
| `diffpair_n_w3_l1_nf4` | nfet_01v8_lvt | 3 / 1 | 4 | ABBA | 12 | 183.4 |

`diffpair_p_w6_l1p5_nf8` is the input pair of the chopped OTA. Its 72 um2 of
gate a device keeps the pair's share of the offset budget near 5.5 mV
(3 sigma). Areas are the `area_um2` figures of `make test` at commit be1dc93.
The two lone rings have no device, so signoff's LVS cannot compare them. They
are listed as open `tool:` items in `signoff/pending`, and `make rings`
extracts each with Magic and requires a single net on port `b` and no
device. That check does not see a gap in a ring, because a ring with a gap is
still one net. The guard-ring rule check, which is not written yet, is the
one that must catch it.

## Characterisation of the OTA pair

Both benches hold the drains at 0 V and the gate common mode at 0.2 V, and
feed the sources from an ideal 2 uA tail, so each device carries 1 uA. They
run on the extracted netlist.

| Figure | Row limit | Result | Run |
|---|---|---|---|
| offset, 3 sigma about the mean of 30 samples at tt | at most 6 mV | 5.09 mV (sigma 1.66 mV) | `signoff sim signoff/prims.toml dp_offset` |
| gm of one device, worst of 30 crossings | at least 9.4 uS | 16.4 uS at fs, 125 C, 1.1 V | `signoff sim signoff/prims.toml dp_bias` |

Both runs are at commit be1dc93. The gm limit comes from the OTA's budget,
because a 3 MHz UGF into 2 pF with a copy factor of 4 needs
2 pi x 3 MHz x 2 pF / 4 = 9.4 uS from each input device.

For the offset, Pelgrom's law with the model's 10.9 mV um a pfet_01v8_lvt
gives 10.9 / sqrt(72) = 1.28 mV a device and sqrt(2) x 1.28 = 1.82 mV for the
pair, so 5.45 mV at 3 sigma. The 30 samples read 9 % lower, which is within
the spread expected of 30 samples (about 13 % on sigma).

The gm bench reads the slope of the drain current difference over a 2 mV
sweep of one gate. At tt, 27 C and 1.2 V it read 18.59 uS, and the model's
own gm of device A summed over its eight fingers was 18.60 uS on the same
schematic netlist (`tests/benches.test`). That is a gm/Id of about 18.6 /V,
below the 29 /V of deep weak inversion (n of 1.3), because at W/L = 32 and
1 uA the devices sit in moderate inversion.

The same bench prints the source-to-gate voltage, which sets the input common
mode window that the OTA must meet:

| Crossing | VSG at 1.1 V | VSG at 1.5 V |
|---|---|---|
| tt, 27 C | 0.498 V | 0.564 V |
| sf, -40 C | 0.723 V | 0.793 V |
| fs, 125 C | 0.228 V | 0.292 V |

The spread at 1.1 V is 0.50 V, which is why the OTA must make its own common
mode from a replica. VSG rises with the supply because the bulk sits on
`vdd`.

Magic's extraction of the pair (with capacitance only, in the `dp_bias` run
above) gives 15.1 fF of wiring on `da` and 14.7 fF on `db`, and 15.4 and
15.5 fF on `ga` and `gb`.
The second row swaps the A and B tracks, so the two devices see the same
track lengths, and what remains on the drains comes from the spines, which
stand at different distances from the rows.

The small PMOS pair and the NMOS pair have no bench yet. They are signed off
for DRC, LVS and extraction only.
