v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Three equal phases of a 1 ms cycle, 33 kOhm with 6.8 nF from out1 and out2 to vref = VDD/2, a 250 Hz injection across M1a and then across M2c} -400 -500 0 0 0.4 0.4 {}
C {chopper_ota.sym} 300 0 0 0 {name=Xdut}
C {lab_pin.sym} 180 -150 0 0 {name=p1 lab=vdd}
C {lab_pin.sym} 180 -110 0 0 {name=p2 lab=0}
C {lab_pin.sym} 180 -70 0 0 {name=p3 lab=inp}
C {lab_pin.sym} 180 -30 0 0 {name=p4 lab=inn}
C {noconn.sym} 180 -70 0 0 {name=l7}
C {noconn.sym} 180 -30 0 0 {name=l8}
C {lab_pin.sym} 180 10 0 0 {name=p5 lab=ibias}
C {lab_pin.sym} 180 50 0 0 {name=p6 lab=phi1}
C {lab_pin.sym} 180 90 0 0 {name=p7 lab=phi2}
C {lab_pin.sym} 180 130 0 0 {name=p8 lab=phi3}
C {lab_pin.sym} 180 170 0 0 {name=p9 lab=cm}
C {lab_pin.sym} 180 210 0 0 {name=p10 lab=vdd}
C {lab_pin.sym} 420 -150 0 1 {name=p11 lab=vcm}
C {lab_pin.sym} 420 -110 0 1 {name=p12 lab=out}
C {lab_pin.sym} 420 -70 0 1 {name=p13 lab=out1}
C {lab_pin.sym} 420 -30 0 1 {name=p14 lab=out2}
C {lab_pin.sym} 420 10 0 1 {name=p15 lab=vref}
C {lab_pin.sym} 420 50 0 1 {name=p16 lab=inj_pair}
C {lab_pin.sym} 420 90 0 1 {name=p17 lab=inj_mirror}
C {lab_pin.sym} 420 130 0 1 {name=p18 lab=tail}
C {lab_pin.sym} 420 170 0 1 {name=p19 lab=vcg}
T {Supply, reference current and vref} -400 -300 0 0 0.3 0.3 {}
C {vsource.sym} -300 -200 0 0 {name=Vsup value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -300 -230 0 0 {name=p20 lab=vdd}
C {gnd.sym} -300 -170 0 0 {name=l1 lab=0}
C {isource.sym} -150 -200 0 0 {name=Ibias value=1u}
C {lab_pin.sym} -150 -230 0 0 {name=p21 lab=vdd}
C {lab_pin.sym} -150 -170 0 0 {name=p22 lab=ibias}
C {vsource.sym} 0 -200 0 0 {name=Vref value=\{vdd/2\} savecurrent=false}
C {lab_pin.sym} 0 -230 0 0 {name=p23 lab=vref}
C {gnd.sym} 0 -170 0 0 {name=l2 lab=0}
T {Phases with short gaps between them; cm falls before phase 3 and rises after it} -400 300 0 0 0.3 0.3 {}
C {vsource.sym} -300 400 0 0 {name=Vphi1 value="pulse(0 \{vdd\} \{tgap\} \{tedge\} \{tedge\} \{tphase\} \{tcycle\})" savecurrent=false}
C {lab_pin.sym} -300 370 0 0 {name=p24 lab=phi1}
C {gnd.sym} -300 430 0 0 {name=l3 lab=0}
C {vsource.sym} -100 400 0 0 {name=Vphi2 value="pulse(0 \{vdd\} \{tcycle/3+tgap\} \{tedge\} \{tedge\} \{tphase\} \{tcycle\})" savecurrent=false}
C {lab_pin.sym} -100 370 0 0 {name=p25 lab=phi2}
C {gnd.sym} -100 430 0 0 {name=l4 lab=0}
C {vsource.sym} 100 400 0 0 {name=Vphi3 value="pulse(0 \{vdd\} \{2*tcycle/3+tgap\} \{tedge\} \{tedge\} \{tphase\} \{tcycle\})" savecurrent=false}
C {lab_pin.sym} 100 370 0 0 {name=p26 lab=phi3}
C {gnd.sym} 100 430 0 0 {name=l5 lab=0}
C {vsource.sym} 300 400 0 0 {name=Vcm value="pulse(\{vdd\} 0 \{2*tcycle/3\} \{tedge\} \{tedge\} \{tcycle/3+tgap/2-tedge\} \{tcycle\})" savecurrent=false}
C {lab_pin.sym} 300 370 0 0 {name=p27 lab=cm}
C {gnd.sym} 300 430 0 0 {name=l6 lab=0}
T {Output loads to vref} 600 -300 0 0 0.3 0.3 {}
C {res.sym} 700 -200 0 0 {name=Rout1 value=\{rload\} m=1}
C {lab_pin.sym} 700 -230 0 0 {name=p28 lab=out1}
C {lab_pin.sym} 700 -170 0 0 {name=p29 lab=vref}
C {capa.sym} 800 -200 0 0 {name=Cout1 value=\{cload\}}
C {lab_pin.sym} 800 -230 0 0 {name=p30 lab=out1}
C {lab_pin.sym} 800 -170 0 0 {name=p31 lab=vref}
C {res.sym} 950 -200 0 0 {name=Rout2 value=\{rload\} m=1}
C {lab_pin.sym} 950 -230 0 0 {name=p32 lab=out2}
C {lab_pin.sym} 950 -170 0 0 {name=p33 lab=vref}
C {capa.sym} 1050 -200 0 0 {name=Cout2 value=\{cload\}}
C {lab_pin.sym} 1050 -230 0 0 {name=p34 lab=out2}
C {lab_pin.sym} 1050 -170 0 0 {name=p35 lab=vref}
T {Injections, drain to source: across M1a on the pair's side of the switches, and across M2c under its cascode} 600 300 0 0 0.3 0.3 {}
C {isource.sym} 700 400 0 0 {name=Ipair value="sin(0 \{ipair\} \{finj\})"}
C {lab_pin.sym} 700 370 0 0 {name=p36 lab=inj_pair}
C {lab_pin.sym} 700 430 0 0 {name=p37 lab=tail}
C {isource.sym} 900 400 0 0 {name=Imirror value="sin(0 \{imirror\} \{finj\})"}
C {lab_pin.sym} 900 370 0 0 {name=p38 lab=inj_mirror}
C {lab_pin.sym} 900 430 0 0 {name=p39 lab=vdd}
C {code_shown.sym} -400 700 0 0 {name=parameters only_toplevel=false value="
.param tcycle=1m tgap=20n tedge=2n tphase=\{tcycle/3-tgap-2*tedge\}
.param rload=33k cload=6.8n finj=250 ipair=0 imirror=0
.csparam rload=\{rload\}
.csparam cload=\{cload\}
.csparam finj=\{finj\}
"}
C {code_shown.sym} 600 700 0 0 {name=control only_toplevel=false value="
.control
* peak injections and the record: two injection periods after 2 ms
set pair_peak = 150e-9
set mirror_peak = 600e-9
set settle = 2m
set stop = 10m

foreach run pair mirror
  strcmp other $run pair
  if $other = 0
    alterparam ipair = $pair_peak
    alterparam imirror = 0
  else
    alterparam ipair = 0
    alterparam imirror = $mirror_peak
  end
  reset
  tran 1u $stop $settle
  let half = v(vdd)[0] / 2

* extremes on the simulator's own time points, so short steps are kept
  let on = (v(phi1) + v(phi2) + v(phi3)) gt half
  let out_low = minimum(v(out))
  let out_high = maximum(v(out))
  let out_on_low = minimum(v(out) * on + half * (1 - on))
  let out_on_high = maximum(v(out) * on + half * (1 - on))
  let out1_low = minimum(v(out1))
  let out1_high = maximum(v(out1))
  let out2_low = minimum(v(out2))
  let out2_high = maximum(v(out2))
  let vcm_step = (maximum(v(vcm)) - minimum(v(vcm))) * 1000
  let vcg_dip = (maximum(v(vcg)) - minimum(v(vcg))) * 1000
  echo out_low_v_$run = $&out_low
  echo out_high_v_$run = $&out_high
  echo out_on_low_v_$run = $&out_on_low
  echo out_on_high_v_$run = $&out_on_high
  echo out1_low_v_$run = $&out1_low
  echo out1_high_v_$run = $&out1_high
  echo out2_low_v_$run = $&out2_low
  echo out2_high_v_$run = $&out2_high
  echo vcm_step_mv_$run = $&vcm_step
  echo vcg_dip_mv_$run = $&vcg_dip

* the output excursion from VDD/2, out only outside the gaps
  let excursions = vector(6)
  let excursions[0] = abs(out_on_low - half)
  let excursions[1] = abs(out_on_high - half)
  let excursions[2] = abs(out1_low - half)
  let excursions[3] = abs(out1_high - half)
  let excursions[4] = abs(out2_low - half)
  let excursions[5] = abs(out2_high - half)
  let excursion = maximum(excursions) * 1000
  set excursion_$run = $&excursion
  set vcm_step_$run = $&vcm_step

* room of the pair drains and of M2c's drain to -0.3 V and VDD + 0.3 V
  let drain_a_low = minimum(v(inj_pair))
  let drain_a_high = maximum(v(inj_pair))
  let drain_b_low = minimum(v(xdut.pair_b))
  let drain_b_high = maximum(v(xdut.pair_b))
  let mirror_low = minimum(v(inj_mirror))
  let mirror_high = maximum(v(inj_mirror))
  echo drain_a_low_v_$run = $&drain_a_low
  echo drain_a_high_v_$run = $&drain_a_high
  echo drain_b_low_v_$run = $&drain_b_low
  echo drain_b_high_v_$run = $&drain_b_high
  echo mirror_low_v_$run = $&mirror_low
  echo mirror_high_v_$run = $&mirror_high
  let rooms = vector(6)
  let rooms[0] = drain_a_low + 0.3
  let rooms[1] = 2 * half + 0.3 - drain_a_high
  let rooms[2] = drain_b_low + 0.3
  let rooms[3] = 2 * half + 0.3 - drain_b_high
  let rooms[4] = mirror_low + 0.3
  let rooms[5] = 2 * half + 0.3 - mirror_high
  let room = minimum(rooms)
  set room_$run = $&room

* amplitudes at the injection frequency over whole periods of the uniform record
  linearize v(out1) v(out2)
  let count = length(time)
  let window = time[0,count-2]
  let difference = v(out1)[0,count-2] - v(out2)[0,count-2]
  let single = v(out1)[0,count-2]
  let omega = 2 * pi * finj
  let re_diff = 2 * mean(difference * cos(omega * window))
  let im_diff = 2 * mean(difference * sin(omega * window))
  let re_one = 2 * mean(single * cos(omega * window))
  let im_one = 2 * mean(single * sin(omega * window))
  let amplitude = sqrt(re_diff^2 + im_diff^2) * 1000
  let tone = sqrt(re_one^2 + im_one^2) * 1000
  set amplitude_$run = $&amplitude
  set tone_$run = $&tone
end

let a1_mv = $amplitude_pair
let a2_mv = $amplitude_mirror
let tone_pair_mv = $tone_pair
let tone_mirror_mv = $tone_mirror
print a1_mv a2_mv tone_pair_mv tone_mirror_mv

* B i R times the on duty cycle, through the load's pole
let expected_mv = 4 * $pair_peak * rload * 2 / 3 / sqrt(1 + (2 * pi * finj * rload * cload)^2) * 1000
print expected_mv

let both = vector(2)
let both[0] = $excursion_pair
let both[1] = $excursion_mirror
let excursion_mv = maximum(both)
let both[0] = $vcm_step_pair
let both[1] = $vcm_step_mirror
let vcm_step_mv = maximum(both)
let both[0] = $room_pair
let both[1] = $room_mirror
let node_room_mv = minimum(both) * 1000
print excursion_mv vcm_step_mv node_room_mv

* A lost node leaves its source dangling, so a small signal prints no ratio
if a1_mv lt 1 or tone_pair_mv lt 1 or tone_mirror_mv lt 1
  echo chop: A1 or an injection's tone at out1 is below 1 mV, so no rejection is printed
else
  let rejection_db = 20 * log10((a1_mv / $pair_peak) / (a2_mv / $mirror_peak))
  print rejection_db
end
.endc
"}
