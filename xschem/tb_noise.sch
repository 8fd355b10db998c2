v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Unity-gain buffer in the static mode for .noise, inp held at the block's own vcm} -400 -400 0 0 0.4 0.4 {}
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
C {lab_pin.sym} 100 170 0 0 {name=p24 lab=inp_src}
C {gnd.sym} 100 230 0 0 {name=l4 lab=0}
C {lab_pin.sym} 60 180 0 0 {name=p25 lab=vcm}
C {lab_pin.sym} 60 220 0 0 {name=p26 lab=0}
T {Rhold and Chold keep vcm's noise off inp} 220 110 0 0 0.3 0.3 {}
C {res.sym} 250 200 0 0 {name=Rhold value=1}
C {lab_pin.sym} 250 170 0 0 {name=p21 lab=inp_src}
C {lab_pin.sym} 250 230 0 0 {name=p22 lab=inp_dc}
C {capa.sym} 400 200 0 0 {name=Chold value=1}
C {lab_pin.sym} 400 170 0 0 {name=p23 lab=inp_dc}
C {gnd.sym} 400 230 0 0 {name=l3 lab=0}
C {vsource.sym} 100 350 0 0 {name=Vinp value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} 100 320 0 0 {name=p27 lab=inp}
C {lab_pin.sym} 100 380 0 0 {name=p28 lab=inp_dc}
C {capa.sym} 600 0 0 0 {name=Cload value=2p}
C {lab_pin.sym} 600 -30 0 0 {name=p29 lab=out}
C {gnd.sym} 600 30 0 0 {name=l5 lab=0}
C {code_shown.sym} -400 500 0 0 {name=control only_toplevel=false value="
.control
* The bias generator's noise on vcm would reach inp through Einp and, at
* 1 kHz, swamp the OTA's own noise by a factor of ten, so Einp drives inp
* through Rhold and Chold (1 s), which pass vcm at DC alone.
noise v(out) Vinp lin 2 1k 100k 1
setplot noise1
let vn_1k_nv = inoise_spectrum[0] * 1e9
let vn_100k_nv = inoise_spectrum[1] * 1e9
print vn_1k_nv vn_100k_nv

* share of each group in the output noise power at 1 kHz
let total = onoise_spectrum[0]^2
let share = 0
foreach device xm1a.msky130_fd_pr__nfet_01v8_lvt xm1b.msky130_fd_pr__nfet_01v8_lvt
  let density = onoise.m.xdut.$device
  let share = share + 100 * density[0]^2 / total
end
let share_pair_pct = share
let share = 0
foreach device xm2a.msky130_fd_pr__pfet_01v8_lvt xm2b.msky130_fd_pr__pfet_01v8_lvt
  let density = onoise.m.xdut.$device
  let share = share + 100 * density[0]^2 / total
end
let share_loads_pct = share
let share = 0
foreach device xm2c.msky130_fd_pr__pfet_01v8_lvt xm2d.msky130_fd_pr__pfet_01v8_lvt
  let density = onoise.m.xdut.$device
  let share = share + 100 * density[0]^2 / total
end
let share_copies_pct = share
let share = 0
foreach device xm4a.msky130_fd_pr__nfet_01v8_lvt xm4b.msky130_fd_pr__nfet_01v8_lvt
  let density = onoise.m.xdut.$device
  let share = share + 100 * density[0]^2 / total
end
let share_mirror_pct = share
let share = 0
foreach device xmc2a.msky130_fd_pr__pfet_01v8_lvt xmc2b.msky130_fd_pr__pfet_01v8_lvt xmc2c.msky130_fd_pr__pfet_01v8_lvt xmc2d.msky130_fd_pr__pfet_01v8_lvt xmc4a.msky130_fd_pr__nfet_03v3_nvt xmc4b.msky130_fd_pr__nfet_03v3_nvt
  let density = onoise.m.xdut.$device
  let share = share + 100 * density[0]^2 / total
end
let share_cascodes_pct = share
let density = onoise.m.xdut.xmt.msky130_fd_pr__nfet_01v8_lvt
let share_tail_pct = 100 * density[0]^2 / total
let share = 0
foreach device xmr.msky130_fd_pr__nfet_01v8_lvt xmr1.msky130_fd_pr__nfet_01v8_lvt xmr2.msky130_fd_pr__nfet_01v8_lvt xmr3.msky130_fd_pr__nfet_01v8_lvt xmvr.msky130_fd_pr__nfet_01v8_lvt xmtr.msky130_fd_pr__nfet_01v8_lvt xmn1.msky130_fd_pr__nfet_03v3_nvt xmn2.msky130_fd_pr__nfet_03v3_nvt xmpb.msky130_fd_pr__pfet_01v8_lvt xmpv.msky130_fd_pr__pfet_01v8_lvt xmpn.msky130_fd_pr__pfet_01v8_lvt xmtp.msky130_fd_pr__pfet_01v8_lvt xmcp.msky130_fd_pr__pfet_01v8_lvt xmrl.msky130_fd_pr__pfet_01v8_lvt xmrc.msky130_fd_pr__pfet_01v8_lvt xmsla.msky130_fd_pr__pfet_01v8_lvt xmslb.msky130_fd_pr__pfet_01v8_lvt xmsa.msky130_fd_pr__nfet_01v8_lvt xmsb.msky130_fd_pr__nfet_01v8_lvt xmst.msky130_fd_pr__nfet_01v8_lvt
  let density = onoise.m.xdut.$device
  let share = share + 100 * density[0]^2 / total
end
let share_bias_pct = share
* the chopper switches, their inverters and the bench
let share_rest_pct = 100 - share_pair_pct - share_loads_pct - share_copies_pct - share_mirror_pct - share_cascodes_pct - share_tail_pct - share_bias_pct
print share_pair_pct share_loads_pct share_copies_pct share_mirror_pct
print share_cascodes_pct share_tail_pct share_bias_pct share_rest_pct
.endc
"}
