v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {chopper_ota: symmetrical OTA of the NMOS-DUT form, B = 4, with the three-phase switch matrix} -600 -700 0 0 0.5 0.5 {}
C {iopin.sym} -500 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -460 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 -400 0 0 {name=p3 lab=inp}
C {ipin.sym} -500 -360 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -320 0 0 {name=p5 lab=vcm}
C {ipin.sym} -500 -280 0 0 {name=p6 lab=ibias}
C {ipin.sym} -500 -220 0 0 {name=p7 lab=phi1}
C {ipin.sym} -500 -180 0 0 {name=p8 lab=phi2}
C {ipin.sym} -500 -140 0 0 {name=p9 lab=phi3}
C {opin.sym} -400 -80 0 0 {name=p10 lab=out}
C {opin.sym} -400 -40 0 0 {name=p11 lab=out1}
C {opin.sym} -400 0 0 0 {name=p12 lab=out2}
C {iopin.sym} -500 40 0 0 {name=p13 lab=vref}
C {iopin.sym} -500 100 0 0 {name=p14 lab=inj_pair}
C {iopin.sym} -500 140 0 0 {name=p15 lab=inj_mirror}
C {iopin.sym} -500 180 0 0 {name=p16 lab=tail}
C {ipin.sym} -500 220 0 0 {name=p363 lab=cm}
C {ipin.sym} -500 260 0 0 {name=p364 lab=short}
C {opin.sym} -400 300 0 0 {name=p365 lab=vcg}
T {Bias reference} 0 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MR W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p17 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=p18 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=p19 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=p20 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MR1 W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=p21 lab=pb}
C {lab_pin.sym} 180 0 0 0 {name=p22 lab=ibias}
C {lab_pin.sym} 220 30 0 1 {name=p23 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=p24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MR2 W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=p25 lab=vcp}
C {lab_pin.sym} 380 0 0 0 {name=p26 lab=ibias}
C {lab_pin.sym} 420 30 0 1 {name=p27 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=p28 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MR3 W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=p29 lab=rep_a}
C {lab_pin.sym} 580 0 0 0 {name=p30 lab=ibias}
C {lab_pin.sym} 620 30 0 1 {name=p31 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=p32 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MPB W=2.1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=p33 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=p34 lab=pb}
C {lab_pin.sym} 20 -270 0 1 {name=p35 lab=pb}
C {lab_pin.sym} 20 -300 0 1 {name=p36 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=MPV W=2.1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=p37 lab=vdd}
C {lab_pin.sym} 180 -300 0 0 {name=p38 lab=pb}
C {lab_pin.sym} 220 -270 0 1 {name=p39 lab=vcm}
C {lab_pin.sym} 220 -300 0 1 {name=p40 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=MPN W=2.1 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=p41 lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=p42 lab=pb}
C {lab_pin.sym} 420 -270 0 1 {name=p43 lab=vcn}
C {lab_pin.sym} 420 -300 0 1 {name=p44 lab=vdd}
T {Common-mode replica} 900 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -100 0 0 {name=MVR W=40 L=1 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=p45 lab=vcm}
C {lab_pin.sym} 880 -100 0 0 {name=p46 lab=vcm}
C {lab_pin.sym} 920 -70 0 1 {name=p47 lab=vcm_tail}
C {lab_pin.sym} 920 -100 0 1 {name=p48 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 100 0 0 {name=MTR W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=p49 lab=vcm_tail}
C {lab_pin.sym} 880 100 0 0 {name=p50 lab=vcm}
C {lab_pin.sym} 920 130 0 1 {name=p51 lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=p52 lab=vss}
T {Native cascode bias} 1200 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 -100 0 0 {name=MN1 W=0.42 L=0.9 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=p53 lab=vcn}
C {lab_pin.sym} 1180 -100 0 0 {name=p54 lab=vcn}
C {lab_pin.sym} 1220 -70 0 1 {name=p55 lab=vcn_mid}
C {lab_pin.sym} 1220 -100 0 1 {name=p56 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 100 0 0 {name=MN2 W=0.42 L=0.9 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=p57 lab=vcn_mid}
C {lab_pin.sym} 1180 100 0 0 {name=p58 lab=vcn}
C {lab_pin.sym} 1220 130 0 1 {name=p59 lab=vss}
C {lab_pin.sym} 1220 100 0 1 {name=p60 lab=vss}
T {PMOS cascode bias of the copies} 1500 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -400 0 0 {name=MTP W=0.65 L=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 1 {name=p61 lab=vdd}
C {lab_pin.sym} 1480 -400 0 0 {name=p62 lab=vcp}
C {lab_pin.sym} 1520 -370 0 1 {name=p63 lab=vcp_top}
C {lab_pin.sym} 1520 -400 0 1 {name=p64 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -200 0 0 {name=MCP W=8 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=p65 lab=vcp_top}
C {lab_pin.sym} 1480 -200 0 0 {name=p66 lab=vcp}
C {lab_pin.sym} 1520 -170 0 1 {name=p67 lab=vcp}
C {lab_pin.sym} 1520 -200 0 1 {name=p68 lab=vdd}
T {Diode-side cascode bias: a replica of the diode branch, servoed onto the copies' triode node} 1800 -660 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -400 0 0 {name=MRL W=4.8 L=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 1 {name=p235 lab=vdd}
C {lab_pin.sym} 1780 -400 0 0 {name=p236 lab=rep_a}
C {lab_pin.sym} 1820 -370 0 1 {name=p237 lab=rep_mid}
C {lab_pin.sym} 1820 -400 0 1 {name=p238 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -200 0 0 {name=MRC W=16 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=p239 lab=rep_mid}
C {lab_pin.sym} 1780 -200 0 0 {name=p240 lab=vcpd}
C {lab_pin.sym} 1820 -170 0 1 {name=p241 lab=rep_a}
C {lab_pin.sym} 1820 -200 0 1 {name=p242 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -560 0 0 {name=MSLA W=1 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -590 0 1 {name=p243 lab=vdd}
C {lab_pin.sym} 2080 -560 0 0 {name=p244 lab=servo_load}
C {lab_pin.sym} 2120 -530 0 1 {name=p245 lab=servo_load}
C {lab_pin.sym} 2120 -560 0 1 {name=p246 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -560 0 0 {name=MSLB W=1 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 -590 0 1 {name=p247 lab=vdd}
C {lab_pin.sym} 2280 -560 0 0 {name=p248 lab=servo_load}
C {lab_pin.sym} 2320 -530 0 1 {name=p249 lab=vcpd}
C {lab_pin.sym} 2320 -560 0 1 {name=p250 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -360 0 0 {name=MSA W=0.42 L=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -390 0 1 {name=p251 lab=servo_load}
C {lab_pin.sym} 2080 -360 0 0 {name=p252 lab=vcp_top}
C {lab_pin.sym} 2120 -330 0 1 {name=p253 lab=servo_tail}
C {lab_pin.sym} 2120 -360 0 1 {name=p254 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -360 0 0 {name=MSB W=0.42 L=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 -390 0 1 {name=p255 lab=vcpd}
C {lab_pin.sym} 2280 -360 0 0 {name=p256 lab=rep_mid}
C {lab_pin.sym} 2320 -330 0 1 {name=p257 lab=servo_tail}
C {lab_pin.sym} 2320 -360 0 1 {name=p258 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 -160 0 0 {name=MST W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 -190 0 1 {name=p259 lab=servo_tail}
C {lab_pin.sym} 2180 -160 0 0 {name=p260 lab=ibias}
C {lab_pin.sym} 2220 -130 0 1 {name=p261 lab=vss}
C {lab_pin.sym} 2220 -160 0 1 {name=p262 lab=vss}
T {Input pair and tail} 0 500 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M1A W=80 L=1 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=p77 lab=inj_pair}
C {lab_pin.sym} -20 600 0 0 {name=p78 lab=inn}
C {lab_pin.sym} 20 630 0 1 {name=p79 lab=tail}
C {lab_pin.sym} 20 600 0 1 {name=p80 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 600 0 0 {name=M1B W=80 L=1 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=p81 lab=pair_b}
C {lab_pin.sym} 280 600 0 0 {name=p82 lab=inp}
C {lab_pin.sym} 320 630 0 1 {name=p83 lab=tail}
C {lab_pin.sym} 320 600 0 1 {name=p84 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 150 800 0 0 {name=MT W=0.42 L=0.35 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 770 0 1 {name=p85 lab=tail}
C {lab_pin.sym} 130 800 0 0 {name=p86 lab=vcm}
C {lab_pin.sym} 170 830 0 1 {name=p87 lab=vss}
C {lab_pin.sym} 170 800 0 1 {name=p88 lab=vss}
T {Drain swap, S1a S1b in phase 1 and S2a S2b in phase 2} 600 500 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 600 0 0 {name=MS1AN W=4 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=p89 lab=inj_pair}
C {lab_pin.sym} 580 600 0 0 {name=p90 lab=phi1}
C {lab_pin.sym} 620 630 0 1 {name=p91 lab=load_a}
C {lab_pin.sym} 620 600 0 1 {name=p92 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 800 0 0 {name=MS1AP W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=p93 lab=inj_pair}
C {lab_pin.sym} 580 800 0 0 {name=p94 lab=phi1_b}
C {lab_pin.sym} 620 830 0 1 {name=p95 lab=load_a}
C {lab_pin.sym} 620 800 0 1 {name=p96 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 0 {name=MS1BN W=4 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=p97 lab=pair_b}
C {lab_pin.sym} 780 600 0 0 {name=p98 lab=phi1}
C {lab_pin.sym} 820 630 0 1 {name=p99 lab=load_b}
C {lab_pin.sym} 820 600 0 1 {name=p100 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 800 0 0 {name=MS1BP W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=p101 lab=pair_b}
C {lab_pin.sym} 780 800 0 0 {name=p102 lab=phi1_b}
C {lab_pin.sym} 820 830 0 1 {name=p103 lab=load_b}
C {lab_pin.sym} 820 800 0 1 {name=p104 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 600 0 0 {name=MS2AN W=4 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=p105 lab=inj_pair}
C {lab_pin.sym} 980 600 0 0 {name=p106 lab=phi2}
C {lab_pin.sym} 1020 630 0 1 {name=p107 lab=load_b}
C {lab_pin.sym} 1020 600 0 1 {name=p108 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 800 0 0 {name=MS2AP W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=p109 lab=inj_pair}
C {lab_pin.sym} 980 800 0 0 {name=p110 lab=phi2_b}
C {lab_pin.sym} 1020 830 0 1 {name=p111 lab=load_b}
C {lab_pin.sym} 1020 800 0 1 {name=p112 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=MS2BN W=4 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=p113 lab=pair_b}
C {lab_pin.sym} 1180 600 0 0 {name=p114 lab=phi2}
C {lab_pin.sym} 1220 630 0 1 {name=p115 lab=load_a}
C {lab_pin.sym} 1220 600 0 1 {name=p116 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 800 0 0 {name=MS2BP W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=p117 lab=pair_b}
C {lab_pin.sym} 1180 800 0 0 {name=p118 lab=phi2_b}
C {lab_pin.sym} 1220 830 0 1 {name=p119 lab=load_a}
C {lab_pin.sym} 1220 800 0 1 {name=p120 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 600 0 0 {name=MI1P W=1 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=p121 lab=vdd}
C {lab_pin.sym} 1380 600 0 0 {name=p122 lab=phi1}
C {lab_pin.sym} 1420 630 0 1 {name=p123 lab=phi1_b}
C {lab_pin.sym} 1420 600 0 1 {name=p124 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 800 0 0 {name=MI1N W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=p125 lab=phi1_b}
C {lab_pin.sym} 1380 800 0 0 {name=p126 lab=phi1}
C {lab_pin.sym} 1420 830 0 1 {name=p127 lab=vss}
C {lab_pin.sym} 1420 800 0 1 {name=p128 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 600 0 0 {name=MI2P W=1 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=p129 lab=vdd}
C {lab_pin.sym} 1580 600 0 0 {name=p130 lab=phi2}
C {lab_pin.sym} 1620 630 0 1 {name=p131 lab=phi2_b}
C {lab_pin.sym} 1620 600 0 1 {name=p132 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 800 0 0 {name=MI2N W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=p133 lab=phi2_b}
C {lab_pin.sym} 1580 800 0 0 {name=p134 lab=phi2}
C {lab_pin.sym} 1620 830 0 1 {name=p135 lab=vss}
C {lab_pin.sym} 1620 800 0 1 {name=p136 lab=vss}
T {PMOS loads with their 1:4 copies} 0 1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1100 0 0 {name=M2A W=9.6 L=1.5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=p137 lab=vdd}
C {lab_pin.sym} -20 1100 0 0 {name=p138 lab=load_a}
C {lab_pin.sym} 20 1130 0 1 {name=p139 lab=load_a_mid}
C {lab_pin.sym} 20 1100 0 1 {name=p140 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1300 0 0 {name=MC2A W=32 L=0.5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=p141 lab=load_a_mid}
C {lab_pin.sym} -20 1300 0 0 {name=p142 lab=vcpd}
C {lab_pin.sym} 20 1330 0 1 {name=p143 lab=load_a}
C {lab_pin.sym} 20 1300 0 1 {name=p144 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1100 0 0 {name=M2C W=9.6 L=1.5 nf=2 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=p145 lab=vdd}
C {lab_pin.sym} 180 1100 0 0 {name=p146 lab=load_a}
C {lab_pin.sym} 220 1130 0 1 {name=p147 lab=inj_mirror}
C {lab_pin.sym} 220 1100 0 1 {name=p148 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1300 0 0 {name=MC2C W=16 L=1 nf=2 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1270 0 1 {name=p149 lab=inj_mirror}
C {lab_pin.sym} 180 1300 0 0 {name=p150 lab=vcp}
C {lab_pin.sym} 220 1330 0 1 {name=p151 lab=mirror_in}
C {lab_pin.sym} 220 1300 0 1 {name=p152 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1100 0 0 {name=M2B W=9.6 L=1.5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 1070 0 1 {name=p153 lab=vdd}
C {lab_pin.sym} 480 1100 0 0 {name=p154 lab=load_b}
C {lab_pin.sym} 520 1130 0 1 {name=p155 lab=load_b_mid}
C {lab_pin.sym} 520 1100 0 1 {name=p156 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1300 0 0 {name=MC2B W=32 L=0.5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 1270 0 1 {name=p157 lab=load_b_mid}
C {lab_pin.sym} 480 1300 0 0 {name=p158 lab=vcpd}
C {lab_pin.sym} 520 1330 0 1 {name=p159 lab=load_b}
C {lab_pin.sym} 520 1300 0 1 {name=p160 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1100 0 0 {name=M2D W=9.6 L=1.5 nf=2 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 1070 0 1 {name=p161 lab=vdd}
C {lab_pin.sym} 680 1100 0 0 {name=p162 lab=load_b}
C {lab_pin.sym} 720 1130 0 1 {name=p163 lab=copy_d_mid}
C {lab_pin.sym} 720 1100 0 1 {name=p164 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1300 0 0 {name=MC2D W=16 L=1 nf=2 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 1270 0 1 {name=p165 lab=copy_d_mid}
C {lab_pin.sym} 680 1300 0 0 {name=p166 lab=vcp}
C {lab_pin.sym} 720 1330 0 1 {name=p167 lab=out}
C {lab_pin.sym} 720 1300 0 1 {name=p168 lab=vdd}
T {NMOS 1:1 mirror with native cascodes} 1000 1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1000 1100 0 0 {name=MC4A W=20 L=0.9 nf=4 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 1 {name=p169 lab=mirror_in}
C {lab_pin.sym} 980 1100 0 0 {name=p170 lab=vcn}
C {lab_pin.sym} 1020 1130 0 1 {name=p171 lab=mirror_in_mid}
C {lab_pin.sym} 1020 1100 0 1 {name=p172 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1300 0 0 {name=M4A W=18 L=3 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1270 0 1 {name=p173 lab=mirror_in_mid}
C {lab_pin.sym} 980 1300 0 0 {name=p174 lab=mirror_in}
C {lab_pin.sym} 1020 1330 0 1 {name=p175 lab=vss}
C {lab_pin.sym} 1020 1300 0 1 {name=p176 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 1100 0 0 {name=MC4B W=20 L=0.9 nf=4 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 1 {name=p177 lab=out}
C {lab_pin.sym} 1180 1100 0 0 {name=p178 lab=vcn}
C {lab_pin.sym} 1220 1130 0 1 {name=p179 lab=mirror_out_mid}
C {lab_pin.sym} 1220 1100 0 1 {name=p180 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1300 0 0 {name=M4B W=18 L=3 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=p181 lab=mirror_out_mid}
C {lab_pin.sym} 1180 1300 0 0 {name=p182 lab=mirror_in}
C {lab_pin.sym} 1220 1330 0 1 {name=p183 lab=vss}
C {lab_pin.sym} 1220 1300 0 1 {name=p184 lab=vss}
T {Compensation, 40 units of 6.5 by 6.5 um} 1500 1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1200 0 0 {name=CC W=6.5 L=6.5 MF=40 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 1 {name=p185 lab=out}
C {lab_pin.sym} 1500 1230 0 1 {name=p186 lab=vss}
T {Output steer to out1, out2 and vref} 0 1500 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1600 0 0 {name=MSO1N W=80 L=0.35 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=p187 lab=out}
C {lab_pin.sym} -20 1600 0 0 {name=p188 lab=phi1}
C {lab_pin.sym} 20 1630 0 1 {name=p189 lab=out1}
C {lab_pin.sym} 20 1600 0 1 {name=p190 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1800 0 0 {name=MSO1P W=120 L=0.35 nf=30 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=p191 lab=out}
C {lab_pin.sym} -20 1800 0 0 {name=p192 lab=steer1_b}
C {lab_pin.sym} 20 1830 0 1 {name=p193 lab=out1}
C {lab_pin.sym} 20 1800 0 1 {name=p194 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1600 0 0 {name=MSO2N W=80 L=0.35 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1570 0 1 {name=p195 lab=out}
C {lab_pin.sym} 180 1600 0 0 {name=p196 lab=phi2}
C {lab_pin.sym} 220 1630 0 1 {name=p197 lab=out2}
C {lab_pin.sym} 220 1600 0 1 {name=p198 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1800 0 0 {name=MSO2P W=120 L=0.35 nf=30 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1770 0 1 {name=p199 lab=out}
C {lab_pin.sym} 180 1800 0 0 {name=p200 lab=steer2_b}
C {lab_pin.sym} 220 1830 0 1 {name=p201 lab=out2}
C {lab_pin.sym} 220 1800 0 1 {name=p202 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1600 0 0 {name=MSO3N W=80 L=0.35 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=p203 lab=out}
C {lab_pin.sym} 380 1600 0 0 {name=p204 lab=phi3}
C {lab_pin.sym} 420 1630 0 1 {name=p205 lab=vref}
C {lab_pin.sym} 420 1600 0 1 {name=p206 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1800 0 0 {name=MSO3P W=120 L=0.35 nf=30 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=p207 lab=out}
C {lab_pin.sym} 380 1800 0 0 {name=p208 lab=steer3_b}
C {lab_pin.sym} 420 1830 0 1 {name=p209 lab=vref}
C {lab_pin.sym} 420 1800 0 1 {name=p210 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1600 0 0 {name=MIS1P W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1570 0 1 {name=p211 lab=vdd}
C {lab_pin.sym} 580 1600 0 0 {name=p212 lab=phi1}
C {lab_pin.sym} 620 1630 0 1 {name=p213 lab=steer1_b}
C {lab_pin.sym} 620 1600 0 1 {name=p214 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1800 0 0 {name=MIS1N W=2 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1770 0 1 {name=p215 lab=steer1_b}
C {lab_pin.sym} 580 1800 0 0 {name=p216 lab=phi1}
C {lab_pin.sym} 620 1830 0 1 {name=p217 lab=vss}
C {lab_pin.sym} 620 1800 0 1 {name=p218 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1600 0 0 {name=MIS2P W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1570 0 1 {name=p219 lab=vdd}
C {lab_pin.sym} 780 1600 0 0 {name=p220 lab=phi2}
C {lab_pin.sym} 820 1630 0 1 {name=p221 lab=steer2_b}
C {lab_pin.sym} 820 1600 0 1 {name=p222 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1800 0 0 {name=MIS2N W=2 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=p223 lab=steer2_b}
C {lab_pin.sym} 780 1800 0 0 {name=p224 lab=phi2}
C {lab_pin.sym} 820 1830 0 1 {name=p225 lab=vss}
C {lab_pin.sym} 820 1800 0 1 {name=p226 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1600 0 0 {name=MIS3P W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 1 {name=p227 lab=vdd}
C {lab_pin.sym} 980 1600 0 0 {name=p228 lab=phi3}
C {lab_pin.sym} 1020 1630 0 1 {name=p229 lab=steer3_b}
C {lab_pin.sym} 1020 1600 0 1 {name=p230 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1800 0 0 {name=MIS3N W=2 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 1 {name=p231 lab=steer3_b}
C {lab_pin.sym} 980 1800 0 0 {name=p232 lab=phi3}
C {lab_pin.sym} 1020 1830 0 1 {name=p233 lab=vss}
C {lab_pin.sym} 1020 1800 0 1 {name=p234 lab=vss}
T {Gate replica leg vcg at 2 uA: one input device over half the tail, at the level of vcm} 0 2000 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2100 0 0 {name=MPG W=2.1 L=4 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=p263 lab=vdd}
C {lab_pin.sym} -20 2100 0 0 {name=p264 lab=pb}
C {lab_pin.sym} 20 2130 0 1 {name=p265 lab=vcg}
C {lab_pin.sym} 20 2100 0 1 {name=p266 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2100 0 0 {name=MVG W=80 L=1 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2070 0 1 {name=p267 lab=vcg}
C {lab_pin.sym} 180 2100 0 0 {name=p268 lab=vcg}
C {lab_pin.sym} 220 2130 0 1 {name=p269 lab=vcg_tail}
C {lab_pin.sym} 220 2100 0 1 {name=p270 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2100 0 0 {name=MTG W=0.42 L=0.35 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2070 0 1 {name=p271 lab=vcg_tail}
C {lab_pin.sym} 380 2100 0 0 {name=p272 lab=vcg}
C {lab_pin.sym} 420 2130 0 1 {name=p273 lab=vss}
C {lab_pin.sym} 420 2100 0 1 {name=p274 lab=vss}
T {cm: gates to vcg in phases 1 and 2} 0 2300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2400 0 0 {name=MCMPN W=4 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=p275 lab=inp}
C {lab_pin.sym} -20 2400 0 0 {name=p276 lab=cm}
C {lab_pin.sym} 20 2430 0 1 {name=p277 lab=vcg}
C {lab_pin.sym} 20 2400 0 1 {name=p278 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2600 0 0 {name=MCMPP W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=p279 lab=vcg}
C {lab_pin.sym} -20 2600 0 0 {name=p280 lab=cm_b}
C {lab_pin.sym} 20 2630 0 1 {name=p281 lab=inp}
C {lab_pin.sym} 20 2600 0 1 {name=p282 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2400 0 0 {name=MCMNN W=4 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2370 0 1 {name=p283 lab=inn}
C {lab_pin.sym} 180 2400 0 0 {name=p284 lab=cm}
C {lab_pin.sym} 220 2430 0 1 {name=p285 lab=vcg}
C {lab_pin.sym} 220 2400 0 1 {name=p286 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2600 0 0 {name=MCMNP W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2570 0 1 {name=p287 lab=vcg}
C {lab_pin.sym} 180 2600 0 0 {name=p288 lab=cm_b}
C {lab_pin.sym} 220 2630 0 1 {name=p289 lab=inn}
C {lab_pin.sym} 220 2600 0 1 {name=p290 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2400 0 0 {name=MICMP W=1 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=p291 lab=vdd}
C {lab_pin.sym} 380 2400 0 0 {name=p292 lab=cm}
C {lab_pin.sym} 420 2430 0 1 {name=p293 lab=cm_b}
C {lab_pin.sym} 420 2400 0 1 {name=p294 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2600 0 0 {name=MICMN W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2570 0 1 {name=p295 lab=cm_b}
C {lab_pin.sym} 380 2600 0 0 {name=p296 lab=cm}
C {lab_pin.sym} 420 2630 0 1 {name=p297 lab=vss}
C {lab_pin.sym} 420 2600 0 1 {name=p298 lab=vss}
T {short: inp to inn} 700 2300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 2400 0 0 {name=MSHN W=4 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 2370 0 1 {name=p299 lab=inp}
C {lab_pin.sym} 680 2400 0 0 {name=p300 lab=short}
C {lab_pin.sym} 720 2430 0 1 {name=p301 lab=inn}
C {lab_pin.sym} 720 2400 0 1 {name=p302 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 2600 0 0 {name=MSHP W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 2570 0 1 {name=p303 lab=inn}
C {lab_pin.sym} 680 2600 0 0 {name=p304 lab=short_b}
C {lab_pin.sym} 720 2630 0 1 {name=p305 lab=inp}
C {lab_pin.sym} 720 2600 0 1 {name=p306 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 2400 0 0 {name=MISHP W=1 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 2370 0 1 {name=p307 lab=vdd}
C {lab_pin.sym} 880 2400 0 0 {name=p308 lab=short}
C {lab_pin.sym} 920 2430 0 1 {name=p309 lab=short_b}
C {lab_pin.sym} 920 2400 0 1 {name=p310 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 2600 0 0 {name=MISHN W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 2570 0 1 {name=p311 lab=short_b}
C {lab_pin.sym} 880 2600 0 0 {name=p312 lab=short}
C {lab_pin.sym} 920 2630 0 1 {name=p313 lab=vss}
C {lab_pin.sym} 920 2600 0 1 {name=p314 lab=vss}
T {Phase 3: gates to vss} 1200 2300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2400 0 0 {name=MG3P W=1 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=p315 lab=inp}
C {lab_pin.sym} 1180 2400 0 0 {name=p316 lab=phi3}
C {lab_pin.sym} 1220 2430 0 1 {name=p317 lab=vss}
C {lab_pin.sym} 1220 2400 0 1 {name=p318 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 2400 0 0 {name=MG3N W=1 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 2370 0 1 {name=p319 lab=inn}
C {lab_pin.sym} 1380 2400 0 0 {name=p320 lab=phi3}
C {lab_pin.sym} 1420 2430 0 1 {name=p321 lab=vss}
C {lab_pin.sym} 1420 2400 0 1 {name=p322 lab=vss}
T {S3a and S3b: in phase 3 each pair drain sits on its load and on the tail, so the tail current keeps both branches running} 0 2800 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2900 0 0 {name=MS3AN W=4 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2870 0 1 {name=p323 lab=load_a}
C {lab_pin.sym} -20 2900 0 0 {name=p324 lab=phi3}
C {lab_pin.sym} 20 2930 0 1 {name=p325 lab=inj_pair}
C {lab_pin.sym} 20 2900 0 1 {name=p326 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3100 0 0 {name=MS3AP W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3070 0 1 {name=p327 lab=inj_pair}
C {lab_pin.sym} -20 3100 0 0 {name=p328 lab=s3_b}
C {lab_pin.sym} 20 3130 0 1 {name=p329 lab=load_a}
C {lab_pin.sym} 20 3100 0 1 {name=p330 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2900 0 0 {name=MS3TAN W=4 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2870 0 1 {name=p331 lab=inj_pair}
C {lab_pin.sym} 180 2900 0 0 {name=p332 lab=phi3}
C {lab_pin.sym} 220 2930 0 1 {name=p333 lab=tail}
C {lab_pin.sym} 220 2900 0 1 {name=p334 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 3100 0 0 {name=MS3TAP W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 3070 0 1 {name=p335 lab=tail}
C {lab_pin.sym} 180 3100 0 0 {name=p336 lab=s3_b}
C {lab_pin.sym} 220 3130 0 1 {name=p337 lab=inj_pair}
C {lab_pin.sym} 220 3100 0 1 {name=p338 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2900 0 0 {name=MS3BN W=4 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2870 0 1 {name=p339 lab=load_b}
C {lab_pin.sym} 380 2900 0 0 {name=p340 lab=phi3}
C {lab_pin.sym} 420 2930 0 1 {name=p341 lab=pair_b}
C {lab_pin.sym} 420 2900 0 1 {name=p342 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 3100 0 0 {name=MS3BP W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 3070 0 1 {name=p343 lab=pair_b}
C {lab_pin.sym} 380 3100 0 0 {name=p344 lab=s3_b}
C {lab_pin.sym} 420 3130 0 1 {name=p345 lab=load_b}
C {lab_pin.sym} 420 3100 0 1 {name=p346 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 2900 0 0 {name=MS3TBN W=4 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 2870 0 1 {name=p347 lab=pair_b}
C {lab_pin.sym} 580 2900 0 0 {name=p348 lab=phi3}
C {lab_pin.sym} 620 2930 0 1 {name=p349 lab=tail}
C {lab_pin.sym} 620 2900 0 1 {name=p350 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 3100 0 0 {name=MS3TBP W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 3070 0 1 {name=p351 lab=tail}
C {lab_pin.sym} 580 3100 0 0 {name=p352 lab=s3_b}
C {lab_pin.sym} 620 3130 0 1 {name=p353 lab=pair_b}
C {lab_pin.sym} 620 3100 0 1 {name=p354 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2900 0 0 {name=MI3P W=1 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 2870 0 1 {name=p355 lab=vdd}
C {lab_pin.sym} 780 2900 0 0 {name=p356 lab=phi3}
C {lab_pin.sym} 820 2930 0 1 {name=p357 lab=s3_b}
C {lab_pin.sym} 820 2900 0 1 {name=p358 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 3100 0 0 {name=MI3N W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 3070 0 1 {name=p359 lab=s3_b}
C {lab_pin.sym} 780 3100 0 0 {name=p360 lab=phi3}
C {lab_pin.sym} 820 3130 0 1 {name=p361 lab=vss}
C {lab_pin.sym} 820 3100 0 1 {name=p362 lab=vss}
