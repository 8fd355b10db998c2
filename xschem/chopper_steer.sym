v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @cell"
template="name=X1 cell=chopper_steer3_tg_n80_p120_l0p35"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 -20 60 -20 80 {}
L 4 20 60 20 80 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=in dir=inout sim_pinnumber=1}
B 5 -102.5 -22.5 -97.5 -17.5 {name=out1 dir=inout sim_pinnumber=2}
B 5 -102.5 -2.5 -97.5 2.5 {name=out2 dir=inout sim_pinnumber=3}
B 5 -102.5 17.5 -97.5 22.5 {name=out3 dir=inout sim_pinnumber=4}
B 5 97.5 -42.5 102.5 -37.5 {name=phi1 dir=inout sim_pinnumber=5}
B 5 97.5 -22.5 102.5 -17.5 {name=phi2 dir=inout sim_pinnumber=6}
B 5 97.5 -2.5 102.5 2.5 {name=phi3 dir=inout sim_pinnumber=7}
B 5 -22.5 77.5 -17.5 82.5 {name=vdd dir=inout sim_pinnumber=8}
B 5 17.5 77.5 22.5 82.5 {name=vss dir=inout sim_pinnumber=9}
T {in} -75 -50 0 0 0.15 0.15 {}
T {out1} -75 -30 0 0 0.15 0.15 {}
T {out2} -75 -10 0 0 0.15 0.15 {}
T {out3} -75 10 0 0 0.15 0.15 {}
T {phi1} 75 -50 0 1 0.15 0.15 {}
T {phi2} 75 -30 0 1 0.15 0.15 {}
T {phi3} 75 -10 0 1 0.15 0.15 {}
T {vdd} -15 45 0 0 0.15 0.15 {}
T {vss} 25 45 0 0 0.15 0.15 {}
T {chopper} -30 25 0 0 0.25 0.25 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
T {@cell} -80 85 0 0 0.2 0.2 {}
