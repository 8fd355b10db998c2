v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @cell"
template="name=X1 cell=mim_6x6_w6p5_l6p5"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=top_a dir=inout sim_pinnumber=1}
B 5 -2.5 57.5 2.5 62.5 {name=bottom dir=inout sim_pinnumber=2}
T {top_a} 5 -35 0 0 0.15 0.15 {}
T {bottom} 5 22 0 0 0.15 0.15 {}
T {mim_array} -35 -8 0 0 0.25 0.25 {}
T {@name} 65 -55 0 0 0.2 0.2 {}
T {@cell} -60 45 0 0 0.2 0.2 {}
