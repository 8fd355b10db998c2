v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 80 0 110 {lab=vdd}
N 60 80 60 110 {lab=vdd}
N -180 -20 -100 -20 {lab=in_p_w6p4_l1p5}
N -180 -20 -180 70 {lab=in_p_w6p4_l1p5}
N 100 -20 200 -20 {lab=out1_p_w6p4_l1p5}
N 200 -20 200 70 {lab=out1_p_w6p4_l1p5}
N 200 130 200 170 {lab=net1}
N 700 80 700 110 {lab=vdd}
N 760 80 760 110 {lab=vdd}
N 520 -20 600 -20 {lab=in_p_w2_l0p5}
N 520 -20 520 70 {lab=in_p_w2_l0p5}
N 800 -20 900 -20 {lab=out1_p_w2_l0p5}
N 900 -20 900 70 {lab=out1_p_w2_l0p5}
N 900 130 900 170 {lab=net2}
N 1400 80 1400 110 {lab=0}
N 1460 80 1460 110 {lab=0}
N 1220 -70 1220 -20 {lab=in_n_w18_l3}
N 1220 -20 1300 -20 {lab=in_n_w18_l3}
N 1500 -20 1600 -20 {lab=out1_n_w18_l3}
N 1600 -20 1600 70 {lab=out1_n_w18_l3}
N 1600 130 1600 170 {lab=net3}
N 2100 80 2100 110 {lab=0}
N 2160 80 2160 110 {lab=0}
N 1920 -70 1920 -20 {lab=in_n_w2_l2}
N 1920 -20 2000 -20 {lab=in_n_w2_l2}
N 2200 -20 2300 -20 {lab=out1_n_w2_l2}
N 2300 -20 2300 70 {lab=out1_n_w2_l2}
N 2300 130 2300 170 {lab=net4}
N 2800 80 2800 110 {lab=0}
N 2860 80 2860 110 {lab=0}
N 2620 -70 2620 -20 {lab=in_n_w2_l1}
N 2620 -20 2700 -20 {lab=in_n_w2_l1}
N 2900 -20 3260 -20 {lab=out1_n_w2_l1}
N 3260 -20 3260 70 {lab=out1_n_w2_l1}
N 3260 130 3260 170 {lab=net5}
N 2900 20 3000 20 {lab=out2_n_w2_l1}
N 3000 20 3000 70 {lab=out2_n_w2_l1}
N 3000 130 3000 170 {lab=net6}
C {vsource.sym} -400 100 0 0 {name=Vsup value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -400 70 0 0 {name=p1 lab=vdd}
C {gnd.sym} -400 130 0 0 {name=l1 lab=0}
C {mirror.sym} 0 0 0 0 {name=Xp_w6p4_l1p5 cell=mirror_p_1to4_w6p4_l1p5}
C {lab_pin.sym} 0 110 0 0 {name=p2 lab=vdd}
C {lab_pin.sym} 60 110 0 1 {name=p3 lab=vdd}
C {lab_pin.sym} -180 -20 0 0 {name=p4 lab=in_p_w6p4_l1p5}
C {isource.sym} -180 100 0 0 {name=Iref_p_w6p4_l1p5 value=2u}
C {gnd.sym} -180 130 0 0 {name=l2 lab=0}
C {lab_pin.sym} 200 -20 0 1 {name=p5 lab=out1_p_w6p4_l1p5}
C {vsource.sym} 200 100 0 0 {name=Vout1_p_w6p4_l1p5 value=0 savecurrent=false}
C {vcvs.sym} 200 200 0 0 {name=Eout1_p_w6p4_l1p5 value=1}
C {lab_pin.sym} 160 180 0 0 {name=p6 lab=in_p_w6p4_l1p5}
C {lab_pin.sym} 160 220 0 0 {name=p7 lab=0}
C {gnd.sym} 200 230 0 0 {name=l3 lab=0}
C {mirror.sym} 700 0 0 0 {name=Xp_w2_l0p5 cell=mirror_p_1to4_w2_l0p5}
C {lab_pin.sym} 700 110 0 0 {name=p8 lab=vdd}
C {lab_pin.sym} 760 110 0 1 {name=p9 lab=vdd}
C {lab_pin.sym} 520 -20 0 0 {name=p10 lab=in_p_w2_l0p5}
C {isource.sym} 520 100 0 0 {name=Iref_p_w2_l0p5 value=1u}
C {gnd.sym} 520 130 0 0 {name=l4 lab=0}
C {lab_pin.sym} 900 -20 0 1 {name=p11 lab=out1_p_w2_l0p5}
C {vsource.sym} 900 100 0 0 {name=Vout1_p_w2_l0p5 value=0 savecurrent=false}
C {vcvs.sym} 900 200 0 0 {name=Eout1_p_w2_l0p5 value=1}
C {lab_pin.sym} 860 180 0 0 {name=p12 lab=in_p_w2_l0p5}
C {lab_pin.sym} 860 220 0 0 {name=p13 lab=0}
C {gnd.sym} 900 230 0 0 {name=l5 lab=0}
C {mirror.sym} 1400 0 0 0 {name=Xn_w18_l3 cell=mirror_n_1to1_w18_l3}
C {gnd.sym} 1400 110 0 0 {name=l6 lab=0}
C {gnd.sym} 1460 110 0 0 {name=l7 lab=0}
C {lab_pin.sym} 1220 -20 0 0 {name=p14 lab=in_n_w18_l3}
C {isource.sym} 1220 -100 0 0 {name=Iref_n_w18_l3 value=8u}
C {lab_pin.sym} 1220 -130 0 0 {name=p15 lab=vdd}
C {lab_pin.sym} 1600 -20 0 1 {name=p16 lab=out1_n_w18_l3}
C {vsource.sym} 1600 100 2 0 {name=Vout1_n_w18_l3 value=0 savecurrent=false}
C {vcvs.sym} 1600 200 0 0 {name=Eout1_n_w18_l3 value=1}
C {lab_pin.sym} 1560 180 0 0 {name=p17 lab=in_n_w18_l3}
C {lab_pin.sym} 1560 220 0 0 {name=p18 lab=0}
C {gnd.sym} 1600 230 0 0 {name=l8 lab=0}
C {mirror.sym} 2100 0 0 0 {name=Xn_w2_l2 cell=mirror_n_1to4_w2_l2}
C {gnd.sym} 2100 110 0 0 {name=l9 lab=0}
C {gnd.sym} 2160 110 0 0 {name=l10 lab=0}
C {lab_pin.sym} 1920 -20 0 0 {name=p19 lab=in_n_w2_l2}
C {isource.sym} 1920 -100 0 0 {name=Iref_n_w2_l2 value=1u}
C {lab_pin.sym} 1920 -130 0 0 {name=p20 lab=vdd}
C {lab_pin.sym} 2300 -20 0 1 {name=p21 lab=out1_n_w2_l2}
C {vsource.sym} 2300 100 2 0 {name=Vout1_n_w2_l2 value=0 savecurrent=false}
C {vcvs.sym} 2300 200 0 0 {name=Eout1_n_w2_l2 value=1}
C {lab_pin.sym} 2260 180 0 0 {name=p22 lab=in_n_w2_l2}
C {lab_pin.sym} 2260 220 0 0 {name=p23 lab=0}
C {gnd.sym} 2300 230 0 0 {name=l11 lab=0}
C {mirror2.sym} 2800 0 0 0 {name=Xn_w2_l1 cell=mirror_n_1to1to4_w2_l1}
C {gnd.sym} 2800 110 0 0 {name=l12 lab=0}
C {gnd.sym} 2860 110 0 0 {name=l13 lab=0}
C {lab_pin.sym} 2620 -20 0 0 {name=p24 lab=in_n_w2_l1}
C {isource.sym} 2620 -100 0 0 {name=Iref_n_w2_l1 value=1u}
C {lab_pin.sym} 2620 -130 0 0 {name=p25 lab=vdd}
C {lab_pin.sym} 3260 -20 0 1 {name=p26 lab=out1_n_w2_l1}
C {vsource.sym} 3260 100 2 0 {name=Vout1_n_w2_l1 value=0 savecurrent=false}
C {vcvs.sym} 3260 200 0 0 {name=Eout1_n_w2_l1 value=1}
C {lab_pin.sym} 3220 180 0 0 {name=p27 lab=in_n_w2_l1}
C {lab_pin.sym} 3220 220 0 0 {name=p28 lab=0}
C {gnd.sym} 3260 230 0 0 {name=l14 lab=0}
C {lab_pin.sym} 3000 20 0 1 {name=p29 lab=out2_n_w2_l1}
C {vsource.sym} 3000 100 2 0 {name=Vout2_n_w2_l1 value=0 savecurrent=false}
C {vcvs.sym} 3000 200 0 0 {name=Eout2_n_w2_l1 value=1}
C {lab_pin.sym} 2960 180 0 0 {name=p30 lab=in_n_w2_l1}
C {lab_pin.sym} 2960 220 0 0 {name=p31 lab=0}
C {gnd.sym} 3000 230 0 0 {name=l15 lab=0}
C {mirror_cas.sym} 3700 0 0 0 {name=Xp_w6p4_l1p5_cas cell=mirror_p_1to4_w6p4_l1p5_cas}
C {lab_pin.sym} 3600 -40 0 0 {name=p32 lab=in_p_w6p4_l1p5_cas}
C {lab_pin.sym} 3800 -40 0 1 {name=p33 lab=out1_p_w6p4_l1p5_cas}
C {lab_pin.sym} 3600 0 0 0 {name=p34 lab=in_mid_p_w6p4_l1p5_cas}
C {lab_pin.sym} 3800 0 0 1 {name=p35 lab=out1_mid_p_w6p4_l1p5_cas}
C {lab_pin.sym} 3600 40 0 0 {name=p36 lab=casc_p_w6p4_l1p5_cas}
C {lab_pin.sym} 3800 40 0 1 {name=p37 lab=casc_p_w6p4_l1p5_cas}
C {lab_pin.sym} 3700 100 0 0 {name=p38 lab=vdd}
C {lab_pin.sym} 3760 100 0 1 {name=p39 lab=vdd}
C {isource.sym} 3500 100 0 0 {name=Iref_p_w6p4_l1p5_cas value=2u}
C {lab_pin.sym} 3500 70 0 0 {name=p40 lab=in_p_w6p4_l1p5_cas}
C {lab_pin.sym} 3500 130 0 0 {name=p41 lab=0}
C {vsource.sym} 3900 100 0 0 {name=Vout1_p_w6p4_l1p5_cas value=0 savecurrent=false}
C {lab_pin.sym} 3900 70 0 1 {name=p42 lab=out1_p_w6p4_l1p5_cas}
C {lab_pin.sym} 3900 130 0 1 {name=p43 lab=hold_p_w6p4_l1p5_cas}
C {vcvs.sym} 3900 250 0 0 {name=Eout1_p_w6p4_l1p5_cas value=1}
C {lab_pin.sym} 3900 220 0 1 {name=p44 lab=hold_p_w6p4_l1p5_cas}
C {lab_pin.sym} 3900 280 0 1 {name=p45 lab=0}
C {lab_pin.sym} 3860 230 0 0 {name=p46 lab=in_p_w6p4_l1p5_cas}
C {lab_pin.sym} 3860 270 0 0 {name=p47 lab=0}
C {vsource.sym} 4050 100 0 0 {name=Vdiode_p_w6p4_l1p5_cas value=0.17 savecurrent=false}
C {lab_pin.sym} 4050 70 0 1 {name=p48 lab=vdd}
C {lab_pin.sym} 4050 130 0 1 {name=p49 lab=target_p_w6p4_l1p5_cas}
C {vcvs.sym} 4050 250 0 0 {name=Ecasc_p_w6p4_l1p5_cas value=1e4}
C {lab_pin.sym} 4050 220 0 1 {name=p50 lab=casc_p_w6p4_l1p5_cas}
C {lab_pin.sym} 4050 280 0 1 {name=p51 lab=0}
C {lab_pin.sym} 4010 230 0 0 {name=p52 lab=target_p_w6p4_l1p5_cas}
C {lab_pin.sym} 4010 270 0 0 {name=p53 lab=in_mid_p_w6p4_l1p5_cas}
T {One servo drives both cascode gates and holds the
diode's own VSD at 0.17 V, the least that the OTA's bias
gives its loads (0.17 to 0.29 V). At the top of that range
the diode-side cascode leaves saturation at fs and ff,
125 C, where the diode has only 0.29 V of VSG.} 3950 320 0 0 0.3 0.3 {}
C {mirror_cas.sym} 4600 0 0 0 {name=Xn_w18_l3_cas cell=mirror_n_1to1_w18_l3_cas}
C {lab_pin.sym} 4500 -40 0 0 {name=p54 lab=in_n_w18_l3_cas}
C {lab_pin.sym} 4700 -40 0 1 {name=p55 lab=out1_n_w18_l3_cas}
C {lab_pin.sym} 4500 0 0 0 {name=p56 lab=in_mid_n_w18_l3_cas}
C {lab_pin.sym} 4700 0 0 1 {name=p57 lab=out1_mid_n_w18_l3_cas}
C {lab_pin.sym} 4500 40 0 0 {name=p58 lab=casc_n_w18_l3_cas}
C {lab_pin.sym} 4700 40 0 1 {name=p59 lab=casc_n_w18_l3_cas}
C {lab_pin.sym} 4600 100 0 0 {name=p60 lab=0}
C {lab_pin.sym} 4660 100 0 1 {name=p61 lab=0}
C {isource.sym} 4400 -150 0 0 {name=Iref_n_w18_l3_cas value=8u}
C {lab_pin.sym} 4400 -180 0 0 {name=p62 lab=vdd}
C {lab_pin.sym} 4400 -120 0 0 {name=p63 lab=in_n_w18_l3_cas}
C {vsource.sym} 4800 100 0 0 {name=Vout1_n_w18_l3_cas value=0 savecurrent=false}
C {lab_pin.sym} 4800 70 0 1 {name=p64 lab=hold_n_w18_l3_cas}
C {lab_pin.sym} 4800 130 0 1 {name=p65 lab=out1_n_w18_l3_cas}
C {vcvs.sym} 4800 250 0 0 {name=Eout1_n_w18_l3_cas value=1}
C {lab_pin.sym} 4800 220 0 1 {name=p66 lab=hold_n_w18_l3_cas}
C {lab_pin.sym} 4800 280 0 1 {name=p67 lab=0}
C {lab_pin.sym} 4760 230 0 0 {name=p68 lab=in_n_w18_l3_cas}
C {lab_pin.sym} 4760 270 0 0 {name=p69 lab=0}
C {vsource.sym} 4950 100 0 0 {name=Vdiode_n_w18_l3_cas value=0.14 savecurrent=false}
C {lab_pin.sym} 4950 70 0 1 {name=p70 lab=target_n_w18_l3_cas}
C {lab_pin.sym} 4950 130 0 1 {name=p71 lab=0}
C {vcvs.sym} 4950 250 0 0 {name=Ecasc_n_w18_l3_cas value=1e4}
C {lab_pin.sym} 4950 220 0 1 {name=p72 lab=casc_n_w18_l3_cas}
C {lab_pin.sym} 4950 280 0 1 {name=p73 lab=0}
C {lab_pin.sym} 4910 230 0 0 {name=p74 lab=target_n_w18_l3_cas}
C {lab_pin.sym} 4910 270 0 0 {name=p75 lab=in_mid_n_w18_l3_cas}
T {One servo drives both native gates and holds the
diode's own VDS at 0.14 V, the least that the OTA's
native bias gives its mirror (0.14 to 0.28 V), where
the units sit closest to the edge of saturation.} 4850 320 0 0 0.3 0.3 {}
C {mirror_gate.sym} 3500 600 0 0 {name=Xn_gate_4 cell=mirror_n_gate_4_w0p42_l0p35}
C {lab_pin.sym} 3600 580 0 1 {name=p91 lab=out1_n_gate_4}
C {lab_pin.sym} 3400 580 0 0 {name=p92 lab=in_n_gate_4}
C {lab_pin.sym} 3500 680 0 0 {name=l91 lab=0}
C {lab_pin.sym} 3560 680 0 1 {name=l92 lab=0}
C {isource.sym} 3250 500 0 0 {name=Iref_n_gate_4 value=1u}
C {lab_pin.sym} 3250 470 0 0 {name=p93 lab=vdd}
C {lab_pin.sym} 3250 530 0 0 {name=p94 lab=in_n_gate_4}
C {vsource.sym} 3700 700 2 0 {name=Vout1_n_gate_4 value=0 savecurrent=false}
C {lab_pin.sym} 3700 670 0 1 {name=p95 lab=out1_n_gate_4}
C {lab_pin.sym} 3700 730 0 1 {name=p96 lab=hold_n_gate_4}
C {vcvs.sym} 3700 850 0 0 {name=Eout1_n_gate_4 value=1}
C {lab_pin.sym} 3700 820 0 1 {name=p97 lab=hold_n_gate_4}
C {lab_pin.sym} 3660 830 0 0 {name=p98 lab=in_n_gate_4}
C {lab_pin.sym} 3660 870 0 0 {name=p99 lab=0}
C {gnd.sym} 3700 880 0 0 {name=l93 lab=0}
T {The tail has no diode of its own, so one kit unit of the
same size, diode-connected in the bench, drives its gate.} 3250 380 0 0 0.3 0.3 {}
C {code_shown.sym} 3250 950 0 0 {name=tail_diode only_toplevel=true value="
XMdiode_n_gate_4 in_n_gate_4 in_n_gate_4 0 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
"}
C {mirror_cas.sym} 0 1500 0 0 {name=Xp_w9p6_l1p5_cas cell=mirror_p_1to4_w9p6_l1p5_cas}
C {lab_pin.sym} -100 1460 0 0 {name=p101 lab=in_p_w9p6_l1p5_cas}
C {lab_pin.sym} 100 1460 0 1 {name=p102 lab=out1_p_w9p6_l1p5_cas}
C {lab_pin.sym} -100 1500 0 0 {name=p103 lab=in_mid_p_w9p6_l1p5_cas}
C {lab_pin.sym} 100 1500 0 1 {name=p104 lab=out1_mid_p_w9p6_l1p5_cas}
C {lab_pin.sym} -100 1540 0 0 {name=p105 lab=casc_p_w9p6_l1p5_cas}
C {lab_pin.sym} 100 1540 0 1 {name=p106 lab=casc_copy_p_w9p6_l1p5_cas}
C {lab_pin.sym} 0 1600 0 0 {name=p107 lab=vdd}
C {lab_pin.sym} 60 1600 0 1 {name=p108 lab=vdd}
C {isource.sym} -200 1650 0 0 {name=Iref_p_w9p6_l1p5_cas value=2u}
C {lab_pin.sym} -200 1620 0 0 {name=p109 lab=in_p_w9p6_l1p5_cas}
C {lab_pin.sym} -200 1680 0 0 {name=p110 lab=0}
C {vsource.sym} 200 1700 0 0 {name=Vout1_p_w9p6_l1p5_cas value=0 savecurrent=false}
C {lab_pin.sym} 200 1670 0 1 {name=p111 lab=out1_p_w9p6_l1p5_cas}
C {lab_pin.sym} 200 1730 0 1 {name=p112 lab=hold_p_w9p6_l1p5_cas}
C {vcvs.sym} 200 1850 0 0 {name=Eout1_p_w9p6_l1p5_cas value=1}
C {lab_pin.sym} 200 1820 0 1 {name=p113 lab=hold_p_w9p6_l1p5_cas}
C {lab_pin.sym} 200 1880 0 1 {name=p114 lab=0}
C {lab_pin.sym} 160 1830 0 0 {name=p115 lab=in_p_w9p6_l1p5_cas}
C {lab_pin.sym} 160 1870 0 0 {name=p116 lab=0}
C {vsource.sym} 350 1700 0 0 {name=Vdiode_p_w9p6_l1p5_cas value=0.17 savecurrent=false}
C {lab_pin.sym} 350 1670 0 1 {name=p117 lab=vdd}
C {lab_pin.sym} 350 1730 0 1 {name=p118 lab=target_p_w9p6_l1p5_cas}
C {vcvs.sym} 350 1850 0 0 {name=Ecasc_p_w9p6_l1p5_cas value=1e4}
C {lab_pin.sym} 350 1820 0 1 {name=p119 lab=casc_p_w9p6_l1p5_cas}
C {lab_pin.sym} 350 1880 0 1 {name=p120 lab=0}
C {lab_pin.sym} 310 1830 0 0 {name=p121 lab=target_p_w9p6_l1p5_cas}
C {lab_pin.sym} 310 1870 0 0 {name=p122 lab=in_mid_p_w9p6_l1p5_cas}
C {vcvs.sym} 500 1850 0 0 {name=Ecasc_copy_p_w9p6_l1p5_cas value=1e4}
C {lab_pin.sym} 500 1820 0 1 {name=p401 lab=casc_copy_p_w9p6_l1p5_cas}
C {lab_pin.sym} 500 1880 0 1 {name=p402 lab=0}
C {lab_pin.sym} 460 1830 0 0 {name=p403 lab=in_mid_p_w9p6_l1p5_cas}
C {lab_pin.sym} 460 1870 0 0 {name=p404 lab=out1_mid_p_w9p6_l1p5_cas}
T {The diode's cascode (32/0.5) and the copies' (16/1)
differ, so each group has a servo of its own: the diode's
holds its unit at 0.17 V, the copies' hold theirs at the
diode's unit drain.} -200 1950 0 0 0.3 0.3 {}
C {mirror_cas.sym} 900 1500 0 0 {name=Xn_w18_l3_cas20 cell=mirror_n_1to1_w18_l3_cas20}
C {lab_pin.sym} 800 1460 0 0 {name=p123 lab=in_n_w18_l3_cas20}
C {lab_pin.sym} 1000 1460 0 1 {name=p124 lab=out1_n_w18_l3_cas20}
C {lab_pin.sym} 800 1500 0 0 {name=p125 lab=in_mid_n_w18_l3_cas20}
C {lab_pin.sym} 1000 1500 0 1 {name=p126 lab=out1_mid_n_w18_l3_cas20}
C {lab_pin.sym} 800 1540 0 0 {name=p127 lab=casc_n_w18_l3_cas20}
C {lab_pin.sym} 1000 1540 0 1 {name=p128 lab=casc_n_w18_l3_cas20}
C {lab_pin.sym} 900 1600 0 0 {name=p129 lab=0}
C {lab_pin.sym} 960 1600 0 1 {name=p130 lab=0}
C {isource.sym} 700 1350 0 0 {name=Iref_n_w18_l3_cas20 value=8u}
C {lab_pin.sym} 700 1320 0 0 {name=p131 lab=vdd}
C {lab_pin.sym} 700 1380 0 0 {name=p132 lab=in_n_w18_l3_cas20}
C {vsource.sym} 1100 1700 2 0 {name=Vout1_n_w18_l3_cas20 value=0 savecurrent=false}
C {lab_pin.sym} 1100 1670 0 1 {name=p133 lab=out1_n_w18_l3_cas20}
C {lab_pin.sym} 1100 1730 0 1 {name=p134 lab=hold_n_w18_l3_cas20}
C {vcvs.sym} 1100 1850 0 0 {name=Eout1_n_w18_l3_cas20 value=1}
C {lab_pin.sym} 1100 1820 0 1 {name=p135 lab=hold_n_w18_l3_cas20}
C {lab_pin.sym} 1100 1880 0 1 {name=p136 lab=0}
C {lab_pin.sym} 1060 1830 0 0 {name=p137 lab=in_n_w18_l3_cas20}
C {lab_pin.sym} 1060 1870 0 0 {name=p138 lab=0}
C {vsource.sym} 1250 1700 0 0 {name=Vdiode_n_w18_l3_cas20 value=0.14 savecurrent=false}
C {lab_pin.sym} 1250 1670 0 1 {name=p139 lab=target_n_w18_l3_cas20}
C {lab_pin.sym} 1250 1730 0 1 {name=p140 lab=0}
C {vcvs.sym} 1250 1850 0 0 {name=Ecasc_n_w18_l3_cas20 value=1e4}
C {lab_pin.sym} 1250 1820 0 1 {name=p141 lab=casc_n_w18_l3_cas20}
C {lab_pin.sym} 1250 1880 0 1 {name=p142 lab=0}
C {lab_pin.sym} 1210 1830 0 0 {name=p143 lab=target_n_w18_l3_cas20}
C {lab_pin.sym} 1210 1870 0 0 {name=p144 lab=in_mid_n_w18_l3_cas20}
C {mirror4.sym} 1900 1500 0 0 {name=Xn_bias cell=mirror_n_1to1x4_w0p42_l0p35}
C {lab_pin.sym} 1800 1480 0 0 {name=p145 lab=in_n_bias}
C {lab_pin.sym} 2000 1460 0 1 {name=p146 lab=out1_n_bias}
C {lab_pin.sym} 2000 1480 0 1 {name=p147 lab=out2_n_bias}
C {lab_pin.sym} 2000 1500 0 1 {name=p148 lab=out3_n_bias}
C {lab_pin.sym} 2000 1520 0 1 {name=p149 lab=out4_n_bias}
C {lab_pin.sym} 1900 1580 0 0 {name=p150 lab=0}
C {lab_pin.sym} 1960 1580 0 1 {name=p151 lab=0}
C {isource.sym} 1700 1350 0 0 {name=Iref_n_bias value=1u}
C {lab_pin.sym} 1700 1320 0 0 {name=p152 lab=vdd}
C {lab_pin.sym} 1700 1380 0 0 {name=p153 lab=in_n_bias}
C {vsource.sym} 2100 1700 2 0 {name=Vout1_n_bias value=0 savecurrent=false}
C {lab_pin.sym} 2100 1670 0 1 {name=p154 lab=out1_n_bias}
C {lab_pin.sym} 2100 1730 0 1 {name=p155 lab=hold_n_bias_1}
C {vcvs.sym} 2100 1850 0 0 {name=Eout1_n_bias value=1}
C {lab_pin.sym} 2100 1820 0 1 {name=p156 lab=hold_n_bias_1}
C {lab_pin.sym} 2100 1880 0 1 {name=p157 lab=0}
C {lab_pin.sym} 2060 1830 0 0 {name=p158 lab=in_n_bias}
C {lab_pin.sym} 2060 1870 0 0 {name=p159 lab=0}
C {vsource.sym} 2200 1700 2 0 {name=Vout2_n_bias value=0 savecurrent=false}
C {lab_pin.sym} 2200 1670 0 1 {name=p160 lab=out2_n_bias}
C {lab_pin.sym} 2200 1730 0 1 {name=p161 lab=hold_n_bias_2}
C {vcvs.sym} 2200 1850 0 0 {name=Eout2_n_bias value=1}
C {lab_pin.sym} 2200 1820 0 1 {name=p162 lab=hold_n_bias_2}
C {lab_pin.sym} 2200 1880 0 1 {name=p163 lab=0}
C {lab_pin.sym} 2160 1830 0 0 {name=p164 lab=in_n_bias}
C {lab_pin.sym} 2160 1870 0 0 {name=p165 lab=0}
C {vsource.sym} 2300 1700 2 0 {name=Vout3_n_bias value=0 savecurrent=false}
C {lab_pin.sym} 2300 1670 0 1 {name=p166 lab=out3_n_bias}
C {lab_pin.sym} 2300 1730 0 1 {name=p167 lab=hold_n_bias_3}
C {vcvs.sym} 2300 1850 0 0 {name=Eout3_n_bias value=1}
C {lab_pin.sym} 2300 1820 0 1 {name=p168 lab=hold_n_bias_3}
C {lab_pin.sym} 2300 1880 0 1 {name=p169 lab=0}
C {lab_pin.sym} 2260 1830 0 0 {name=p170 lab=in_n_bias}
C {lab_pin.sym} 2260 1870 0 0 {name=p171 lab=0}
C {vsource.sym} 2400 1700 2 0 {name=Vout4_n_bias value=0 savecurrent=false}
C {lab_pin.sym} 2400 1670 0 1 {name=p172 lab=out4_n_bias}
C {lab_pin.sym} 2400 1730 0 1 {name=p173 lab=hold_n_bias_4}
C {vcvs.sym} 2400 1850 0 0 {name=Eout4_n_bias value=1}
C {lab_pin.sym} 2400 1820 0 1 {name=p174 lab=hold_n_bias_4}
C {lab_pin.sym} 2400 1880 0 1 {name=p175 lab=0}
C {lab_pin.sym} 2360 1830 0 0 {name=p176 lab=in_n_bias}
C {lab_pin.sym} 2360 1870 0 0 {name=p177 lab=0}
C {mirror3.sym} 2800 1500 0 0 {name=Xp_bias cell=mirror_p_1to1to1to2_w2p1_l4}
C {lab_pin.sym} 2700 1480 0 0 {name=p178 lab=in_p_bias}
C {lab_pin.sym} 2900 1480 0 1 {name=p179 lab=out1_p_bias}
C {lab_pin.sym} 2900 1500 0 1 {name=p180 lab=out2_p_bias}
C {lab_pin.sym} 2900 1520 0 1 {name=p181 lab=out3_p_bias}
C {lab_pin.sym} 2800 1580 0 0 {name=p182 lab=vdd}
C {lab_pin.sym} 2860 1580 0 1 {name=p183 lab=vdd}
C {isource.sym} 2600 1650 0 0 {name=Iref_p_bias value=1u}
C {lab_pin.sym} 2600 1620 0 0 {name=p184 lab=in_p_bias}
C {lab_pin.sym} 2600 1680 0 0 {name=p185 lab=0}
C {vsource.sym} 3000 1700 0 0 {name=Vout1_p_bias value=0 savecurrent=false}
C {lab_pin.sym} 3000 1670 0 1 {name=p186 lab=out1_p_bias}
C {lab_pin.sym} 3000 1730 0 1 {name=p187 lab=hold_p_bias_1}
C {vcvs.sym} 3000 1850 0 0 {name=Eout1_p_bias value=1}
C {lab_pin.sym} 3000 1820 0 1 {name=p188 lab=hold_p_bias_1}
C {lab_pin.sym} 3000 1880 0 1 {name=p189 lab=0}
C {lab_pin.sym} 2960 1830 0 0 {name=p190 lab=in_p_bias}
C {lab_pin.sym} 2960 1870 0 0 {name=p191 lab=0}
C {vsource.sym} 3100 1700 0 0 {name=Vout2_p_bias value=0 savecurrent=false}
C {lab_pin.sym} 3100 1670 0 1 {name=p192 lab=out2_p_bias}
C {lab_pin.sym} 3100 1730 0 1 {name=p193 lab=hold_p_bias_2}
C {vcvs.sym} 3100 1850 0 0 {name=Eout2_p_bias value=1}
C {lab_pin.sym} 3100 1820 0 1 {name=p194 lab=hold_p_bias_2}
C {lab_pin.sym} 3100 1880 0 1 {name=p195 lab=0}
C {lab_pin.sym} 3060 1830 0 0 {name=p196 lab=in_p_bias}
C {lab_pin.sym} 3060 1870 0 0 {name=p197 lab=0}
C {vsource.sym} 3200 1700 0 0 {name=Vout3_p_bias value=0 savecurrent=false}
C {lab_pin.sym} 3200 1670 0 1 {name=p198 lab=out3_p_bias}
C {lab_pin.sym} 3200 1730 0 1 {name=p199 lab=hold_p_bias_3}
C {vcvs.sym} 3200 1850 0 0 {name=Eout3_p_bias value=1}
C {lab_pin.sym} 3200 1820 0 1 {name=p200 lab=hold_p_bias_3}
C {lab_pin.sym} 3200 1880 0 1 {name=p201 lab=0}
C {lab_pin.sym} 3160 1830 0 0 {name=p202 lab=in_p_bias}
C {lab_pin.sym} 3160 1870 0 0 {name=p203 lab=0}
C {mirror.sym} 3600 1500 0 0 {name=Xp_servo cell=mirror_p_1to1_w1_l1}
C {lab_pin.sym} 3500 1480 0 0 {name=p204 lab=in_p_servo}
C {lab_pin.sym} 3700 1480 0 1 {name=p205 lab=out1_p_servo}
C {lab_pin.sym} 3600 1580 0 0 {name=p206 lab=vdd}
C {lab_pin.sym} 3660 1580 0 1 {name=p207 lab=vdd}
C {isource.sym} 3400 1650 0 0 {name=Iref_p_servo value=0.5u}
C {lab_pin.sym} 3400 1620 0 0 {name=p208 lab=in_p_servo}
C {lab_pin.sym} 3400 1680 0 0 {name=p209 lab=0}
C {vsource.sym} 3800 1700 0 0 {name=Vout1_p_servo value=0 savecurrent=false}
C {lab_pin.sym} 3800 1670 0 1 {name=p210 lab=out1_p_servo}
C {lab_pin.sym} 3800 1730 0 1 {name=p211 lab=hold_p_servo}
C {vcvs.sym} 3800 1850 0 0 {name=Eout1_p_servo value=1}
C {lab_pin.sym} 3800 1820 0 1 {name=p212 lab=hold_p_servo}
C {lab_pin.sym} 3800 1880 0 1 {name=p213 lab=0}
C {lab_pin.sym} 3760 1830 0 0 {name=p214 lab=in_p_servo}
C {lab_pin.sym} 3760 1870 0 0 {name=p215 lab=0}
C {mirror_gate.sym} 0 2700 0 0 {name=Xn_gate_w40 cell=mirror_n_gate_1_w40_l1}
C {lab_pin.sym} 100 2680 0 1 {name=p216 lab=out1_n_gate_w40}
C {lab_pin.sym} -100 2680 0 0 {name=p217 lab=in_n_gate_w40}
C {lab_pin.sym} 0 2780 0 0 {name=p218 lab=0}
C {lab_pin.sym} 60 2780 0 1 {name=p219 lab=0}
C {isource.sym} -200 2550 0 0 {name=Iref_n_gate_w40 value=1u}
C {lab_pin.sym} -200 2520 0 0 {name=p220 lab=vdd}
C {lab_pin.sym} -200 2580 0 0 {name=p221 lab=in_n_gate_w40}
C {vsource.sym} 200 2900 2 0 {name=Vout1_n_gate_w40 value=0 savecurrent=false}
C {lab_pin.sym} 200 2870 0 1 {name=p222 lab=out1_n_gate_w40}
C {lab_pin.sym} 200 2930 0 1 {name=p223 lab=hold_n_gate_w40}
C {vcvs.sym} 200 3050 0 0 {name=Eout1_n_gate_w40 value=1}
C {lab_pin.sym} 200 3020 0 1 {name=p224 lab=hold_n_gate_w40}
C {lab_pin.sym} 200 3080 0 1 {name=p225 lab=0}
C {lab_pin.sym} 160 3030 0 0 {name=p226 lab=in_n_gate_w40}
C {lab_pin.sym} 160 3070 0 0 {name=p227 lab=0}
C {mirror_gate.sym} 700 2700 0 0 {name=Xn_gate_w80 cell=mirror_n_gate_1_w80_l1}
C {lab_pin.sym} 800 2680 0 1 {name=p228 lab=out1_n_gate_w80}
C {lab_pin.sym} 600 2680 0 0 {name=p229 lab=in_n_gate_w80}
C {lab_pin.sym} 700 2780 0 0 {name=p230 lab=0}
C {lab_pin.sym} 760 2780 0 1 {name=p231 lab=0}
C {isource.sym} 500 2550 0 0 {name=Iref_n_gate_w80 value=2u}
C {lab_pin.sym} 500 2520 0 0 {name=p232 lab=vdd}
C {lab_pin.sym} 500 2580 0 0 {name=p233 lab=in_n_gate_w80}
C {vsource.sym} 900 2900 2 0 {name=Vout1_n_gate_w80 value=0 savecurrent=false}
C {lab_pin.sym} 900 2870 0 1 {name=p234 lab=out1_n_gate_w80}
C {lab_pin.sym} 900 2930 0 1 {name=p235 lab=hold_n_gate_w80}
C {vcvs.sym} 900 3050 0 0 {name=Eout1_n_gate_w80 value=1}
C {lab_pin.sym} 900 3020 0 1 {name=p236 lab=hold_n_gate_w80}
C {lab_pin.sym} 900 3080 0 1 {name=p237 lab=0}
C {lab_pin.sym} 860 3030 0 0 {name=p238 lab=in_n_gate_w80}
C {lab_pin.sym} 860 3070 0 0 {name=p239 lab=0}
C {mirror_gate.sym} 1400 2700 0 0 {name=Xn_gate_1 cell=mirror_n_gate_1_w0p42_l0p35}
C {lab_pin.sym} 1500 2680 0 1 {name=p240 lab=out1_n_gate_1}
C {lab_pin.sym} 1300 2680 0 0 {name=p241 lab=in_n_gate_1}
C {lab_pin.sym} 1400 2780 0 0 {name=p242 lab=0}
C {lab_pin.sym} 1460 2780 0 1 {name=p243 lab=0}
C {isource.sym} 1200 2550 0 0 {name=Iref_n_gate_1 value=1u}
C {lab_pin.sym} 1200 2520 0 0 {name=p244 lab=vdd}
C {lab_pin.sym} 1200 2580 0 0 {name=p245 lab=in_n_gate_1}
C {vsource.sym} 1600 2900 2 0 {name=Vout1_n_gate_1 value=0 savecurrent=false}
C {lab_pin.sym} 1600 2870 0 1 {name=p246 lab=out1_n_gate_1}
C {lab_pin.sym} 1600 2930 0 1 {name=p247 lab=hold_n_gate_1}
C {vcvs.sym} 1600 3050 0 0 {name=Eout1_n_gate_1 value=1}
C {lab_pin.sym} 1600 3020 0 1 {name=p248 lab=hold_n_gate_1}
C {lab_pin.sym} 1600 3080 0 1 {name=p249 lab=0}
C {lab_pin.sym} 1560 3030 0 0 {name=p250 lab=in_n_gate_1}
C {lab_pin.sym} 1560 3070 0 0 {name=p251 lab=0}
C {mirror_gate.sym} 2100 2700 0 0 {name=Xn_gate_2 cell=mirror_n_gate_2_w0p42_l0p35}
C {lab_pin.sym} 2200 2680 0 1 {name=p252 lab=out1_n_gate_2}
C {lab_pin.sym} 2000 2680 0 0 {name=p253 lab=in_n_gate_2}
C {lab_pin.sym} 2100 2780 0 0 {name=p254 lab=0}
C {lab_pin.sym} 2160 2780 0 1 {name=p255 lab=0}
C {isource.sym} 1900 2550 0 0 {name=Iref_n_gate_2 value=1u}
C {lab_pin.sym} 1900 2520 0 0 {name=p256 lab=vdd}
C {lab_pin.sym} 1900 2580 0 0 {name=p257 lab=in_n_gate_2}
C {vsource.sym} 2300 2900 2 0 {name=Vout1_n_gate_2 value=0 savecurrent=false}
C {lab_pin.sym} 2300 2870 0 1 {name=p258 lab=out1_n_gate_2}
C {lab_pin.sym} 2300 2930 0 1 {name=p259 lab=hold_n_gate_2}
C {vcvs.sym} 2300 3050 0 0 {name=Eout1_n_gate_2 value=1}
C {lab_pin.sym} 2300 3020 0 1 {name=p260 lab=hold_n_gate_2}
C {lab_pin.sym} 2300 3080 0 1 {name=p261 lab=0}
C {lab_pin.sym} 2260 3030 0 0 {name=p262 lab=in_n_gate_2}
C {lab_pin.sym} 2260 3070 0 0 {name=p263 lab=0}
C {mirror_gate_cas.sym} 2900 2700 0 0 {name=Xnvt_gate_cas cell=mirror_nvt_gate_1_w0p42_l0p9_cas}
C {lab_pin.sym} 3000 2660 0 1 {name=p264 lab=out1_nvt_gate_cas}
C {lab_pin.sym} 3000 2700 0 1 {name=p265 lab=out1_mid_nvt_gate_cas}
C {lab_pin.sym} 2800 2660 0 0 {name=p266 lab=in_nvt_gate_cas}
C {lab_pin.sym} 2800 2740 0 0 {name=p267 lab=in_nvt_gate_cas}
C {lab_pin.sym} 2900 2800 0 0 {name=p268 lab=0}
C {lab_pin.sym} 2960 2800 0 1 {name=p269 lab=0}
C {isource.sym} 2700 2550 0 0 {name=Iref_nvt_gate_cas value=1u}
C {lab_pin.sym} 2700 2520 0 0 {name=p270 lab=vdd}
C {lab_pin.sym} 2700 2580 0 0 {name=p271 lab=in_nvt_gate_cas}
C {vsource.sym} 3100 2900 2 0 {name=Vout1_nvt_gate_cas value=0 savecurrent=false}
C {lab_pin.sym} 3100 2870 0 1 {name=p272 lab=out1_nvt_gate_cas}
C {lab_pin.sym} 3100 2930 0 1 {name=p273 lab=hold_nvt_gate_cas}
C {vcvs.sym} 3100 3050 0 0 {name=Eout1_nvt_gate_cas value=1}
C {lab_pin.sym} 3100 3020 0 1 {name=p274 lab=hold_nvt_gate_cas}
C {lab_pin.sym} 3100 3080 0 1 {name=p275 lab=0}
C {lab_pin.sym} 3060 3030 0 0 {name=p276 lab=in_nvt_gate_cas}
C {lab_pin.sym} 3060 3070 0 0 {name=p277 lab=0}
C {mirror_gate.sym} 3700 2700 0 0 {name=Xp_gate_w0p65 cell=mirror_p_gate_1_w0p65_l1p5}
C {lab_pin.sym} 3800 2680 0 1 {name=p4111 lab=out1_p_gate_w0p65}
C {lab_pin.sym} 3600 2680 0 0 {name=p4112 lab=in_p_gate_w0p65}
C {lab_pin.sym} 3700 2780 0 0 {name=p4113 lab=vdd}
C {lab_pin.sym} 3760 2780 0 1 {name=p4114 lab=vdd}
C {isource.sym} 3500 2850 0 0 {name=Iref_p_gate_w0p65 value=1u}
C {lab_pin.sym} 3500 2820 0 0 {name=p4115 lab=in_p_gate_w0p65}
C {lab_pin.sym} 3500 2880 0 0 {name=p4116 lab=0}
C {vsource.sym} 3900 2900 0 0 {name=Vout1_p_gate_w0p65 value=0 savecurrent=false}
C {lab_pin.sym} 3900 2870 0 1 {name=p4117 lab=out1_p_gate_w0p65}
C {lab_pin.sym} 3900 2930 0 1 {name=p4118 lab=hold_p_gate_w0p65}
C {vcvs.sym} 3900 3050 0 0 {name=Eout1_p_gate_w0p65 value=1}
C {lab_pin.sym} 3900 3020 0 1 {name=p4119 lab=hold_p_gate_w0p65}
C {lab_pin.sym} 3900 3080 0 1 {name=p4120 lab=0}
C {lab_pin.sym} 3860 3030 0 0 {name=p4121 lab=in_p_gate_w0p65}
C {lab_pin.sym} 3860 3070 0 0 {name=p4122 lab=0}
C {mirror_gate.sym} 5300 2700 0 0 {name=Xp_gate_w8 cell=mirror_p_gate_1_w8_l1}
C {lab_pin.sym} 5400 2680 0 1 {name=p4211 lab=out1_p_gate_w8}
C {lab_pin.sym} 5200 2680 0 0 {name=p4212 lab=in_p_gate_w8}
C {lab_pin.sym} 5300 2780 0 0 {name=p4213 lab=vdd}
C {lab_pin.sym} 5360 2780 0 1 {name=p4214 lab=vdd}
C {isource.sym} 5100 2850 0 0 {name=Iref_p_gate_w8 value=1u}
C {lab_pin.sym} 5100 2820 0 0 {name=p4215 lab=in_p_gate_w8}
C {lab_pin.sym} 5100 2880 0 0 {name=p4216 lab=0}
C {vsource.sym} 5500 2900 0 0 {name=Vout1_p_gate_w8 value=0 savecurrent=false}
C {lab_pin.sym} 5500 2870 0 1 {name=p4217 lab=out1_p_gate_w8}
C {lab_pin.sym} 5500 2930 0 1 {name=p4218 lab=hold_p_gate_w8}
C {vcvs.sym} 5500 3050 0 0 {name=Eout1_p_gate_w8 value=1}
C {lab_pin.sym} 5500 3020 0 1 {name=p4219 lab=hold_p_gate_w8}
C {lab_pin.sym} 5500 3080 0 1 {name=p4220 lab=0}
C {lab_pin.sym} 5460 3030 0 0 {name=p4221 lab=in_p_gate_w8}
C {lab_pin.sym} 5460 3070 0 0 {name=p4222 lab=0}
C {mirror_gate_cas.sym} 4500 2700 0 0 {name=Xp_gate_w4p8_cas cell=mirror_p_gate_1_w4p8_l1p5_cas}
C {lab_pin.sym} 4600 2660 0 1 {name=p292 lab=out1_p_gate_w4p8_cas}
C {lab_pin.sym} 4600 2700 0 1 {name=p293 lab=out1_mid_p_gate_w4p8_cas}
C {lab_pin.sym} 4400 2660 0 0 {name=p294 lab=in_p_gate_w4p8_cas}
C {lab_pin.sym} 4400 2740 0 0 {name=p295 lab=0}
C {lab_pin.sym} 4500 2800 0 0 {name=p296 lab=vdd}
C {lab_pin.sym} 4560 2800 0 1 {name=p297 lab=vdd}
C {isource.sym} 4300 2850 0 0 {name=Iref_p_gate_w4p8_cas value=1u}
C {lab_pin.sym} 4300 2820 0 0 {name=p298 lab=in_p_gate_w4p8_cas}
C {lab_pin.sym} 4300 2880 0 0 {name=p299 lab=0}
C {vsource.sym} 4700 2900 0 0 {name=Vout1_p_gate_w4p8_cas value=0 savecurrent=false}
C {lab_pin.sym} 4700 2870 0 1 {name=p300 lab=out1_p_gate_w4p8_cas}
C {lab_pin.sym} 4700 2930 0 1 {name=p301 lab=hold_p_gate_w4p8_cas}
C {vcvs.sym} 4700 3050 0 0 {name=Eout1_p_gate_w4p8_cas value=1}
C {lab_pin.sym} 4700 3020 0 1 {name=p302 lab=hold_p_gate_w4p8_cas}
C {lab_pin.sym} 4700 3080 0 1 {name=p303 lab=0}
C {lab_pin.sym} 4660 3030 0 0 {name=p304 lab=in_p_gate_w4p8_cas}
C {lab_pin.sym} 4660 3070 0 0 {name=p305 lab=0}
T {Each gate-input device is driven from a kit device of its
own total size in the fingers that the cell draws, one
instance a finger, diode-connected. The kit models W=40 nf=8 1 to 2 % away from eight
5 um fingers at the skewed corners, so nf would not compare
the drawing. Each cascoded stack copies a kit stack of the
OTA's two devices, wired as in the OTA, with its output at the
kit stack's top drain. The 4.8/1.5 replica's cascode gates
are on 0 V, fully on.} -200 3200 0 0 0.3 0.3 {}
C {code_shown.sym} -200 3400 0 0 {name=kit_devices only_toplevel=true value="
XMdiode_n_gate_w40_1 in_n_gate_w40 in_n_gate_w40 0 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=1
XMdiode_n_gate_w40_2 in_n_gate_w40 in_n_gate_w40 0 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=1
XMdiode_n_gate_w40_3 in_n_gate_w40 in_n_gate_w40 0 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=1
XMdiode_n_gate_w40_4 in_n_gate_w40 in_n_gate_w40 0 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=1
XMdiode_n_gate_w40_5 in_n_gate_w40 in_n_gate_w40 0 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=1
XMdiode_n_gate_w40_6 in_n_gate_w40 in_n_gate_w40 0 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=1
XMdiode_n_gate_w40_7 in_n_gate_w40 in_n_gate_w40 0 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=1
XMdiode_n_gate_w40_8 in_n_gate_w40 in_n_gate_w40 0 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=1
XMdiode_n_gate_w80_1 in_n_gate_w80 in_n_gate_w80 0 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=1
XMdiode_n_gate_w80_2 in_n_gate_w80 in_n_gate_w80 0 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=1
XMdiode_n_gate_w80_3 in_n_gate_w80 in_n_gate_w80 0 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=1
XMdiode_n_gate_w80_4 in_n_gate_w80 in_n_gate_w80 0 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=1
XMdiode_n_gate_w80_5 in_n_gate_w80 in_n_gate_w80 0 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=1
XMdiode_n_gate_w80_6 in_n_gate_w80 in_n_gate_w80 0 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=1
XMdiode_n_gate_w80_7 in_n_gate_w80 in_n_gate_w80 0 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=1
XMdiode_n_gate_w80_8 in_n_gate_w80 in_n_gate_w80 0 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=1
XMdiode_n_gate_w80_9 in_n_gate_w80 in_n_gate_w80 0 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=1
XMdiode_n_gate_w80_10 in_n_gate_w80 in_n_gate_w80 0 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=1
XMdiode_n_gate_w80_11 in_n_gate_w80 in_n_gate_w80 0 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=1
XMdiode_n_gate_w80_12 in_n_gate_w80 in_n_gate_w80 0 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=1
XMdiode_n_gate_w80_13 in_n_gate_w80 in_n_gate_w80 0 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=1
XMdiode_n_gate_w80_14 in_n_gate_w80 in_n_gate_w80 0 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=1
XMdiode_n_gate_w80_15 in_n_gate_w80 in_n_gate_w80 0 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=1
XMdiode_n_gate_w80_16 in_n_gate_w80 in_n_gate_w80 0 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=1
XMdiode_n_gate_1 in_n_gate_1 in_n_gate_1 0 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMdiode_n_gate_2 in_n_gate_2 in_n_gate_2 0 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMN1_nvt_gate_cas in_nvt_gate_cas in_nvt_gate_cas mid_nvt_gate_cas 0 sky130_fd_pr__nfet_03v3_nvt W=0.42 L=0.9
XMN2_nvt_gate_cas mid_nvt_gate_cas in_nvt_gate_cas 0 0 sky130_fd_pr__nfet_03v3_nvt W=0.42 L=0.9
XMdiode_p_gate_w0p65 in_p_gate_w0p65 in_p_gate_w0p65 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.65 L=1.5
XMdiode_p_gate_w8_1 in_p_gate_w8 in_p_gate_w8 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1
XMdiode_p_gate_w8_2 in_p_gate_w8 in_p_gate_w8 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1
XMRC_p_gate_w4p8_cas in_p_gate_w4p8_cas 0 mid_p_gate_w4p8_cas vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5
XMRL_p_gate_w4p8_cas mid_p_gate_w4p8_cas in_p_gate_w4p8_cas vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4.8 L=1.5
"}
C {code_shown.sym} -420 320 0 0 {name=control only_toplevel=true value="
* Each servoed stack starts on its strong side, so that Newton comes down
* to the bias instead of circling: the diode above the largest VGS it
* needs, the midpoints at the target and the cascodes fully on. A native
* midpoint starts 50 uV under its target, which starts its servo at 0.5 V.
* A weak start can also settle a PMOS diode on a false root far below
* ground, so each cascoded ratio is printed only when its diode voltage
* lies between 0 and VDD.

* PMOS loads, diodes up to 825 mV
.nodeset v(in_p_w6p4_l1p5_cas)=\{vdd - 0.85\} v(in_mid_p_w6p4_l1p5_cas)=\{vdd - 0.17\} v(out1_mid_p_w6p4_l1p5_cas)=\{vdd - 0.17\}
.nodeset v(in_p_w9p6_l1p5_cas)=\{vdd - 0.85\} v(in_mid_p_w9p6_l1p5_cas)=\{vdd - 0.17\} v(out1_mid_p_w9p6_l1p5_cas)=\{vdd - 0.17\}

* native-cascoded mirrors, diodes up to 597 mV
.nodeset v(in_n_w18_l3_cas)=0.65 v(in_mid_n_w18_l3_cas)=0.13995 v(out1_mid_n_w18_l3_cas)=0.14
.nodeset v(in_n_w18_l3_cas20)=0.65 v(in_mid_n_w18_l3_cas20)=0.13995 v(out1_mid_n_w18_l3_cas20)=0.14

* replica stack, up to 803 mV
.nodeset v(in_p_gate_w4p8_cas)=\{vdd - 0.85\}

* At the default reltol each servoed cascode gate ends up to 1 mV from
* its solution, depending on Newton's path, and the printed cascode
* gate-source voltages move with it.
.option reltol=1e-4
.control
op
let ratio_p_w6p4_l1p5 = i(Vout1_p_w6p4_l1p5) / 2e-6
print ratio_p_w6p4_l1p5
let copy_error_p_w6p4_l1p5_pct = (ratio_p_w6p4_l1p5 / 4 - 1) * 100
print copy_error_p_w6p4_l1p5_pct
let vgs_p_w6p4_l1p5_mv = (v(vdd) - v(in_p_w6p4_l1p5)) * 1000
print vgs_p_w6p4_l1p5_mv
let ratio_p_w2_l0p5 = i(Vout1_p_w2_l0p5) / 1e-6
print ratio_p_w2_l0p5
let vgs_p_w2_l0p5_mv = (v(vdd) - v(in_p_w2_l0p5)) * 1000
print vgs_p_w2_l0p5_mv
let ratio_n_w18_l3 = i(Vout1_n_w18_l3) / 8e-6
print ratio_n_w18_l3
let copy_error_n_w18_l3_pct = (ratio_n_w18_l3 - 1) * 100
print copy_error_n_w18_l3_pct
let vgs_n_w18_l3_mv = v(in_n_w18_l3) * 1000
print vgs_n_w18_l3_mv
let ratio_n_w2_l2 = i(Vout1_n_w2_l2) / 1e-6
print ratio_n_w2_l2
let vgs_n_w2_l2_mv = v(in_n_w2_l2) * 1000
print vgs_n_w2_l2_mv
let ratio_n_w2_l1_1 = i(Vout1_n_w2_l1) / 1e-6
print ratio_n_w2_l1_1
let ratio_n_w2_l1_2 = i(Vout2_n_w2_l1) / 1e-6
print ratio_n_w2_l1_2
let vgs_n_w2_l1_mv = v(in_n_w2_l1) * 1000
print vgs_n_w2_l1_mv
let ratio_n_gate_4 = i(Vout1_n_gate_4) / 1e-6
print ratio_n_gate_4
let vgs_p_w6p4_l1p5_cas_mv = (v(vdd) - v(in_p_w6p4_l1p5_cas)) * 1000
print vgs_p_w6p4_l1p5_cas_mv
if vgs_p_w6p4_l1p5_cas_mv > 0 & vgs_p_w6p4_l1p5_cas_mv < v(vdd) * 1000
  let ratio_p_w6p4_l1p5_cas = i(Vout1_p_w6p4_l1p5_cas) / 2e-6
  print ratio_p_w6p4_l1p5_cas
  let copy_error_p_w6p4_l1p5_cas_pct = (ratio_p_w6p4_l1p5_cas / 4 - 1) * 100
  print copy_error_p_w6p4_l1p5_cas_pct
end
let vgs_casc_p_w6p4_l1p5_cas_mv = (v(in_mid_p_w6p4_l1p5_cas) - v(casc_p_w6p4_l1p5_cas)) * 1000
print vgs_casc_p_w6p4_l1p5_cas_mv
let vgs_n_w18_l3_cas_mv = v(in_n_w18_l3_cas) * 1000
print vgs_n_w18_l3_cas_mv
if vgs_n_w18_l3_cas_mv > 0 & vgs_n_w18_l3_cas_mv < v(vdd) * 1000
  let ratio_n_w18_l3_cas = i(Vout1_n_w18_l3_cas) / 8e-6
  print ratio_n_w18_l3_cas
  let copy_error_n_w18_l3_cas_pct = (ratio_n_w18_l3_cas - 1) * 100
  print copy_error_n_w18_l3_cas_pct
end
let vgs_casc_n_w18_l3_cas_mv = (v(casc_n_w18_l3_cas) - v(in_mid_n_w18_l3_cas)) * 1000
print vgs_casc_n_w18_l3_cas_mv
let ratio_n_bias_1 = i(Vout1_n_bias) / 1e-6
print ratio_n_bias_1
let ratio_n_bias_2 = i(Vout2_n_bias) / 1e-6
print ratio_n_bias_2
let ratio_n_bias_3 = i(Vout3_n_bias) / 1e-6
print ratio_n_bias_3
let ratio_n_bias_4 = i(Vout4_n_bias) / 1e-6
print ratio_n_bias_4
let vgs_n_bias_mv = v(in_n_bias) * 1000
print vgs_n_bias_mv
let ratio_p_bias_1 = i(Vout1_p_bias) / 1e-6
print ratio_p_bias_1
let ratio_p_bias_2 = i(Vout2_p_bias) / 1e-6
print ratio_p_bias_2
let ratio_p_bias_3 = i(Vout3_p_bias) / 1e-6
print ratio_p_bias_3
let vgs_p_bias_mv = (v(vdd) - v(in_p_bias)) * 1000
print vgs_p_bias_mv
let ratio_p_servo = i(Vout1_p_servo) / 0.5e-6
print ratio_p_servo
let vgs_p_servo_mv = (v(vdd) - v(in_p_servo)) * 1000
print vgs_p_servo_mv
let ratio_n_gate_w40 = i(Vout1_n_gate_w40) / 1e-6
print ratio_n_gate_w40
let ratio_n_gate_w80 = i(Vout1_n_gate_w80) / 2e-6
print ratio_n_gate_w80
let ratio_n_gate_1 = i(Vout1_n_gate_1) / 1e-6
print ratio_n_gate_1
let ratio_n_gate_2 = i(Vout1_n_gate_2) / 1e-6
print ratio_n_gate_2
let ratio_nvt_gate_cas = i(Vout1_nvt_gate_cas) / 1e-6
print ratio_nvt_gate_cas
let ratio_p_gate_w0p65 = i(Vout1_p_gate_w0p65) / 1e-6
print ratio_p_gate_w0p65
let ratio_p_gate_w8 = i(Vout1_p_gate_w8) / 1e-6
print ratio_p_gate_w8
let ratio_p_gate_w4p8_cas = i(Vout1_p_gate_w4p8_cas) / 1e-6
print ratio_p_gate_w4p8_cas
let vgs_p_w9p6_l1p5_cas_mv = (v(vdd) - v(in_p_w9p6_l1p5_cas)) * 1000
print vgs_p_w9p6_l1p5_cas_mv
if vgs_p_w9p6_l1p5_cas_mv > 0 & vgs_p_w9p6_l1p5_cas_mv < v(vdd) * 1000
  let ratio_p_w9p6_l1p5_cas = i(Vout1_p_w9p6_l1p5_cas) / 2e-6
  print ratio_p_w9p6_l1p5_cas
end
let vgs_casc_p_w9p6_l1p5_cas_mv = (v(in_mid_p_w9p6_l1p5_cas) - v(casc_p_w9p6_l1p5_cas)) * 1000
print vgs_casc_p_w9p6_l1p5_cas_mv
let vgs_n_w18_l3_cas20_mv = v(in_n_w18_l3_cas20) * 1000
print vgs_n_w18_l3_cas20_mv
if vgs_n_w18_l3_cas20_mv > 0 & vgs_n_w18_l3_cas20_mv < v(vdd) * 1000
  let ratio_n_w18_l3_cas20 = i(Vout1_n_w18_l3_cas20) / 8e-6
  print ratio_n_w18_l3_cas20
end
let vgs_casc_n_w18_l3_cas20_mv = (v(casc_n_w18_l3_cas20) - v(in_mid_n_w18_l3_cas20)) * 1000
print vgs_casc_n_w18_l3_cas20_mv

* small-signal conductance of each diode, over 0.99 to 1.01 times its reference
dc Iref_p_w6p4_l1p5 1.98e-06 2.02e-06 2e-08
let gdiode_p_w6p4_l1p5_us = 4e-08 / (v(in_p_w6p4_l1p5)[0] - v(in_p_w6p4_l1p5)[2]) * 1e6
print gdiode_p_w6p4_l1p5_us
dc Iref_p_w2_l0p5 9.9e-07 1.01e-06 1e-08
let gdiode_p_w2_l0p5_us = 2e-08 / (v(in_p_w2_l0p5)[0] - v(in_p_w2_l0p5)[2]) * 1e6
print gdiode_p_w2_l0p5_us
dc Iref_n_w18_l3 7.92e-06 8.08e-06 8e-08
let gdiode_n_w18_l3_us = 1.6e-07 / (v(in_n_w18_l3)[2] - v(in_n_w18_l3)[0]) * 1e6
print gdiode_n_w18_l3_us
dc Iref_n_w2_l2 9.9e-07 1.01e-06 1e-08
let gdiode_n_w2_l2_us = 2e-08 / (v(in_n_w2_l2)[2] - v(in_n_w2_l2)[0]) * 1e6
print gdiode_n_w2_l2_us
dc Iref_n_w2_l1 9.9e-07 1.01e-06 1e-08
let gdiode_n_w2_l1_us = 2e-08 / (v(in_n_w2_l1)[2] - v(in_n_w2_l1)[0]) * 1e6
print gdiode_n_w2_l1_us
.endc
"}
