v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @cell"
template="name=X1 cell=mirror_p_gate_1_w4p8_l1p5_cas"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 40 -80 40 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 0 80 0 100 {}
L 4 60 80 60 100 {}
B 5 97.5 -42.5 102.5 -37.5 {name=out1 dir=inout sim_pinnumber=1}
B 5 97.5 -2.5 102.5 2.5 {name=out1_mid dir=inout sim_pinnumber=2}
B 5 -102.5 -42.5 -97.5 -37.5 {name=g dir=inout sim_pinnumber=3}
B 5 -102.5 37.5 -97.5 42.5 {name=casc dir=inout sim_pinnumber=4}
B 5 -2.5 97.5 2.5 102.5 {name=s dir=inout sim_pinnumber=5}
B 5 57.5 97.5 62.5 102.5 {name=b dir=inout sim_pinnumber=6}
T {g} -75 -50 0 0 0.15 0.15 {}
T {casc} -75 30 0 0 0.15 0.15 {}
T {out1} 75 -50 0 1 0.15 0.15 {}
T {out1_mid} 75 -10 0 1 0.15 0.15 {}
T {s} 5 65 0 0 0.15 0.15 {}
T {b} 65 65 0 1 0.15 0.15 {}
T {mirror} -30 -72 0 0 0.25 0.25 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
T {@cell} -80 105 0 0 0.2 0.2 {}
