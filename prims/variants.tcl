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

# OTA loads with their 1:4 copies, 6.4/1.5 um a unit
variant mirror_p_1to4_w6p4_l1p5     mirror      {device pfet_01v8_lvt w 3.2 l 1.5 fingers 2 ratio {1 4} dummies 2 bulk vdd}

# the same with lvt cascodes 12/1 um a unit on the diode and on every copy
variant mirror_p_1to4_w6p4_l1p5_cas mirror      {device pfet_01v8_lvt w 3.2 l 1.5 fingers 2 ratio {1 4} dummies 2 bulk vdd cascode_device pfet_01v8_lvt cascode_w 6 cascode_l 1}

variant mirror_p_1to4_w2_l0p5       mirror      {device pfet_01v8_lvt w 1 l 0.5 fingers 2 ratio {1 4} dummies 1 bulk vdd}

# OTA output mirror, 18/3 um a unit
variant mirror_n_1to1_w18_l3        mirror      {device nfet_01v8_lvt w 4.5 l 3 fingers 4 ratio {1 1} dummies 2 bulk vss}

# the same with native cascodes 12/0.9 um a unit
variant mirror_n_1to1_w18_l3_cas    mirror      {device nfet_01v8_lvt w 4.5 l 3 fingers 4 ratio {1 1} dummies 2 bulk vss cascode_device nfet_03v3_nvt cascode_w 3 cascode_l 0.9}

# OTA tail, four units with the gate a port
variant mirror_n_gate_4_w0p42_l0p35 mirror      {device nfet_01v8_lvt w 0.42 l 0.35 fingers 1 ratio {4} dummies 1 bulk vss input gate}

variant mirror_n_1to4_w2_l2         mirror      {device nfet_01v8_lvt w 1 l 2 fingers 2 ratio {1 4} dummies 1 bulk vss}
variant mirror_n_1to1to4_w2_l1      mirror      {device nfet_01v8_lvt w 0.5 l 1 fingers 4 ratio {1 1 4} dummies 1 bulk vss}

# MIM arrays: a 5 um unit for the matched arrays, a 6.5 um unit for the
# OTA's compensation (3.18 pF) and the modulator's integrating capacitor (2.12 pF)
variant mim_2x2_w5_l5               mim_array   {w 5 l 5 rows 2 columns 2 pattern one}
variant mim_4x4_ab_w5_l5            mim_array   {w 5 l 5 rows 4 columns 4 pattern {ABAB BABA BABA ABAB}}
variant mim_6x6_w6p5_l6p5           mim_array   {w 6.5 l 6.5 rows 6 columns 6 pattern one}
variant mim_4x6_w6p5_l6p5           mim_array   {w 6.5 l 6.5 rows 4 columns 6 pattern one}

# The chopped OTA at its schematic's sizes
variant diffpair_n_w5_l1_nf16       diffpair    {device nfet_01v8_lvt w 5 l 1 fingers 16 pattern {ABBA BAAB} dummies 2 bulk vss}
variant mirror_p_1to4_w9p6_l1p5_cas mirror      {device pfet_01v8_lvt w 4.8 l 1.5 fingers 2 ratio {1 4} dummies 2 bulk vdd cascode_device pfet_01v8_lvt cascode_w 8 cascode_l 1 input_cascode_w 16 input_cascode_l 0.5}
variant mirror_n_1to1_w18_l3_cas20  mirror      {device nfet_01v8_lvt w 4.5 l 3 fingers 4 ratio {1 1} dummies 2 bulk vss cascode_device nfet_03v3_nvt cascode_w 5 cascode_l 0.9}
variant mim_5x8_w6p5_l6p5_bare      mim_array   {w 6.5 l 6.5 rows 5 columns 8 pattern one dummies 0}

