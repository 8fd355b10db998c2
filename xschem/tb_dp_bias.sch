v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -100 0 -140 0 {lab=ga}
N 100 0 140 0 {lab=gb}
N -20 80 -20 120 {lab=da}
N 20 80 20 120 {lab=db}
N 0 -80 0 -120 {lab=s}
N 0 -180 0 -200 {lab=vdd}
N 60 -80 60 -120 {lab=vdd}
N -300 270 -300 240 {lab=vdd}
N -300 330 -300 360 {lab=0}
N -180 270 -180 240 {lab=da}
N -180 330 -180 360 {lab=0}
N -60 270 -60 240 {lab=db}
N -60 330 -60 360 {lab=0}
N 60 270 60 240 {lab=ga}
N 60 330 60 360 {lab=0}
N 180 270 180 240 {lab=gb}
N 180 330 180 360 {lab=0}
C {diffpair.sym} 0 0 0 0 {name=XDUT cell=diffpair_p_w6_l1p5_nf8}
C {vsource.sym} -300 300 0 0 {name=Vsup value=\{vdd\} savecurrent=false}
C {isource.sym} 0 -150 0 0 {name=Itail value=2u}
C {vsource.sym} -180 300 0 0 {name=Vda value=0 savecurrent=false}
C {vsource.sym} -60 300 0 0 {name=Vdb value=0 savecurrent=false}
C {vsource.sym} 60 300 0 0 {name=Vga value=0.2 savecurrent=false}
C {vsource.sym} 180 300 0 0 {name=Vgb value=0.2 savecurrent=false}
C {lab_pin.sym} -140 0 0 0 {name=p1 lab=ga}
C {lab_pin.sym} 140 0 0 1 {name=p2 lab=gb}
C {lab_pin.sym} -20 120 0 0 {name=p3 lab=da}
C {lab_pin.sym} 20 120 0 1 {name=p4 lab=db}
C {lab_pin.sym} 0 -120 0 0 {name=p5 lab=s}
C {lab_pin.sym} 0 -200 0 0 {name=p6 lab=vdd}
C {lab_pin.sym} 60 -120 0 1 {name=p7 lab=vdd}
C {lab_pin.sym} -300 240 0 0 {name=p8 lab=vdd}
C {lab_pin.sym} -180 240 0 0 {name=p9 lab=da}
C {lab_pin.sym} -60 240 0 0 {name=p10 lab=db}
C {lab_pin.sym} 60 240 0 0 {name=p11 lab=ga}
C {lab_pin.sym} 180 240 0 0 {name=p12 lab=gb}
C {gnd.sym} -300 360 0 0 {name=l1 lab=0}
C {gnd.sym} -180 360 0 0 {name=l2 lab=0}
C {gnd.sym} -60 360 0 0 {name=l3 lab=0}
C {gnd.sym} 60 360 0 0 {name=l4 lab=0}
C {gnd.sym} 180 360 0 0 {name=l5 lab=0}
C {code_shown.sym} -320 420 0 0 {name=control only_toplevel=true value="
.control
dc Vgb 0.199 0.201 0.0005
let idiff = i(Vda) - i(Vdb)
let gm = deriv(idiff)
let gm_us = abs(gm[2]) * 1e6
let vsg_mv = (v(s)[2] - 0.2) * 1000
print gm_us vsg_mv
.endc
"}
