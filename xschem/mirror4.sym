v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @cell"
template="name=X1 cell=mirror_n_1to1x4_w0p42_l0p35"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 0 60 0 80 {}
L 4 60 60 60 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=in dir=inout sim_pinnumber=1}
B 5 97.5 -42.5 102.5 -37.5 {name=out1 dir=inout sim_pinnumber=2}
B 5 97.5 -22.5 102.5 -17.5 {name=out2 dir=inout sim_pinnumber=3}
B 5 97.5 -2.5 102.5 2.5 {name=out3 dir=inout sim_pinnumber=4}
B 5 97.5 17.5 102.5 22.5 {name=out4 dir=inout sim_pinnumber=5}
B 5 -2.5 77.5 2.5 82.5 {name=s dir=inout sim_pinnumber=6}
B 5 57.5 77.5 62.5 82.5 {name=b dir=inout sim_pinnumber=7}
T {in} -75 -30 0 0 0.15 0.15 {}
T {out1} 75 -50 0 1 0.15 0.15 {}
T {out2} 75 -30 0 1 0.15 0.15 {}
T {out3} 75 -10 0 1 0.15 0.15 {}
T {out4} 75 10 0 1 0.15 0.15 {}
T {s} 5 45 0 0 0.15 0.15 {}
T {b} 65 45 0 1 0.15 0.15 {}
T {mirror} -50 -8 0 0 0.25 0.25 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
T {@cell} -80 65 0 0 0.2 0.2 {}
