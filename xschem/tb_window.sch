v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output window: out forced to VDD/2 -/+ 100 mV while the input sets the output current to -/+ 3 uA} -400 -400 0 0 0.4 0.4 {}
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
C {lab_pin.sym} 180 170 0 0 {name=p34 lab=0}
C {lab_pin.sym} 180 210 0 0 {name=p35 lab=0}
C {lab_pin.sym} 420 170 0 1 {name=p36 lab=vcg}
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
C {lab_pin.sym} -100 170 0 0 {name=p21 lab=inn}
C {lab_pin.sym} -100 230 0 0 {name=p32 lab=diff_n}
C {lab_pin.sym} -140 180 0 0 {name=p22 lab=vcm}
C {lab_pin.sym} -140 220 0 0 {name=p23 lab=0}
C {vcvs.sym} 100 200 0 0 {name=Einp value=1}
C {lab_pin.sym} 100 170 0 0 {name=p24 lab=inp}
C {lab_pin.sym} 100 230 0 0 {name=p33 lab=diff_p}
C {lab_pin.sym} 60 180 0 0 {name=p25 lab=vcm}
C {lab_pin.sym} 60 220 0 0 {name=p26 lab=0}
C {vsource.sym} 100 350 0 0 {name=Vdiff value=0 savecurrent=false}
C {lab_pin.sym} 100 320 0 0 {name=p27 lab=diff_p}
C {gnd.sym} 100 380 0 0 {name=l6 lab=0}
C {vcvs.sym} -100 350 0 0 {name=Ediff value=-1}
C {lab_pin.sym} -100 320 0 0 {name=p28 lab=diff_n}
C {gnd.sym} -100 380 0 0 {name=l7 lab=0}
C {lab_pin.sym} -140 330 0 0 {name=p30 lab=diff_p}
C {lab_pin.sym} -140 370 0 0 {name=p31 lab=0}
C {vsource.sym} 600 0 0 0 {name=Vforce value=\{vdd/2\} savecurrent=false}
C {lab_pin.sym} 600 -30 0 0 {name=p29 lab=out}
C {gnd.sym} 600 30 0 0 {name=l5 lab=0}
C {code_shown.sym} -400 500 0 0 {name=control only_toplevel=false value="
.control
op
let half_vdd = v(vdd) / 2
set half = $&half_vdd
set worst = 1e6
set reached = 1
set steer_worst = 0

* The differential input is swept at each forced level until out carries the
* current. A positive current leaves out into the forcing source, so the
* block sources it.
foreach case low_source low_sink high_source high_sink
  set shift = 0.1
  set target = 3e-6
  strcmp low $case low_source
  if $low = 0
    set shift = -0.1
  end
  strcmp low $case low_sink
  if $low = 0
    set shift = -0.1
    set target = -3e-6
  end
  strcmp high $case high_sink
  if $high = 0
    set target = -3e-6
  end
  let level = $half + $shift
  alter Vforce dc = $&level
  dc Vdiff -0.02 0.02 0.0002
  let output = i(Vforce)
  meas dc diff_in find v(diff_p) when output=$target
  alter Vdiff dc = $&diff_in
  op
  let current_ua = i(Vforce) * 1e6
  let missed = abs(i(Vforce) - $target)
  if missed > 1e-8
    set reached = 0
  end
  let m2d = (@m.xdut.xm2d.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xm2d.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1000
  let mc2d = (@m.xdut.xmc2d.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xmc2d.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1000
  let m4b = (@m.xdut.xm4b.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xm4b.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1000
  let mc4b = (@m.xdut.xmc4b.msky130_fd_pr__nfet_03v3_nvt[vds] - @m.xdut.xmc4b.msky130_fd_pr__nfet_03v3_nvt[vdsat]) * 1000
  echo current_ua_$case = $&current_ua
  echo m2d_mv_$case = $&m2d
  echo mc2d_mv_$case = $&mc2d
  echo m4b_mv_$case = $&m4b
  echo mc4b_mv_$case = $&mc4b
  let margins = vector(4)
  let margins[0] = m2d
  let margins[1] = mc2d
  let margins[2] = m4b
  let margins[3] = mc4b
  let case_margin = minimum(margins)
  if case_margin < $worst
    set worst = $&case_margin
  end
  alter Vdiff dc = 0
end

* On-resistance of the out1 steer across the window, where out1 carries no
* current and follows out
foreach shift -0.1 -0.075 -0.05 -0.025 0 0.025 0.05 0.075 0.1
  let level = $half + $shift
  set forced = $&level
  alter Vforce dc = $forced
  op
  let steer = 1e-3 / (@m.xdut.xmso1n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xdut.xmso1p.msky130_fd_pr__pfet_01v8_lvt[gds])
  if steer gt $steer_worst
    set steer_worst = $&steer
    set steer_level = $forced
  end
end
let steer_kohm = $steer_worst
let steer_level_v = $steer_level
print steer_kohm steer_level_v

* no figure unless every case carried its current
if $reached = 1
  let window_margin_mv = $worst
  print window_margin_mv
else
  echo window: out did not carry the forced current in every case
end
.endc
"}
