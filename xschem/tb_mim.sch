v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {mim_array.sym} 0 0 0 0 {name=X2x2 cell=mim_2x2_w5_l5}
C {lab_pin.sym} 0 -60 0 0 {name=p1 lab=top_2x2}
C {vsource.sym} -200 -140 0 0 {name=Vtop_2x2 value=0 savecurrent=false}
C {lab_pin.sym} -200 -170 0 0 {name=p2 lab=top_2x2}
C {gnd.sym} -200 -110 0 0 {name=l3 lab=0}
C {lab_pin.sym} 0 60 0 0 {name=p4 lab=bottom_2x2}
C {vsource.sym} -200 140 0 0 {name=Vbottom_2x2 value="0 AC 1" savecurrent=false}
C {lab_pin.sym} -200 110 0 0 {name=p5 lab=bottom_2x2}
C {gnd.sym} -200 170 0 0 {name=l6 lab=0}
C {mim_array2.sym} 700 0 0 0 {name=X4x4 cell=mim_4x4_ab_w5_l5}
C {lab_pin.sym} 660 -60 0 0 {name=p7 lab=top_4x4_a}
C {vsource.sym} 500 -140 0 0 {name=Vtop_4x4_a value=0 savecurrent=false}
C {lab_pin.sym} 500 -170 0 0 {name=p8 lab=top_4x4_a}
C {gnd.sym} 500 -110 0 0 {name=l9 lab=0}
C {lab_pin.sym} 740 -60 0 0 {name=p10 lab=top_4x4_b}
C {vsource.sym} 900 -140 0 0 {name=Vtop_4x4_b value=0 savecurrent=false}
C {lab_pin.sym} 900 -170 0 0 {name=p11 lab=top_4x4_b}
C {gnd.sym} 900 -110 0 0 {name=l12 lab=0}
C {lab_pin.sym} 700 60 0 0 {name=p13 lab=bottom_4x4}
C {vsource.sym} 500 140 0 0 {name=Vbottom_4x4 value="0 AC 1" savecurrent=false}
C {lab_pin.sym} 500 110 0 0 {name=p14 lab=bottom_4x4}
C {gnd.sym} 500 170 0 0 {name=l15 lab=0}
C {mim_array.sym} 1400 0 0 0 {name=X6x6 cell=mim_6x6_w6p5_l6p5}
C {lab_pin.sym} 1400 -60 0 0 {name=p16 lab=top_6x6}
C {vsource.sym} 1200 -140 0 0 {name=Vtop_6x6 value=0 savecurrent=false}
C {lab_pin.sym} 1200 -170 0 0 {name=p17 lab=top_6x6}
C {gnd.sym} 1200 -110 0 0 {name=l18 lab=0}
C {lab_pin.sym} 1400 60 0 0 {name=p19 lab=bottom_6x6}
C {vsource.sym} 1200 140 0 0 {name=Vbottom_6x6 value="0 AC 1" savecurrent=false}
C {lab_pin.sym} 1200 110 0 0 {name=p20 lab=bottom_6x6}
C {gnd.sym} 1200 170 0 0 {name=l21 lab=0}
C {mim_array.sym} 2100 0 0 0 {name=X4x6 cell=mim_4x6_w6p5_l6p5}
C {lab_pin.sym} 2100 -60 0 0 {name=p22 lab=top_4x6}
C {vsource.sym} 1900 -140 0 0 {name=Vtop_4x6 value=0 savecurrent=false}
C {lab_pin.sym} 1900 -170 0 0 {name=p23 lab=top_4x6}
C {gnd.sym} 1900 -110 0 0 {name=l24 lab=0}
C {lab_pin.sym} 2100 60 0 0 {name=p25 lab=bottom_4x6}
C {vsource.sym} 1900 140 0 0 {name=Vbottom_4x6 value="0 AC 1" savecurrent=false}
C {lab_pin.sym} 1900 110 0 0 {name=p26 lab=bottom_4x6}
C {gnd.sym} 1900 170 0 0 {name=l27 lab=0}
C {mim_array.sym} 2800 0 0 0 {name=X5x8 cell=mim_5x8_w6p5_l6p5_bare}
C {lab_pin.sym} 2800 -60 0 0 {name=p28 lab=top_5x8}
C {vsource.sym} 2600 -140 0 0 {name=Vtop_5x8 value=0 savecurrent=false}
C {lab_pin.sym} 2600 -170 0 0 {name=p29 lab=top_5x8}
C {gnd.sym} 2600 -110 0 0 {name=l30 lab=0}
C {lab_pin.sym} 2800 60 0 0 {name=p31 lab=bottom_5x8}
C {vsource.sym} 2600 140 0 0 {name=Vbottom_5x8 value="0 AC 1" savecurrent=false}
C {lab_pin.sym} 2600 110 0 0 {name=p32 lab=bottom_5x8}
C {gnd.sym} 2600 170 0 0 {name=l33 lab=0}
C {code_shown.sym} -420 320 0 0 {name=control only_toplevel=true value="
.control
ac lin 1 1e6 1e6
let c_2x2_pf = abs(i(Vtop_2x2)) / (2 * pi * 1e6) * 1e12
print c_2x2_pf
let c_4x4_a_pf = abs(i(Vtop_4x4_a)) / (2 * pi * 1e6) * 1e12
print c_4x4_a_pf
let c_4x4_b_pf = abs(i(Vtop_4x4_b)) / (2 * pi * 1e6) * 1e12
print c_4x4_b_pf
let mismatch_4x4_pct = 200 * (c_4x4_a_pf - c_4x4_b_pf) / (c_4x4_a_pf + c_4x4_b_pf)
print mismatch_4x4_pct
let c_6x6_pf = abs(i(Vtop_6x6)) / (2 * pi * 1e6) * 1e12
print c_6x6_pf
let c_4x6_pf = abs(i(Vtop_4x6)) / (2 * pi * 1e6) * 1e12
print c_4x6_pf
let c_5x8_pf = abs(i(Vtop_5x8)) / (2 * pi * 1e6) * 1e12
print c_5x8_pf
.endc
"}
