v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -400 100 0 0 {name=Vsup value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -400 70 0 0 {name=p1 lab=vdd}
C {lab_pin.sym} -400 130 0 0 {name=p2 lab=0}
C {mirror_cas.sym} 0 0 0 0 {name=Xcas cell=mirror_p_1to4_w6p4_l1p5_cas}
C {lab_pin.sym} -100 -40 0 0 {name=p3 lab=in_cas}
C {lab_pin.sym} 100 -40 0 1 {name=p4 lab=out_cas}
C {lab_pin.sym} -100 0 0 0 {name=p5 lab=in_mid_cas}
C {lab_pin.sym} 100 0 0 1 {name=p6 lab=out1_mid_cas}
C {lab_pin.sym} -100 40 0 0 {name=p7 lab=casc_cas}
C {lab_pin.sym} 100 40 0 1 {name=p8 lab=casc_cas}
C {lab_pin.sym} 0 100 0 0 {name=p9 lab=vdd}
C {lab_pin.sym} 60 100 0 1 {name=p10 lab=vdd}
C {isource.sym} -200 100 0 0 {name=Iref_cas value=2u}
C {lab_pin.sym} -200 70 0 0 {name=p11 lab=in_cas}
C {lab_pin.sym} -200 130 0 0 {name=p12 lab=0}
C {vsource.sym} 200 100 0 0 {name=Vout_cas value="0 ac 1" savecurrent=false}
C {lab_pin.sym} 200 70 0 1 {name=p13 lab=out_cas}
C {lab_pin.sym} 200 130 0 1 {name=p14 lab=balance}
C {vsource.sym} 350 100 0 0 {name=Vdiode_cas value=0.23 savecurrent=false}
C {lab_pin.sym} 350 70 0 1 {name=p15 lab=vdd}
C {lab_pin.sym} 350 130 0 1 {name=p16 lab=target_cas}
C {vcvs.sym} 350 250 0 0 {name=Ecasc value=1e4}
C {lab_pin.sym} 350 220 0 1 {name=p17 lab=casc_cas}
C {lab_pin.sym} 350 280 0 1 {name=p18 lab=0}
C {lab_pin.sym} 310 230 0 0 {name=p19 lab=target_cas}
C {lab_pin.sym} 310 270 0 0 {name=p20 lab=in_mid_cas}
T {The servo holds the diode's own VSD at 0.23 V, the middle
of what the OTA's bias gives its loads (0.17 to 0.29 V).
A second copy at 0.17 V, the low end, shows how steeply
the unit's ro falls toward its VDSsat.} 250 320 0 0 0.3 0.3 {}
T {Every copy is held at the OTA's open-loop balance level,
the gate voltage of its NMOS 1:1 mirror carrying 8 uA, where
the gain row reads the gain. The NMOS copy sits under its
natives at 0.21 V, the middle of their bias (0.14 to 0.28 V).} 250 -200 0 0 0.3 0.3 {}
C {mirror.sym} 900 0 0 0 {name=Xplain cell=mirror_p_1to4_w6p4_l1p5}
C {lab_pin.sym} 800 -20 0 0 {name=p21 lab=in_plain}
C {lab_pin.sym} 1000 -20 0 1 {name=p22 lab=out_plain}
C {lab_pin.sym} 900 80 0 0 {name=p23 lab=vdd}
C {lab_pin.sym} 960 80 0 1 {name=p24 lab=vdd}
C {isource.sym} 700 100 0 0 {name=Iref_plain value=2u}
C {lab_pin.sym} 700 70 0 0 {name=p25 lab=in_plain}
C {lab_pin.sym} 700 130 0 0 {name=p26 lab=0}
C {vsource.sym} 1100 100 0 0 {name=Vout_plain value="0 ac 1" savecurrent=false}
C {lab_pin.sym} 1100 70 0 1 {name=p27 lab=out_plain}
C {lab_pin.sym} 1100 130 0 1 {name=p28 lab=balance}
C {mirror_cas.sym} 0 600 0 0 {name=Xlow cell=mirror_p_1to4_w6p4_l1p5_cas}
C {lab_pin.sym} -100 560 0 0 {name=p31 lab=in_low}
C {lab_pin.sym} 100 560 0 1 {name=p32 lab=out_low}
C {lab_pin.sym} -100 600 0 0 {name=p33 lab=in_mid_low}
C {lab_pin.sym} 100 600 0 1 {name=p34 lab=out1_mid_low}
C {lab_pin.sym} -100 640 0 0 {name=p35 lab=casc_low}
C {lab_pin.sym} 100 640 0 1 {name=p36 lab=casc_low}
C {lab_pin.sym} 0 700 0 0 {name=p37 lab=vdd}
C {lab_pin.sym} 60 700 0 1 {name=p38 lab=vdd}
C {isource.sym} -200 700 0 0 {name=Iref_low value=2u}
C {lab_pin.sym} -200 670 0 0 {name=p39 lab=in_low}
C {lab_pin.sym} -200 730 0 0 {name=p40 lab=0}
C {vsource.sym} 200 700 0 0 {name=Vout_low value="0 ac 1" savecurrent=false}
C {lab_pin.sym} 200 670 0 1 {name=p41 lab=out_low}
C {lab_pin.sym} 200 730 0 1 {name=p42 lab=balance}
C {vsource.sym} 350 700 0 0 {name=Vdiode_low value=0.17 savecurrent=false}
C {lab_pin.sym} 350 670 0 1 {name=p43 lab=vdd}
C {lab_pin.sym} 350 730 0 1 {name=p44 lab=target_low}
C {vcvs.sym} 350 850 0 0 {name=Ecasc_low value=1e4}
C {lab_pin.sym} 350 820 0 1 {name=p45 lab=casc_low}
C {lab_pin.sym} 350 880 0 1 {name=p46 lab=0}
C {lab_pin.sym} 310 830 0 0 {name=p47 lab=target_low}
C {lab_pin.sym} 310 870 0 0 {name=p48 lab=in_mid_low}
C {mirror_cas.sym} 900 600 0 0 {name=Xn cell=mirror_n_1to1_w18_l3_cas}
C {lab_pin.sym} 800 560 0 0 {name=p51 lab=in_n}
C {lab_pin.sym} 1000 560 0 1 {name=p52 lab=out_n}
C {lab_pin.sym} 800 600 0 0 {name=p53 lab=in_mid_n}
C {lab_pin.sym} 1000 600 0 1 {name=p54 lab=out1_mid_n}
C {lab_pin.sym} 800 640 0 0 {name=p55 lab=casc_n}
C {lab_pin.sym} 1000 640 0 1 {name=p56 lab=casc_n}
C {lab_pin.sym} 900 700 0 0 {name=p57 lab=0}
C {lab_pin.sym} 960 700 0 1 {name=p58 lab=0}
C {isource.sym} 700 700 0 0 {name=Iref_n value=8u}
C {lab_pin.sym} 700 670 0 0 {name=p59 lab=vdd}
C {lab_pin.sym} 700 730 0 0 {name=p60 lab=in_n}
C {vsource.sym} 1100 700 0 0 {name=Vout_n value="0 ac 1" savecurrent=false}
C {lab_pin.sym} 1100 670 0 1 {name=p61 lab=out_n}
C {lab_pin.sym} 1100 730 0 1 {name=p62 lab=balance}
C {vsource.sym} 1250 700 0 0 {name=Vdiode_n value=0.21 savecurrent=false}
C {lab_pin.sym} 1250 670 0 1 {name=p63 lab=target_n}
C {lab_pin.sym} 1250 730 0 1 {name=p64 lab=0}
C {vcvs.sym} 1250 850 0 0 {name=Ecasc_n value=1e4}
C {lab_pin.sym} 1250 820 0 1 {name=p65 lab=casc_n}
C {lab_pin.sym} 1250 880 0 1 {name=p66 lab=0}
C {lab_pin.sym} 1210 830 0 0 {name=p67 lab=target_n}
C {lab_pin.sym} 1210 870 0 0 {name=p68 lab=in_mid_n}
C {vcvs.sym} 1400 850 0 0 {name=Ebalance value=1}
C {lab_pin.sym} 1400 820 0 1 {name=p69 lab=balance}
C {lab_pin.sym} 1400 880 0 1 {name=p70 lab=0}
C {lab_pin.sym} 1360 830 0 0 {name=p71 lab=in_n}
C {lab_pin.sym} 1360 870 0 0 {name=p72 lab=0}
C {code_shown.sym} -420 350 0 0 {name=control only_toplevel=true value="
* Each servoed stack starts on its strong side, so that Newton comes down
* to the bias instead of circling: the diode above the largest VGS it
* needs (821 mV PMOS, 596 mV NMOS), the midpoints at the target and the
* cascodes fully on. The native midpoint starts 50 uV under its target,
* which starts its servo at 0.5 V. A weak start can also settle a PMOS
* diode on a false root far below ground, so a figure is printed only when
* the diode's VSG lies between 0 and VDD.
.nodeset v(in_cas)=\{vdd - 0.85\} v(in_mid_cas)=\{vdd - 0.23\} v(out1_mid_cas)=\{vdd - 0.23\}
.nodeset v(in_low)=\{vdd - 0.85\} v(in_mid_low)=\{vdd - 0.17\} v(out1_mid_low)=\{vdd - 0.17\}
.nodeset v(in_n)=0.65 v(in_mid_n)=0.20995 v(out1_mid_n)=0.21

* At the default reltol each servoed cascode gate ends up to 1 mV from
* its solution, depending on Newton's path, which moves the output
* resistances by up to 0.3 %.
.option reltol=1e-4
.control
op
let icopy_p_cas_ua = i(Vout_cas) * 1e6
print icopy_p_cas_ua
let icopy_p_ua = i(Vout_plain) * 1e6
print icopy_p_ua
let vsg_p_cas_mv = (v(vdd) - v(in_cas)) * 1000
print vsg_p_cas_mv
let vsd_unit_p_cas_mv = (v(vdd) - v(out1_mid_cas)) * 1000
print vsd_unit_p_cas_mv
let vsd_casc_p_cas_mv = (v(out1_mid_cas) - v(out_cas)) * 1000
print vsd_casc_p_cas_mv
let vsg_cas = v(vdd) - v(in_cas)
if vsg_cas > 0 & vsg_cas < v(vdd)
  set diode_cas_ok = 1
end
let vsg_low = v(vdd) - v(in_low)
if vsg_low > 0 & vsg_low < v(vdd)
  set diode_low_ok = 1
end
let vgs_n = v(in_n)
if vgs_n > 0 & vgs_n < v(vdd)
  set diode_n_ok = 1
end
let balance_mv = v(balance) * 1000
print balance_mv
let vsg_plain = v(vdd) - v(in_plain)
if vsg_plain > 0 & vsg_plain < v(vdd)
  set diode_plain_ok = 1
end

* output resistance from a 1 V AC drive at 1 Hz, real part only
ac lin 1 1 1
if $?diode_cas_ok & $?diode_n_ok
  let rout_p_cas_mohm = -1e-6 / real(i(Vout_cas))
  print rout_p_cas_mohm
end
if $?diode_low_ok & $?diode_n_ok
  let rout_p_cas_low_mohm = -1e-6 / real(i(Vout_low))
  print rout_p_cas_low_mohm
end
if $?diode_n_ok
  let rout_n_cas_mohm = -1e-6 / real(i(Vout_n))
  print rout_n_cas_mohm
end
if $?diode_plain_ok & $?diode_n_ok
  let rout_p_mohm = -1e-6 / real(i(Vout_plain))
  print rout_p_mohm
end
.endc
"}
