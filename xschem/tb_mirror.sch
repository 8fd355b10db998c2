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
C {code_shown.sym} -420 320 0 0 {name=control only_toplevel=true value="
* Newton can settle a servoed cascoded diode on a false root with in far
* beyond the rails, so in starts near its real level and each cascoded
* ratio is printed only when its diode voltage lies between 0 and VDD.
.nodeset v(in_p_w6p4_l1p5_cas)=\{vdd - 0.55\}
.nodeset v(in_n_w18_l3_cas)=0.5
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
