v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @cell"
template="name=X1 cell=diffpair_p_w6_l1p5_nf8"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 0 -50 0 {}
L 4 -50 -20 -50 20 {}
L 4 -40 -25 -40 25 {}
L 4 -40 -20 -20 -20 {}
L 4 -40 20 -20 20 {}
L 4 -20 20 -20 80 {}
L 4 100 0 50 0 {}
L 4 50 -20 50 20 {}
L 4 40 -25 40 25 {}
L 4 40 -20 20 -20 {}
L 4 40 20 20 20 {}
L 4 20 20 20 80 {}
L 4 -20 -20 -20 -40 {}
L 4 20 -20 20 -40 {}
L 4 -20 -40 20 -40 {}
L 4 0 -40 0 -80 {}
L 4 60 -60 60 -80 {}
B 5 -22.5 77.5 -17.5 82.5 {name=da dir=inout sim_pinnumber=1}
B 5 17.5 77.5 22.5 82.5 {name=db dir=inout sim_pinnumber=2}
B 5 -102.5 -2.5 -97.5 2.5 {name=ga dir=in sim_pinnumber=3}
B 5 97.5 -2.5 102.5 2.5 {name=gb dir=in sim_pinnumber=4}
B 5 -2.5 -82.5 2.5 -77.5 {name=s dir=inout sim_pinnumber=5}
B 5 57.5 -82.5 62.5 -77.5 {name=b dir=inout sim_pinnumber=6}
T {da} -25 45 0 1 0.15 0.15 {}
T {db} 25 45 0 0 0.15 0.15 {}
T {ga} -75 -15 0 0 0.15 0.15 {}
T {gb} 75 -15 0 1 0.15 0.15 {}
T {s} 5 -55 0 0 0.15 0.15 {}
T {b} 65 -55 0 1 0.15 0.15 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
T {@cell} -80 65 0 0 0.2 0.2 {}
