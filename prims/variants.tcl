# Variant table: one line a shipped cell, read by the layout build and by the
# schematic writer.
#
#       cell                        primitive   parameters

variant guard_ring_p_6x4            guard_ring  {type p inner_w 6 inner_h 4 ring_w 0.34}
variant guard_ring_n_6x4            guard_ring  {type n inner_w 6 inner_h 4 ring_w 0.34}

# OTA input pair, 72 um2 of gate per device
variant diffpair_p_w6_l1p5_nf8      diffpair    {device pfet_01v8_lvt w 6 l 1.5 fingers 8 pattern {ABBA BAAB} dummies 1 bulk vdd}

variant diffpair_p_w2_l0p5_nf4      diffpair    {device pfet_01v8_lvt w 2 l 0.5 fingers 4 pattern ABBA dummies 1 bulk vdd}
variant diffpair_n_w3_l1_nf4        diffpair    {device nfet_01v8_lvt w 3 l 1 fingers 4 pattern ABBA dummies 2 bulk vss}