# OTA bias: the reference's copies, the PMOS copies into the replicas, the
# vcm and vcg legs, the native cascode bias, the triode replica and the vcpd
# servo. A single device is a mirror with its gate a port.
variant mirror_n_1to1x4_w0p42_l0p35 mirror      {device nfet_01v8_lvt w 0.42 l 0.35 fingers 1 ratio {1 1 1 1 1} dummies 1 bulk vss}
variant mirror_p_1to1to1to2_w2p1_l4 mirror      {device pfet_01v8_lvt w 2.1 l 4 fingers 1 ratio {1 1 1 2} dummies 1 bulk vdd}
variant mirror_n_gate_1_w40_l1      mirror      {device nfet_01v8_lvt w 5 l 1 fingers 8 ratio {1} dummies 2 bulk vss input gate}
variant mirror_n_gate_1_w80_l1      mirror      {device nfet_01v8_lvt w 5 l 1 fingers 16 ratio {1} dummies 2 bulk vss input gate}
variant mirror_n_gate_1_w0p42_l0p35 mirror      {device nfet_01v8_lvt w 0.42 l 0.35 fingers 1 ratio {1} dummies 1 bulk vss input gate}
variant mirror_n_gate_2_w0p42_l0p35 mirror      {device nfet_01v8_lvt w 0.42 l 0.35 fingers 1 ratio {2} dummies 1 bulk vss input gate}
variant mirror_nvt_gate_1_w0p42_l0p9_cas mirror {device nfet_03v3_nvt w 0.42 l 0.9 fingers 1 ratio {1} dummies 1 bulk vss input gate cascode_device nfet_03v3_nvt cascode_w 0.42 cascode_l 0.9}
variant mirror_p_gate_1_w0p65_l1p5  mirror      {device pfet_01v8_lvt w 0.65 l 1.5 fingers 1 ratio {1} dummies 1 bulk vdd input gate}
variant mirror_p_gate_1_w8_l1        mirror      {device pfet_01v8_lvt w 4 l 1 fingers 2 ratio {1} dummies 1 bulk vdd input gate}
variant mirror_p_gate_1_w4p8_l1p5_cas mirror    {device pfet_01v8_lvt w 4.8 l 1.5 fingers 1 ratio {1} dummies 1 bulk vdd input gate cascode_device pfet_01v8_lvt cascode_w 16 cascode_l 0.5}
variant mirror_p_1to1_w1_l1         mirror      {device pfet_01v8_lvt w 1 l 1 fingers 1 ratio {1 1} dummies 1 bulk vdd}
variant diffpair_n_w0p42_l8_nf1     diffpair    {device nfet_01v8_lvt w 0.42 l 8 fingers 1 pattern AB dummies 1 bulk vss}

# OTA switch banks at the chopped schematic's sizes. The transmission gates
# take their complement from 1/1 PMOS over 0.42/0.35 NMOS inverters, the
# steer's wide gates from 4/1 over 2/0.35.
variant chopper_swap_tg_w4_l0p35    chopper     {mode cross type tg n_w 4 n_l 0.35 n_fingers 1 p_w 4 p_l 0.35 p_fingers 1 inv_n_w 0.42 inv_n_l 0.35 inv_p_w 1 inv_p_l 1}
variant chopper_steer3_tg_n80_p120_l0p35 chopper {mode steer outputs 3 type tg n_w 4 n_l 0.35 n_fingers 20 p_w 4 p_l 0.35 p_fingers 30 inv_n_w 2 inv_n_l 0.35 inv_p_w 4 inv_p_l 1}
variant chopper_pulldown_n_w1_l0p35 chopper     {mode single switches {{g1 vss phi} {g2 vss phi}} type nmos n_w 1 n_l 0.35 n_fingers 1}
variant chopper_s3_tg_w4_l0p35      chopper     {mode single switches {{l1 d1 phi} {d1 t phi} {l2 d2 phi} {d2 t phi}} type tg n_w 4 n_l 0.35 n_fingers 1 p_w 4 p_l 0.35 p_fingers 1 inv_n_w 0.42 inv_n_l 0.35 inv_p_w 1 inv_p_l 1}
variant chopper_cm_tg_w4_l0p35      chopper     {mode single switches {{g1 c phi} {g2 c phi}} type tg n_w 4 n_l 0.35 n_fingers 1 p_w 4 p_l 0.35 p_fingers 1 inv_n_w 0.42 inv_n_l 0.35 inv_p_w 1 inv_p_l 1}
variant chopper_short_tg_w4_l0p35   chopper     {mode single switches {{a b phi}} type tg n_w 4 n_l 0.35 n_fingers 1 p_w 4 p_l 0.35 p_fingers 1 inv_n_w 0.42 inv_n_l 0.35 inv_p_w 1 inv_p_l 1}
