Copy response of the OTA's mirrors to a threshold shift of one output finger

* Pelgrom's hand value of a copy's mismatch takes the current's response to a
* threshold shift as gm. We shift the threshold of one output finger by 1 mV
* (the model's own delvto, which carries its mismatch) and compare the change
* of the copy's current with that finger's gm, on the schematics that make
* views writes, each mirror in the bias of its row in tb_mirror.sch.
* Run from the repository root after make views, at tt, 27 C, 1.2 V.

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include build/spice/mirror_p_1to4_w6p4_l1p5.spice
.include build/spice/mirror_p_1to4_w6p4_l1p5_cas.spice
.include build/spice/mirror_n_1to1_w18_l3.spice
.include build/spice/mirror_n_1to1_w18_l3_cas.spice
.temp 27
Vsup vdd 0 1.2

* PMOS load, plain and cascoded with 0.17 V across the units
Xp in_p out_p vdd vdd mirror_p_1to4_w6p4_l1p5
Iref_p in_p 0 2u
Vout_p out_p hold_p 0
Eout_p hold_p 0 in_p 0 1

Xpc in_pc out_pc in_mid_pc out_mid_pc casc_pc casc_pc vdd vdd mirror_p_1to4_w6p4_l1p5_cas
Iref_pc in_pc 0 2u
Vout_pc out_pc hold_pc 0
Eout_pc hold_pc 0 in_pc 0 1
Vdiode_pc vdd target_pc 0.17
Ecasc_pc casc_pc 0 target_pc in_mid_pc 1e4

* NMOS output mirror, plain and native-cascoded with 0.14 V under the units
Xn in_n out_n 0 0 mirror_n_1to1_w18_l3
Iref_n vdd in_n 8u
Vout_n hold_n out_n 0
Eout_n hold_n 0 in_n 0 1

Xnc in_nc out_nc in_mid_nc out_mid_nc casc_nc casc_nc 0 0 mirror_n_1to1_w18_l3_cas
Iref_nc vdd in_nc 8u
Vout_nc hold_nc out_nc 0
Eout_nc hold_nc 0 in_nc 0 1
Vdiode_nc target_nc 0 0.14
Ecasc_nc casc_nc 0 target_nc in_mid_nc 1e4

.nodeset v(in_pc)=0.65 v(in_nc)=0.5

.control
set num_threads=1
op
let i_p = i(Vout_p)
let i_pc = i(Vout_pc)
let i_n = i(Vout_n)
let i_nc = i(Vout_nc)
let gm_p = @m.xp.xmout1_1.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_pc = @m.xpc.xmout1_1.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_n = @m.xn.xmout1_1.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm_nc = @m.xnc.xmout1_1.msky130_fd_pr__nfet_01v8_lvt[gm]

alter @m.xp.xmout1_1.msky130_fd_pr__pfet_01v8_lvt[delvto] = 0.001
alter @m.xpc.xmout1_1.msky130_fd_pr__pfet_01v8_lvt[delvto] = 0.001
alter @m.xn.xmout1_1.msky130_fd_pr__nfet_01v8_lvt[delvto] = 0.001
alter @m.xnc.xmout1_1.msky130_fd_pr__nfet_01v8_lvt[delvto] = 0.001
op

* response over gm; a magnitude, because the sign of delvto differs by polarity
let response_p = abs(i(Vout_p) - op1.i_p) / 0.001 / op1.gm_p
let response_pc = abs(i(Vout_pc) - op1.i_pc) / 0.001 / op1.gm_pc
let response_n = abs(i(Vout_n) - op1.i_n) / 0.001 / op1.gm_n
let response_nc = abs(i(Vout_nc) - op1.i_nc) / 0.001 / op1.gm_nc
print response_p response_pc response_n response_nc
.endc
.end
