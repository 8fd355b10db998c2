# Device map of the chopped OTA: every device of xschem/chopper_ota.sch, the
# variant instance that draws it, and the unit of that variant (the schematic
# writer's device name without its finger number)

# signal path
instance pair           diffpair_n_w5_l1_nf16
instance tail           mirror_n_gate_4_w0p42_l0p35
instance load_a         mirror_p_1to4_w9p6_l1p5_cas
instance load_b         mirror_p_1to4_w9p6_l1p5_cas
instance sink           mirror_n_1to1_w18_l3_cas20
instance compensation   mim_5x8_w6p5_l6p5_bare

# bias, vcm and vcg legs, cascode bias and the vcpd servo
instance bias_n         mirror_n_1to1x4_w0p42_l0p35
instance bias_p         mirror_p_1to1to1to2_w2p1_l4
instance vcm_leg        mirror_n_gate_1_w40_l1
instance vcm_tail       mirror_n_gate_1_w0p42_l0p35
instance vcg_leg        mirror_n_gate_1_w80_l1
instance vcg_tail       mirror_n_gate_2_w0p42_l0p35
instance native_bias    mirror_nvt_gate_1_w0p42_l0p9_cas
instance triode         mirror_p_gate_1_w0p65_l1p5
instance triode_cascode mirror_p_gate_1_w8_l1
instance replica        mirror_p_gate_1_w4p8_l1p5_cas
instance servo_load     mirror_p_1to1_w1_l1
instance servo_pair     diffpair_n_w0p42_l8_nf1

# switch banks
instance swap           chopper_swap_tg_w4_l0p35
instance steer          chopper_steer3_tg_n80_p120_l0p35
instance pulldown       chopper_pulldown_n_w1_l0p35
instance s3             chopper_s3_tg_w4_l0p35
instance cm             chopper_cm_tg_w4_l0p35
instance short          chopper_short_tg_w4_l0p35

# pair, tail, loads, output mirror and compensation
device XM1A     pair            ma
device XM1B     pair            mb
device XMT      tail            mout1
device XM2A     load_a          min
device XMC2A    load_a          mcin
device XM2C     load_a          mout1
device XMC2C    load_a          mcout1
device XM2B     load_b          min
device XMC2B    load_b          mcin
device XM2D     load_b          mout1
device XMC2D    load_b          mcout1
device XM4A     sink            min
device XMC4A    sink            mcin
device XM4B     sink            mout1
device XMC4B    sink            mcout1
device XCC      compensation    ca

# reference copies and the PMOS copies that feed the legs
device XMR      bias_n          min
device XMR1     bias_n          mout1
device XMR2     bias_n          mout2
device XMR3     bias_n          mout3
device XMST     bias_n          mout4
device XMPB     bias_p          min
device XMPV     bias_p          mout1
device XMPN     bias_p          mout2
device XMPG     bias_p          mout3

# vcm and vcg replicas, each a diode in the block's wiring over its tail
device XMVR     vcm_leg         mout1
device XMTR     vcm_tail        mout1
device XMVG     vcg_leg         mout1
device XMTG     vcg_tail        mout1

# cascode bias: two natives in series, the triode replica under its diode,
# and the diode-side replica under the servo's cascode
device XMN2     native_bias     mout1
device XMN1     native_bias     mcout1
device XMTP     triode          mout1
device XMCP     triode_cascode  mout1
device XMRL     replica         mout1
device XMRC     replica         mcout1
device XMSLA    servo_load      min
device XMSLB    servo_load      mout1
device XMSA     servo_pair      ma
device XMSB     servo_pair      mb

# drain swap: a1 = inj_pair, b1 = load_a, a2 = pair_b, b2 = load_b
device XMS1AN   swap            ms1n
device XMS1AP   swap            ms1p
device XMS1BN   swap            ms2n
device XMS1BP   swap            ms2p
device XMS2AN   swap            ms3n
device XMS2AP   swap            ms3p
device XMS2BN   swap            ms4n
device XMS2BP   swap            ms4p
device XMI1N    swap            mi_phi1n
device XMI1P    swap            mi_phi1p
device XMI2N    swap            mi_phi2n
device XMI2P    swap            mi_phi2p

# output steer to out1, out2 and vref
device XMSO1N   steer           ms1n
device XMSO1P   steer           ms1p
device XMSO2N   steer           ms2n
device XMSO2P   steer           ms2p
device XMSO3N   steer           ms3n
device XMSO3P   steer           ms3p
device XMIS1N   steer           mi_phi1n
device XMIS1P   steer           mi_phi1p
device XMIS2N   steer           mi_phi2n
device XMIS2P   steer           mi_phi2p
device XMIS3N   steer           mi_phi3n
device XMIS3P   steer           mi_phi3p

# phase-3 gate pull-down
device XMG3P    pulldown        ms1n
device XMG3N    pulldown        ms2n

# S3: load_a to inj_pair, inj_pair to tail, load_b to pair_b, pair_b to tail
device XMS3AN   s3              ms1n
device XMS3AP   s3              ms1p
device XMS3TAN  s3              ms2n
device XMS3TAP  s3              ms2p
device XMS3BN   s3              ms3n
device XMS3BP   s3              ms3p
device XMS3TBN  s3              ms4n
device XMS3TBP  s3              ms4p
device XMI3N    s3              mi_phin
device XMI3P    s3              mi_phip

# gates to vcg, and the input short
device XMCMPN   cm              ms1n
device XMCMPP   cm              ms1p
device XMCMNN   cm              ms2n
device XMCMNP   cm              ms2p
device XMICMN   cm              mi_phin
device XMICMP   cm              mi_phip
device XMSHN    short           ms1n
device XMSHP    short           ms1p
device XMISHN   short           mi_phin
device XMISHP   short           mi_phip
