v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Open loop in the static mode, both inputs at the block's own vcm, 2 pF on out} -400 -400 0 0 0.4 0.4 {}
C {chopper_ota.sym} 300 0 0 0 {name=Xdut}
C {lab_pin.sym} 180 -150 0 0 {name=p1 lab=vdd}
C {lab_pin.sym} 180 -110 0 0 {name=p2 lab=0}
C {lab_pin.sym} 180 -70 0 0 {name=p3 lab=inp}
C {lab_pin.sym} 180 -30 0 0 {name=p4 lab=inn}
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
C {lab_pin.sym} 180 170 0 0 {name=p32 lab=0}
C {lab_pin.sym} 180 210 0 0 {name=p33 lab=0}
C {lab_pin.sym} 420 170 0 1 {name=p34 lab=vcg}
C {vsource.sym} -300 0 0 0 {name=Vsup value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -300 -30 0 0 {name=p17 lab=vdd}
C {gnd.sym} -300 30 0 0 {name=l1 lab=0}
C {isource.sym} -150 0 0 0 {name=Ibias value=1u}
C {lab_pin.sym} -150 -30 0 0 {name=p18 lab=vdd}
C {lab_pin.sym} -150 30 0 0 {name=p19 lab=ibias}
C {vsource.sym} -300 200 0 0 {name=Vref value=\{vdd/2\} savecurrent=false}
C {lab_pin.sym} -300 170 0 0 {name=p20 lab=vref}
C {gnd.sym} -300 230 0 0 {name=l2 lab=0}
C {vcvs.sym} -100 200 0 0 {name=Einn value=1}
C {lab_pin.sym} -100 170 0 0 {name=p21 lab=inn_dc}
C {gnd.sym} -100 230 0 0 {name=l3 lab=0}
C {lab_pin.sym} -140 180 0 0 {name=p22 lab=vcm}
C {lab_pin.sym} -140 220 0 0 {name=p23 lab=0}
C {vcvs.sym} 100 200 0 0 {name=Einp value=1}
C {lab_pin.sym} 100 170 0 0 {name=p24 lab=inp_dc}
C {gnd.sym} 100 230 0 0 {name=l4 lab=0}
C {lab_pin.sym} 60 180 0 0 {name=p25 lab=vcm}
C {lab_pin.sym} 60 220 0 0 {name=p26 lab=0}
C {vsource.sym} 100 350 0 0 {name=Vinp value="dc 0 ac 0.5" savecurrent=false}
C {lab_pin.sym} 100 320 0 0 {name=p27 lab=inp}
C {lab_pin.sym} 100 380 0 0 {name=p28 lab=inp_dc}
C {vsource.sym} -100 350 0 0 {name=Vinn value="dc 0 ac 0.5 180" savecurrent=false}
C {lab_pin.sym} -100 320 0 0 {name=p30 lab=inn}
C {lab_pin.sym} -100 380 0 0 {name=p31 lab=inn_dc}
C {capa.sym} 600 0 0 0 {name=Cload value=2p}
C {lab_pin.sym} 600 -30 0 0 {name=p29 lab=out}
C {gnd.sym} 600 30 0 0 {name=l5 lab=0}
C {code_shown.sym} -400 500 0 0 {name=control only_toplevel=false value="
.control
op
let vout_dc = v(out)
print vout_dc
* each output device at the open-loop balance level
let margin_m2d_mv = (@m.xdut.xm2d.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xm2d.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1000
let margin_mc2d_mv = (@m.xdut.xmc2d.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xmc2d.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1000
let margin_m4b_mv = (@m.xdut.xm4b.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xm4b.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1000
let margin_mc4b_mv = (@m.xdut.xmc4b.msky130_fd_pr__nfet_03v3_nvt[vds] - @m.xdut.xmc4b.msky130_fd_pr__nfet_03v3_nvt[vdsat]) * 1000
print margin_m2d_mv margin_mc2d_mv margin_m4b_mv margin_mc4b_mv
let margins = vector(4)
let margins[0] = margin_m2d_mv
let margins[1] = margin_mc2d_mv
let margins[2] = margin_m4b_mv
let margins[3] = margin_mc4b_mv
let balance_margin_mv = minimum(margins)
print balance_margin_mv

* differential drive for gain and UGF
ac dec 50 1 1e9
let gain = vdb(out)
meas ac gain_db find gain at=1
meas ac ugf when gain=0
let ugf_mhz = ugf / 1e6
print ugf_mhz

* The offset buffer and the modulator close their loop through inn alone, and
* the two branches reach out through one mirror and through two, so the phase
* margin is read on the inn path by itself.
alter @Vinp[acmag] = 0
alter @Vinn[acmag] = 1
ac dec 50 1 1e9
let loop = vdb(out)
let phase = 180 / pi * cph(v(out))
meas ac loop_ugf when loop=0
meas ac phase_loop find phase at=loop_ugf
let pm_deg = 180 + phase_loop
print pm_deg
.endc
"}
