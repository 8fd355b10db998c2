# One-finger gates whose length is an odd number of 5 nm grid steps, so each
# gate contact's centre falls between two grid points. The first three sets
# came from a random draw of legal parameters (seed 20261226) that stopped the
# build on Magic's DRC.

variant draw_pair      diffpair {device nfet_01v8_lvt w 7.675 l 3.315 fingers 1 pattern AB dummies 3 bulk vss}
variant draw_single    chopper  {mode single switches {{a b phi}} type pmos p_w 3.78 p_l 0.905 p_fingers 3 inv_n_w 0.865 inv_n_l 0.515 inv_p_w 2.675 inv_p_l 0.615}
variant draw_steer     chopper  {mode steer outputs 3 type tg n_w 1.89 n_l 1.08 n_fingers 1 p_w 2.24 p_l 0.65 p_fingers 2 inv_n_w 1.58 inv_n_l 0.55 inv_p_w 3.14 inv_p_l 0.445}

variant pair_l0p355    diffpair {device nfet_01v8_lvt w 1 l 0.355 fingers 1 pattern AB dummies 1 bulk vss}
variant pair_l0p415    diffpair {device pfet_01v8_lvt w 1 l 0.415 fingers 1 pattern AB dummies 2 bulk vdd}
variant pair_l0p905    diffpair {device nfet_01v8_lvt w 2 l 0.905 fingers 1 pattern AB dummies 1 bulk vss}
variant pair_l1p085    diffpair {device pfet_01v8_lvt w 0.42 l 1.085 fingers 1 pattern AB dummies 1 bulk vdd}
variant mirror_l0p355  mirror   {device nfet_01v8_lvt w 1 l 0.355 fingers 1 ratio {1 1} dummies 1 bulk vss}
variant mirror_l0p415  mirror   {device pfet_01v8_lvt w 1 l 0.415 fingers 1 ratio {1 2} dummies 1 bulk vdd}
variant mirror_l0p895  mirror   {device nfet_03v3_nvt w 1 l 0.505 fingers 1 ratio {1} dummies 1 bulk vss input gate cascode_device nfet_03v3_nvt cascode_w 1 cascode_l 0.895}
variant mirror_l1p085  mirror   {device nfet_01v8_lvt w 0.42 l 1.085 fingers 1 ratio {3} dummies 2 bulk vss input gate}
variant switch_l0p355  chopper  {mode single switches {{a b phi}} type tg n_w 1 n_l 0.355 n_fingers 1 p_w 1 p_l 0.415 p_fingers 1 inv_n_w 0.42 inv_n_l 0.905 inv_p_w 0.42 inv_p_l 1.085}
variant switch_l0p905  chopper  {mode single switches {{a b phi} {b c phi}} type nmos n_w 2 n_l 0.905 n_fingers 1}
variant switch_l1p085  chopper  {mode cross type tg n_w 1 n_l 1.085 n_fingers 1 p_w 1 p_l 0.355 p_fingers 1 inv_n_w 0.42 inv_n_l 0.415 inv_p_w 1 inv_p_l 0.355}
