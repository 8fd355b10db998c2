v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -400 300 0 0 {name=Vsup value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -400 270 0 0 {name=p1 lab=vdd}
C {gnd.sym} -400 330 0 0 {name=l1 lab=0}
C {vsource.sym} -400 500 0 0 {name=Vcmp value=0.2 savecurrent=false}
C {lab_pin.sym} -400 470 0 0 {name=p2 lab=cmp}
C {gnd.sym} -400 530 0 0 {name=l2 lab=0}
C {vsource.sym} -300 500 0 0 {name=Vcmn value=\{vdd-0.2\} savecurrent=false}
C {lab_pin.sym} -300 470 0 0 {name=p3 lab=cmn}
C {gnd.sym} -300 530 0 0 {name=l3 lab=0}
C {diffpair.sym} 0 0 0 0 {name=Xp_w6 cell=diffpair_p_w6_l1p5_nf8}
C {lab_pin.sym} -100 0 0 0 {name=p4 lab=ga_p_w6}
C {lab_pin.sym} 100 0 0 1 {name=p5 lab=gb_p_w6}
C {lab_pin.sym} -20 80 0 0 {name=p6 lab=da_p_w6}
C {lab_pin.sym} 20 80 0 1 {name=p7 lab=db_p_w6}
C {lab_pin.sym} 0 -80 0 0 {name=p8 lab=s_p_w6}
C {lab_pin.sym} 60 -80 0 1 {name=p9 lab=vdd}
C {isource.sym} 0 -200 0 0 {name=Itail_p_w6 value=2u}
C {lab_pin.sym} 0 -230 0 0 {name=p10 lab=vdd}
C {lab_pin.sym} 0 -170 0 0 {name=p11 lab=s_p_w6}
C {vsource.sym} -150 300 0 0 {name=Vda_p_w6 value=0 savecurrent=false}
C {lab_pin.sym} -150 270 0 0 {name=p12 lab=da_p_w6}
C {gnd.sym} -150 330 0 0 {name=l4 lab=0}
C {vsource.sym} -50 300 0 0 {name=Vdb_p_w6 value=0 savecurrent=false}
C {lab_pin.sym} -50 270 0 0 {name=p13 lab=db_p_w6}
C {gnd.sym} -50 330 0 0 {name=l5 lab=0}
C {vsource.sym} 50 300 0 0 {name=Vga_p_w6 value=0 savecurrent=false}
C {lab_pin.sym} 50 270 0 0 {name=p14 lab=ga_p_w6}
C {lab_pin.sym} 50 330 0 0 {name=p15 lab=cmp}
C {vsource.sym} 150 300 0 0 {name=Vgb_p_w6 value=0 savecurrent=false}
C {lab_pin.sym} 150 270 0 0 {name=p16 lab=gb_p_w6}
C {lab_pin.sym} 150 330 0 0 {name=p17 lab=cmp}
C {diffpair.sym} 600 0 0 0 {name=Xp_w2 cell=diffpair_p_w2_l0p5_nf4}
C {lab_pin.sym} 500 0 0 0 {name=p18 lab=ga_p_w2}
C {lab_pin.sym} 700 0 0 1 {name=p19 lab=gb_p_w2}
C {lab_pin.sym} 580 80 0 0 {name=p20 lab=da_p_w2}
C {lab_pin.sym} 620 80 0 1 {name=p21 lab=db_p_w2}
C {lab_pin.sym} 600 -80 0 0 {name=p22 lab=s_p_w2}
C {lab_pin.sym} 660 -80 0 1 {name=p23 lab=vdd}
C {isource.sym} 600 -200 0 0 {name=Itail_p_w2 value=2u}
C {lab_pin.sym} 600 -230 0 0 {name=p24 lab=vdd}
C {lab_pin.sym} 600 -170 0 0 {name=p25 lab=s_p_w2}
C {vsource.sym} 450 300 0 0 {name=Vda_p_w2 value=0 savecurrent=false}
C {lab_pin.sym} 450 270 0 0 {name=p26 lab=da_p_w2}
C {gnd.sym} 450 330 0 0 {name=l6 lab=0}
C {vsource.sym} 550 300 0 0 {name=Vdb_p_w2 value=0 savecurrent=false}
C {lab_pin.sym} 550 270 0 0 {name=p27 lab=db_p_w2}
C {gnd.sym} 550 330 0 0 {name=l7 lab=0}
C {vsource.sym} 650 300 0 0 {name=Vga_p_w2 value=0 savecurrent=false}
C {lab_pin.sym} 650 270 0 0 {name=p28 lab=ga_p_w2}
C {lab_pin.sym} 650 330 0 0 {name=p29 lab=cmp}
C {vsource.sym} 750 300 0 0 {name=Vgb_p_w2 value=0 savecurrent=false}
C {lab_pin.sym} 750 270 0 0 {name=p30 lab=gb_p_w2}
C {lab_pin.sym} 750 330 0 0 {name=p31 lab=cmp}
C {diffpair.sym} 1200 0 0 0 {name=Xn_w3 cell=diffpair_n_w3_l1_nf4}
C {lab_pin.sym} 1100 0 0 0 {name=p32 lab=ga_n_w3}
C {lab_pin.sym} 1300 0 0 1 {name=p33 lab=gb_n_w3}
C {lab_pin.sym} 1180 80 0 0 {name=p34 lab=da_n_w3}
C {lab_pin.sym} 1220 80 0 1 {name=p35 lab=db_n_w3}
C {lab_pin.sym} 1200 -80 0 0 {name=p36 lab=s_n_w3}
C {lab_pin.sym} 1260 -80 0 1 {name=p37 lab=0}
C {isource.sym} 1200 -200 0 0 {name=Itail_n_w3 value=2u}
C {lab_pin.sym} 1200 -230 0 0 {name=p38 lab=s_n_w3}
C {gnd.sym} 1200 -170 0 0 {name=l8 lab=0}
C {vsource.sym} 1050 300 0 0 {name=Vda_n_w3 value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 1050 270 0 0 {name=p39 lab=da_n_w3}
C {gnd.sym} 1050 330 0 0 {name=l9 lab=0}
C {vsource.sym} 1150 300 0 0 {name=Vdb_n_w3 value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 1150 270 0 0 {name=p40 lab=db_n_w3}
C {gnd.sym} 1150 330 0 0 {name=l10 lab=0}
C {vsource.sym} 1250 300 0 0 {name=Vga_n_w3 value=0 savecurrent=false}
C {lab_pin.sym} 1250 270 0 0 {name=p41 lab=ga_n_w3}
C {lab_pin.sym} 1250 330 0 0 {name=p42 lab=cmn}
C {vsource.sym} 1350 300 0 0 {name=Vgb_n_w3 value=0 savecurrent=false}
C {lab_pin.sym} 1350 270 0 0 {name=p43 lab=gb_n_w3}
C {lab_pin.sym} 1350 330 0 0 {name=p44 lab=cmn}
C {diffpair.sym} 1800 0 0 0 {name=Xn_w5 cell=diffpair_n_w5_l1_nf16}
C {lab_pin.sym} 1700 0 0 0 {name=p45 lab=ga_n_w5}
C {lab_pin.sym} 1900 0 0 1 {name=p46 lab=gb_n_w5}
C {lab_pin.sym} 1780 80 0 0 {name=p47 lab=da_n_w5}
C {lab_pin.sym} 1820 80 0 1 {name=p48 lab=db_n_w5}
C {lab_pin.sym} 1800 -80 0 0 {name=p49 lab=s_n_w5}
C {lab_pin.sym} 1860 -80 0 1 {name=p50 lab=0}
C {isource.sym} 1800 -200 0 0 {name=Itail_n_w5 value=2u}
C {lab_pin.sym} 1800 -230 0 0 {name=p51 lab=s_n_w5}
C {gnd.sym} 1800 -170 0 0 {name=l52 lab=0}
C {vsource.sym} 1650 300 0 0 {name=Vda_n_w5 value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 1650 270 0 0 {name=p53 lab=da_n_w5}
C {gnd.sym} 1650 330 0 0 {name=l54 lab=0}
C {vsource.sym} 1750 300 0 0 {name=Vdb_n_w5 value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 1750 270 0 0 {name=p55 lab=db_n_w5}
C {gnd.sym} 1750 330 0 0 {name=l56 lab=0}
C {vsource.sym} 1850 300 0 0 {name=Vga_n_w5 value=0 savecurrent=false}
C {lab_pin.sym} 1850 270 0 0 {name=p57 lab=ga_n_w5}
C {lab_pin.sym} 1850 330 0 0 {name=p58 lab=cmn}
C {vsource.sym} 1950 300 0 0 {name=Vgb_n_w5 value=0 savecurrent=false}
C {lab_pin.sym} 1950 270 0 0 {name=p59 lab=gb_n_w5}
C {lab_pin.sym} 1950 330 0 0 {name=p60 lab=cmn}
C {diffpair.sym} 2400 0 0 0 {name=Xn_w0p42 cell=diffpair_n_w0p42_l8_nf1}
C {lab_pin.sym} 2300 0 0 0 {name=p61 lab=ga_n_w0p42}
C {lab_pin.sym} 2500 0 0 1 {name=p62 lab=gb_n_w0p42}
C {lab_pin.sym} 2380 80 0 0 {name=p63 lab=da_n_w0p42}
C {lab_pin.sym} 2420 80 0 1 {name=p64 lab=db_n_w0p42}
C {lab_pin.sym} 2400 -80 0 0 {name=p65 lab=s_n_w0p42}
C {lab_pin.sym} 2460 -80 0 1 {name=p66 lab=0}
C {isource.sym} 2400 -200 0 0 {name=Itail_n_w0p42 value=1u}
C {lab_pin.sym} 2400 -230 0 0 {name=p67 lab=s_n_w0p42}
C {gnd.sym} 2400 -170 0 0 {name=l68 lab=0}
C {vsource.sym} 2250 300 0 0 {name=Vda_n_w0p42 value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 2250 270 0 0 {name=p69 lab=da_n_w0p42}
C {gnd.sym} 2250 330 0 0 {name=l70 lab=0}
C {vsource.sym} 2350 300 0 0 {name=Vdb_n_w0p42 value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 2350 270 0 0 {name=p71 lab=db_n_w0p42}
C {gnd.sym} 2350 330 0 0 {name=l72 lab=0}
C {vsource.sym} 2450 300 0 0 {name=Vga_n_w0p42 value=0 savecurrent=false}
C {lab_pin.sym} 2450 270 0 0 {name=p73 lab=ga_n_w0p42}
C {lab_pin.sym} 2450 330 0 0 {name=p74 lab=cmn}
C {vsource.sym} 2550 300 0 0 {name=Vgb_n_w0p42 value=0 savecurrent=false}
C {lab_pin.sym} 2550 270 0 0 {name=p75 lab=gb_n_w0p42}
C {lab_pin.sym} 2550 330 0 0 {name=p76 lab=cmn}
C {code_shown.sym} -420 620 0 0 {name=control only_toplevel=true value="
.control
dc Vgb_p_w6 -0.06 0.06 0.0001
let idiff_p_w6 = i(Vda_p_w6) - i(Vdb_p_w6)
meas dc bal_p_w6 when idiff_p_w6=0
let vos_p_w6_mv = bal_p_w6 * 1000
print vos_p_w6_mv
dc Vgb_p_w2 -0.06 0.06 0.0001
let idiff_p_w2 = i(Vda_p_w2) - i(Vdb_p_w2)
meas dc bal_p_w2 when idiff_p_w2=0
let vos_p_w2_mv = bal_p_w2 * 1000
print vos_p_w2_mv
dc Vgb_n_w3 -0.06 0.06 0.0001
let idiff_n_w3 = i(Vda_n_w3) - i(Vdb_n_w3)
meas dc bal_n_w3 when idiff_n_w3=0
let vos_n_w3_mv = bal_n_w3 * 1000
print vos_n_w3_mv
dc Vgb_n_w5 -0.06 0.06 0.0001
let idiff_n_w5 = i(Vda_n_w5) - i(Vdb_n_w5)
meas dc bal_n_w5 when idiff_n_w5=0
let vos_n_w5_mv = bal_n_w5 * 1000
print vos_n_w5_mv
dc Vgb_n_w0p42 -0.06 0.06 0.0001
let idiff_n_w0p42 = i(Vda_n_w0p42) - i(Vdb_n_w0p42)
meas dc bal_n_w0p42 when idiff_n_w0p42=0
let vos_n_w0p42_mv = bal_n_w0p42 * 1000
print vos_n_w0p42_mv

dc Vgb_p_w6 -0.001 0.001 0.0005
let idiff_p_w6 = i(Vda_p_w6) - i(Vdb_p_w6)
let gm_p_w6_us = abs(deriv(idiff_p_w6)[2]) * 1e6
let vsg_p_w6_mv = (v(s_p_w6)[2] - v(ga_p_w6)[2]) * 1000
print gm_p_w6_us vsg_p_w6_mv
dc Vgb_p_w2 -0.001 0.001 0.0005
let idiff_p_w2 = i(Vda_p_w2) - i(Vdb_p_w2)
let gm_p_w2_us = abs(deriv(idiff_p_w2)[2]) * 1e6
let vsg_p_w2_mv = (v(s_p_w2)[2] - v(ga_p_w2)[2]) * 1000
print gm_p_w2_us vsg_p_w2_mv
dc Vgb_n_w3 -0.001 0.001 0.0005
let idiff_n_w3 = i(Vda_n_w3) - i(Vdb_n_w3)
let gm_n_w3_us = abs(deriv(idiff_n_w3)[2]) * 1e6
let vgs_n_w3_mv = (v(ga_n_w3)[2] - v(s_n_w3)[2]) * 1000
print gm_n_w3_us vgs_n_w3_mv
dc Vgb_n_w5 -0.001 0.001 0.0005
let idiff_n_w5 = i(Vda_n_w5) - i(Vdb_n_w5)
let gm_n_w5_us = abs(deriv(idiff_n_w5)[2]) * 1e6
let vgs_n_w5_mv = (v(ga_n_w5)[2] - v(s_n_w5)[2]) * 1000
print gm_n_w5_us vgs_n_w5_mv
dc Vgb_n_w0p42 -0.001 0.001 0.0005
let idiff_n_w0p42 = i(Vda_n_w0p42) - i(Vdb_n_w0p42)
let gm_n_w0p42_us = abs(deriv(idiff_n_w0p42)[2]) * 1e6
let vgs_n_w0p42_mv = (v(ga_n_w0p42)[2] - v(s_n_w0p42)[2]) * 1000
print gm_n_w0p42_us vgs_n_w0p42_mv
.endc
"}
