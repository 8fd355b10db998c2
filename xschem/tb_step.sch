v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Unity-gain buffer in the static mode, a 20 mV step on inp from the block's own vcm} -400 -400 0 0 0.4 0.4 {}
C {chopper_ota.sym} 300 0 0 0 {name=Xdut}
C {lab_pin.sym} 180 -150 0 0 {name=p1 lab=vdd}
C {lab_pin.sym} 180 -110 0 0 {name=p2 lab=0}
C {lab_pin.sym} 180 -70 0 0 {name=p3 lab=inp}
C {lab_pin.sym} 180 -30 0 0 {name=p4 lab=out}
C {lab_pin.sym} 180 10 0 0 {name=p5 lab=ibias}
C {lab_pin.sym} 180 50 0 0 {name=p6 lab=vdd}
C {lab_pin.sym} 180 90 0 0 {name=p7 lab=0}
C {lab_pin.sym} 180 130 0 0 {name=p8 lab=0}
C {lab_pin.sym} 420 -150 0 1 {name=p9 lab=vcm}
C {lab_pin.sym} 420 -110 0 1 {name=p10 lab=out}
C {lab_pin.sym} 420 -70 0 1 {name=p11 lab=out1}
C {lab_pin.sym} 420 -30 0 1 {name=p12 lab=out2}
C {lab_pin.sym} 420 10 0 1 {name=p13 lab=vref}
C {lab_pin.sym} 420 50 0 1 {name=p14 lab=inj_pair}
C {lab_pin.sym} 420 90 0 1 {name=p15 lab=inj_mirror}
C {lab_pin.sym} 420 130 0 1 {name=p16 lab=tail}
C {lab_pin.sym} 180 170 0 0 {name=p30 lab=0}
C {lab_pin.sym} 180 210 0 0 {name=p31 lab=0}
C {lab_pin.sym} 420 170 0 1 {name=p32 lab=vcg}
C {vsource.sym} -300 0 0 0 {name=Vsup value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -300 -30 0 0 {name=p17 lab=vdd}
C {gnd.sym} -300 30 0 0 {name=l1 lab=0}
C {isource.sym} -150 0 0 0 {name=Ibias value=1u}
C {lab_pin.sym} -150 -30 0 0 {name=p18 lab=vdd}
C {lab_pin.sym} -150 30 0 0 {name=p19 lab=ibias}
C {vsource.sym} -300 200 0 0 {name=Vref value=\{vdd/2\} savecurrent=false}
C {lab_pin.sym} -300 170 0 0 {name=p20 lab=vref}
C {gnd.sym} -300 230 0 0 {name=l2 lab=0}
C {vcvs.sym} 100 200 0 0 {name=Einp value=1}
C {lab_pin.sym} 100 170 0 0 {name=p24 lab=inp_dc}
C {vsource.sym} 100 350 0 0 {name=Vstep value="pulse(0 0.02 1u 1n 1n 10u 20u)" savecurrent=false}
C {lab_pin.sym} 100 320 0 0 {name=p27 lab=inp}
C {lab_pin.sym} 100 380 0 0 {name=p28 lab=inp_dc}
C {gnd.sym} 100 230 0 0 {name=l4 lab=0}
C {lab_pin.sym} 60 180 0 0 {name=p25 lab=vcm}
C {lab_pin.sym} 60 220 0 0 {name=p26 lab=0}
C {capa.sym} 600 0 0 0 {name=Cload value=2p}
C {lab_pin.sym} 600 -30 0 0 {name=p29 lab=out}
C {gnd.sym} 600 30 0 0 {name=l5 lab=0}
C {code_shown.sym} -400 500 0 0 {name=control only_toplevel=false value="
.control
tran 2n 6u
let settled = v(out)[length(v(out)) - 1]
let start = v(out)[0]
let step = settled - start
meas tran peak max v(out) from=1u to=6u
let overshoot_pct = (peak - settled) / step * 100
print overshoot_pct
let step_mv = step * 1000
print step_mv
meas tran rise_10 when v(out)=start+0.1*step rise=1
meas tran rise_90 when v(out)=start+0.9*step rise=1
let rise_ns = (rise_90 - rise_10) * 1e9
print rise_ns
.endc
"}
