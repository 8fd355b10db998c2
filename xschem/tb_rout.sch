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
C {vsource.sym} 200 100 0 0 {name=Vout_cas value="0.59 ac 1" savecurrent=false}
C {lab_pin.sym} 200 70 0 1 {name=p13 lab=out_cas}
C {lab_pin.sym} 200 130 0 1 {name=p14 lab=0}
C {vsource.sym} 350 100 0 0 {name=Vdiode_cas value=0.17 savecurrent=false}
C {lab_pin.sym} 350 70 0 1 {name=p15 lab=vdd}
C {lab_pin.sym} 350 130 0 1 {name=p16 lab=target_cas}
C {vcvs.sym} 350 250 0 0 {name=Ecasc value=1e4}
C {lab_pin.sym} 350 220 0 1 {name=p17 lab=casc_cas}
C {lab_pin.sym} 350 280 0 1 {name=p18 lab=0}
C {lab_pin.sym} 310 230 0 0 {name=p19 lab=target_cas}
C {lab_pin.sym} 310 270 0 0 {name=p20 lab=in_mid_cas}
T {The servo holds the diode's own VSD at 0.17 V, the least
that the OTA's bias gives its loads (0.17 to 0.29 V), because
the unit's ro falls steeply toward its VDSsat.} 250 320 0 0 0.3 0.3 {}
T {Both copies are held at 0.59 V, the top of the OTA's
open-loop balance level (0.45 to 0.59 V at every supply),
where the gain row reads the gain and the PMOS copy has
the least room.} 250 -200 0 0 0.3 0.3 {}
C {mirror.sym} 900 0 0 0 {name=Xplain cell=mirror_p_1to4_w6p4_l1p5}
C {lab_pin.sym} 800 -20 0 0 {name=p21 lab=in_plain}
C {lab_pin.sym} 1000 -20 0 1 {name=p22 lab=out_plain}
C {lab_pin.sym} 900 80 0 0 {name=p23 lab=vdd}
C {lab_pin.sym} 960 80 0 1 {name=p24 lab=vdd}
C {isource.sym} 700 100 0 0 {name=Iref_plain value=2u}
C {lab_pin.sym} 700 70 0 0 {name=p25 lab=in_plain}
C {lab_pin.sym} 700 130 0 0 {name=p26 lab=0}
C {vsource.sym} 1100 100 0 0 {name=Vout_plain value="0.59 ac 1" savecurrent=false}
C {lab_pin.sym} 1100 70 0 1 {name=p27 lab=out_plain}
C {lab_pin.sym} 1100 130 0 1 {name=p28 lab=0}
C {code_shown.sym} -420 350 0 0 {name=control only_toplevel=true value="
* Newton can settle the servoed diode on a false root with in far below
* ground, so in starts near its real level and a figure is printed only
* when the diode's VSG lies between 0 and VDD.
.nodeset v(in_cas)=\{vdd - 0.55\}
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
let vsg_plain = v(vdd) - v(in_plain)
if vsg_plain > 0 & vsg_plain < v(vdd)
  set diode_plain_ok = 1
end

* output resistance from a 1 V AC drive at 1 Hz, real part only
ac lin 1 1 1
if $?diode_cas_ok
  let rout_p_cas_mohm = -1e-6 / real(i(Vout_cas))
  print rout_p_cas_mohm
end
if $?diode_plain_ok
  let rout_p_mohm = -1e-6 / real(i(Vout_plain))
  print rout_p_mohm
end
.endc
"}
