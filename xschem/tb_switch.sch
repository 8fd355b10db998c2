v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {chopper_swap.sym} 0 0 0 0 {name=XRswap cell=chopper_swap_tg_w4_l0p35}
C {lab_pin.sym} -100 -40 0 0 {name=p1 lab=r_swap}
C {lab_pin.sym} -100 -20 0 0 {name=p2 lab=r_swap_b}
C {lab_pin.sym} -100 0 0 0 {name=p3 lab=r_swap}
C {lab_pin.sym} -100 20 0 0 {name=p4 lab=r_swap}
C {lab_pin.sym} 100 -40 0 1 {name=p5 lab=vdd}
C {lab_pin.sym} 100 -20 0 1 {name=p6 lab=0}
C {lab_pin.sym} -20 80 0 0 {name=p7 lab=vdd}
C {lab_pin.sym} 20 80 0 0 {name=p8 lab=0}
C {chopper_swap.sym} 0 400 0 0 {name=XQswap cell=chopper_swap_tg_w4_l0p35}
C {lab_pin.sym} -100 360 0 0 {name=p9 lab=q_swap_a1}
C {lab_pin.sym} -100 380 0 0 {name=p10 lab=q_swap}
C {lab_pin.sym} -100 400 0 0 {name=p11 lab=q_swap_a2}
C {lab_pin.sym} -100 420 0 0 {name=p12 lab=q_swap_b2}
C {lab_pin.sym} 100 360 0 1 {name=p13 lab=phase}
C {lab_pin.sym} 100 380 0 1 {name=p14 lab=0}
C {lab_pin.sym} -20 480 0 0 {name=p15 lab=vdd}
C {lab_pin.sym} 20 480 0 0 {name=p16 lab=0}
C {chopper_steer.sym} 500 0 0 0 {name=XRsteer cell=chopper_steer3_tg_n80_p120_l0p35}
C {lab_pin.sym} 400 -40 0 0 {name=p17 lab=r_steer}
C {lab_pin.sym} 400 -20 0 0 {name=p18 lab=r_steer_b}
C {lab_pin.sym} 400 0 0 0 {name=p19 lab=r_steer}
C {lab_pin.sym} 400 20 0 0 {name=p20 lab=r_steer}
C {lab_pin.sym} 600 -40 0 1 {name=p21 lab=vdd}
C {lab_pin.sym} 600 -20 0 1 {name=p22 lab=0}
C {lab_pin.sym} 600 0 0 1 {name=p23 lab=0}
C {lab_pin.sym} 480 80 0 0 {name=p24 lab=vdd}
C {lab_pin.sym} 520 80 0 0 {name=p25 lab=0}
C {chopper_steer.sym} 500 400 0 0 {name=XQsteer cell=chopper_steer3_tg_n80_p120_l0p35}
C {lab_pin.sym} 400 360 0 0 {name=p26 lab=q_steer_in}
C {lab_pin.sym} 400 380 0 0 {name=p27 lab=q_steer}
C {lab_pin.sym} 400 400 0 0 {name=p28 lab=q_steer_out2}
C {lab_pin.sym} 400 420 0 0 {name=p29 lab=q_steer_out3}
C {lab_pin.sym} 600 360 0 1 {name=p30 lab=phase}
C {lab_pin.sym} 600 380 0 1 {name=p31 lab=0}
C {lab_pin.sym} 600 400 0 1 {name=p32 lab=0}
C {lab_pin.sym} 480 480 0 0 {name=p33 lab=vdd}
C {lab_pin.sym} 520 480 0 0 {name=p34 lab=0}
C {chopper_pulldown.sym} 1000 0 0 0 {name=XRpulldown cell=chopper_pulldown_n_w1_l0p35}
C {lab_pin.sym} 900 -40 0 0 {name=p35 lab=r_pulldown_b}
C {lab_pin.sym} 900 -20 0 0 {name=p36 lab=0}
C {lab_pin.sym} 1100 -40 0 1 {name=p37 lab=vdd}
C {lab_pin.sym} 1020 80 0 0 {name=p38 lab=0}
C {chopper_pulldown.sym} 1000 400 0 0 {name=XQpulldown cell=chopper_pulldown_n_w1_l0p35}
C {lab_pin.sym} 900 360 0 0 {name=p39 lab=q_pulldown}
C {lab_pin.sym} 900 380 0 0 {name=p40 lab=q_pulldown_g2}
C {lab_pin.sym} 1100 360 0 1 {name=p41 lab=phase}
C {lab_pin.sym} 1020 480 0 0 {name=p42 lab=0}
C {chopper_s3.sym} 1500 0 0 0 {name=XRs3 cell=chopper_s3_tg_w4_l0p35}
C {lab_pin.sym} 1400 -40 0 0 {name=p43 lab=r_s3_b}
C {lab_pin.sym} 1400 -20 0 0 {name=p44 lab=r_s3}
C {lab_pin.sym} 1400 0 0 0 {name=p45 lab=r_s3}
C {lab_pin.sym} 1400 20 0 0 {name=p46 lab=r_s3}
C {lab_pin.sym} 1400 40 0 0 {name=p47 lab=r_s3}
C {lab_pin.sym} 1600 -40 0 1 {name=p48 lab=vdd}
C {lab_pin.sym} 1480 80 0 0 {name=p49 lab=vdd}
C {lab_pin.sym} 1520 80 0 0 {name=p50 lab=0}
C {chopper_s3.sym} 1500 400 0 0 {name=XQs3 cell=chopper_s3_tg_w4_l0p35}
C {lab_pin.sym} 1400 360 0 0 {name=p51 lab=q_s3}
C {lab_pin.sym} 1400 380 0 0 {name=p52 lab=q_s3_d1}
C {lab_pin.sym} 1400 400 0 0 {name=p53 lab=q_s3_t}
C {lab_pin.sym} 1400 420 0 0 {name=p54 lab=q_s3_l2}
C {lab_pin.sym} 1400 440 0 0 {name=p55 lab=q_s3_d2}
C {lab_pin.sym} 1600 360 0 1 {name=p56 lab=phase}
C {lab_pin.sym} 1480 480 0 0 {name=p57 lab=vdd}
C {lab_pin.sym} 1520 480 0 0 {name=p58 lab=0}
C {chopper_cm.sym} 2000 0 0 0 {name=XRcm cell=chopper_cm_tg_w4_l0p35}
C {lab_pin.sym} 1900 -40 0 0 {name=p59 lab=r_cm_b}
C {lab_pin.sym} 1900 -20 0 0 {name=p60 lab=r_cm}
C {lab_pin.sym} 1900 0 0 0 {name=p61 lab=r_cm}
C {lab_pin.sym} 2100 -40 0 1 {name=p62 lab=vdd}
C {lab_pin.sym} 1980 80 0 0 {name=p63 lab=vdd}
C {lab_pin.sym} 2020 80 0 0 {name=p64 lab=0}
C {chopper_cm.sym} 2000 400 0 0 {name=XQcm cell=chopper_cm_tg_w4_l0p35}
C {lab_pin.sym} 1900 360 0 0 {name=p65 lab=q_cm}
C {lab_pin.sym} 1900 380 0 0 {name=p66 lab=q_cm_c}
C {lab_pin.sym} 1900 400 0 0 {name=p67 lab=q_cm_g2}
C {lab_pin.sym} 2100 360 0 1 {name=p68 lab=phase}
C {lab_pin.sym} 1980 480 0 0 {name=p69 lab=vdd}
C {lab_pin.sym} 2020 480 0 0 {name=p70 lab=0}
C {chopper_short.sym} 2500 0 0 0 {name=XRshort cell=chopper_short_tg_w4_l0p35}
C {lab_pin.sym} 2400 -40 0 0 {name=p71 lab=r_short}
C {lab_pin.sym} 2400 -20 0 0 {name=p72 lab=r_short_b}
C {lab_pin.sym} 2600 -40 0 1 {name=p73 lab=vdd}
C {lab_pin.sym} 2480 80 0 0 {name=p74 lab=vdd}
C {lab_pin.sym} 2520 80 0 0 {name=p75 lab=0}
C {chopper_short.sym} 2500 400 0 0 {name=XQshort cell=chopper_short_tg_w4_l0p35}
C {lab_pin.sym} 2400 360 0 0 {name=p76 lab=q_short_a}
C {lab_pin.sym} 2400 380 0 0 {name=p77 lab=q_short}
C {lab_pin.sym} 2600 360 0 1 {name=p78 lab=phase}
C {lab_pin.sym} 2480 480 0 0 {name=p79 lab=vdd}
C {lab_pin.sym} 2520 480 0 0 {name=p80 lab=0}
C {code_shown.sym} -400 -700 0 0 {name=sources only_toplevel=false value="
* Supply, and the node levels of the banks. The swap and S3 work at the
* OTA's diode node, VDD less the VSG of its 9.6/1.5 load at 2 uA. The steer
* works at out, VDD/2 and 100 mV either side, and the cm and short banks at
* vcg, 0.45 to 0.75 V; sel picks the level of those two.
Vsup vdd 0 \{vdd\}
XMload drain_level drain_level vdd vdd sky130_fd_pr__pfet_01v8_lvt W=9.6 L=1.5 nf=2 mult=1
Iload drain_level 0 2u
Vsel sel 0 1
Bsteer steer_level 0 V = v(vdd) / 2 + 0.1 * (v(sel) - 1)
Bgate gate_level 0 V = 0.45 + 0.15 * v(sel)
Vmid mid 0 \{vdd/2\}

* on-resistance: the measured terminal 10 mV above the rest of its bank
Eswap r_swap 0 drain_level 0 1
Vswap r_swap_b r_swap 10m
Esteer r_steer 0 steer_level 0 1
Vsteer r_steer_b r_steer 10m
Vpulldown r_pulldown_b 0 10m
Es3 r_s3 0 drain_level 0 1
Vs3 r_s3_b r_s3 10m
Ecm r_cm 0 gate_level 0 1
Vcm r_cm_b r_cm 10m
Eshort r_short 0 gate_level 0 1
Vshort r_short_b r_short 10m

* injected charge: every terminal on 1 pF, charged to its level until 2 ns,
* then the phase on from 5 to 65 ns with 2 ns edges
Vpre pre 0 pulse(1 0 2n 0.1n 0.1n 1 2)
Vphase phase 0 pulse(0 \{vdd\} 5n 2n 2n 58n 1)
.model precharge sw vt=0.5 vh=0.1 ron=1 roff=1e15
C1 q_swap 0 1p
C2 q_swap_a1 0 1p
C3 q_swap_a2 0 1p
C4 q_swap_b2 0 1p
S1 q_swap drain_level pre 0 precharge
S2 q_swap_a1 drain_level pre 0 precharge
S3 q_swap_a2 drain_level pre 0 precharge
S4 q_swap_b2 drain_level pre 0 precharge
C5 q_steer 0 1p
C6 q_steer_in 0 1p
C7 q_steer_out2 0 1p
C8 q_steer_out3 0 1p
S5 q_steer steer_level pre 0 precharge
S6 q_steer_in steer_level pre 0 precharge
S7 q_steer_out2 steer_level pre 0 precharge
S8 q_steer_out3 steer_level pre 0 precharge
C9 q_pulldown 0 1p
C10 q_pulldown_g2 0 1p
C11 q_s3 0 1p
C12 q_s3_d1 0 1p
C13 q_s3_t 0 1p
C14 q_s3_l2 0 1p
C15 q_s3_d2 0 1p
S11 q_s3 drain_level pre 0 precharge
S12 q_s3_d1 drain_level pre 0 precharge
S13 q_s3_t drain_level pre 0 precharge
S14 q_s3_l2 drain_level pre 0 precharge
S15 q_s3_d2 drain_level pre 0 precharge
C16 q_cm 0 1p
C17 q_cm_c 0 1p
C18 q_cm_g2 0 1p
S16 q_cm gate_level pre 0 precharge
S17 q_cm_c gate_level pre 0 precharge
S18 q_cm_g2 gate_level pre 0 precharge
C19 q_short 0 1p
C20 q_short_a 0 1p
S19 q_short gate_level pre 0 precharge
S20 q_short_a gate_level pre 0 precharge
"}
C {code_shown.sym} -400 900 0 0 {name=control only_toplevel=false value="
.control
let dv = 0.01

* on-resistance at the diode node and at vss
op
let drain_level_v = v(drain_level)
print drain_level_v
let ron_swap_kohm = -dv / i(vswap) / 1000
let ron_s3_kohm = -dv / i(vs3) / 1000
let ron_pulldown_kohm = -dv / i(vpulldown) / 1000
print ron_swap_kohm
print ron_s3_kohm
print ron_pulldown_kohm

* on-resistance over the window of out and the range of vcg
alter vsel dc = 0
op
let ron_steer_lo_kohm = -dv / i(vsteer) / 1000
let ron_cm_lo_kohm = -dv / i(vcm) / 1000
let ron_short_lo_kohm = -dv / i(vshort) / 1000
print ron_steer_lo_kohm
print ron_cm_lo_kohm
print ron_short_lo_kohm
alter vsel dc = 1
op
let ron_steer_mid_kohm = -dv / i(vsteer) / 1000
let ron_cm_mid_kohm = -dv / i(vcm) / 1000
let ron_short_mid_kohm = -dv / i(vshort) / 1000
print ron_steer_mid_kohm
print ron_cm_mid_kohm
print ron_short_mid_kohm
alter vsel dc = 2
op
let ron_steer_hi_kohm = -dv / i(vsteer) / 1000
let ron_cm_hi_kohm = -dv / i(vcm) / 1000
let ron_short_hi_kohm = -dv / i(vshort) / 1000
print ron_steer_hi_kohm
print ron_cm_hi_kohm
print ron_short_hi_kohm
alter vsel dc = 1

* Charge on the measured terminal's 1 pF, read once the closed switch has
* settled and again after it has opened. The pull-down's turn-on charge
* goes to vss, so it has none.
tran 0.1n 95n
meas tran swap_before find v(q_swap) at=4n
meas tran swap_closed find v(q_swap) at=60n
meas tran swap_held find v(q_swap) at=64.5n
meas tran swap_opened find v(q_swap) at=90n
let q_swap_on_fc = 1000 * (swap_closed - swap_before)
print q_swap_on_fc
let q_swap_off_fc = 1000 * (swap_opened - swap_held)
print q_swap_off_fc
meas tran steer_before find v(q_steer) at=4n
meas tran steer_closed find v(q_steer) at=60n
meas tran steer_held find v(q_steer) at=64.5n
meas tran steer_opened find v(q_steer) at=90n
let q_steer_on_fc = 1000 * (steer_closed - steer_before)
print q_steer_on_fc
let q_steer_off_fc = 1000 * (steer_opened - steer_held)
print q_steer_off_fc
meas tran s3_before find v(q_s3) at=4n
meas tran s3_closed find v(q_s3) at=60n
meas tran s3_held find v(q_s3) at=64.5n
meas tran s3_opened find v(q_s3) at=90n
let q_s3_on_fc = 1000 * (s3_closed - s3_before)
print q_s3_on_fc
let q_s3_off_fc = 1000 * (s3_opened - s3_held)
print q_s3_off_fc
meas tran cm_before find v(q_cm) at=4n
meas tran cm_closed find v(q_cm) at=60n
meas tran cm_held find v(q_cm) at=64.5n
meas tran cm_opened find v(q_cm) at=90n
let q_cm_on_fc = 1000 * (cm_closed - cm_before)
print q_cm_on_fc
let q_cm_off_fc = 1000 * (cm_opened - cm_held)
print q_cm_off_fc
meas tran short_before find v(q_short) at=4n
meas tran short_closed find v(q_short) at=60n
meas tran short_held find v(q_short) at=64.5n
meas tran short_opened find v(q_short) at=90n
let q_short_on_fc = 1000 * (short_closed - short_before)
print q_short_on_fc
let q_short_off_fc = 1000 * (short_opened - short_held)
print q_short_off_fc
meas tran pulldown_before find v(q_pulldown) at=4n
meas tran pulldown_closed find v(q_pulldown) at=60n
meas tran pulldown_held find v(q_pulldown) at=64.5n
meas tran pulldown_opened find v(q_pulldown) at=90n
let q_pulldown_off_fc = 1000 * (pulldown_opened - pulldown_held)
print q_pulldown_off_fc

* delay from the phase to its complement at VDD/2, as the PMOS halves close
* and as they open
meas tran phase_rise when v(phase)=v(mid) rise=1
meas tran phase_fall when v(phase)=v(mid) fall=1
meas tran swap_fall when v(xqswap.phi1_b)=v(mid) fall=1
meas tran swap_rise when v(xqswap.phi1_b)=v(mid) rise=1
let delay_swap_on_ns = 1e9 * (swap_fall - phase_rise)
let delay_swap_off_ns = 1e9 * (swap_rise - phase_fall)
print delay_swap_on_ns
print delay_swap_off_ns
meas tran steer_fall when v(xqsteer.phi1_b)=v(mid) fall=1
meas tran steer_rise when v(xqsteer.phi1_b)=v(mid) rise=1
let delay_steer_on_ns = 1e9 * (steer_fall - phase_rise)
let delay_steer_off_ns = 1e9 * (steer_rise - phase_fall)
print delay_steer_on_ns
print delay_steer_off_ns
meas tran s3_fall when v(xqs3.phi_b)=v(mid) fall=1
meas tran s3_rise when v(xqs3.phi_b)=v(mid) rise=1
let delay_s3_on_ns = 1e9 * (s3_fall - phase_rise)
let delay_s3_off_ns = 1e9 * (s3_rise - phase_fall)
print delay_s3_on_ns
print delay_s3_off_ns
meas tran cm_fall when v(xqcm.phi_b)=v(mid) fall=1
meas tran cm_rise when v(xqcm.phi_b)=v(mid) rise=1
let delay_cm_on_ns = 1e9 * (cm_fall - phase_rise)
let delay_cm_off_ns = 1e9 * (cm_rise - phase_fall)
print delay_cm_on_ns
print delay_cm_off_ns
meas tran short_fall when v(xqshort.phi_b)=v(mid) fall=1
meas tran short_rise when v(xqshort.phi_b)=v(mid) rise=1
let delay_short_on_ns = 1e9 * (short_fall - phase_rise)
let delay_short_off_ns = 1e9 * (short_rise - phase_fall)
print delay_short_on_ns
print delay_short_off_ns
.endc
"}
