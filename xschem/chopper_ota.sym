v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist chopper_ota"
template="name=X1"
}
V {}
S {}
E {}
L 4 -100 -180 100 -180 {}
L 4 100 -180 100 260 {}
L 4 100 260 -100 260 {}
L 4 -100 260 -100 -180 {}
L 4 -120 -150 -100 -150 {}
L 4 -120 -110 -100 -110 {}
L 4 -120 -70 -100 -70 {}
L 4 -120 -30 -100 -30 {}
L 4 -120 10 -100 10 {}
L 4 -120 50 -100 50 {}
L 4 -120 90 -100 90 {}
L 4 -120 130 -100 130 {}
L 4 100 -150 120 -150 {}
L 4 100 -110 120 -110 {}
L 4 100 -70 120 -70 {}
L 4 100 -30 120 -30 {}
L 4 100 10 120 10 {}
L 4 100 50 120 50 {}
L 4 100 90 120 90 {}
L 4 100 130 120 130 {}
L 4 -120 170 -100 170 {}
L 4 -120 210 -100 210 {}
L 4 100 170 120 170 {}
B 5 -122.5 -152.5 -117.5 -147.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 -122.5 -112.5 -117.5 -107.5 {name=vss dir=inout sim_pinnumber=2}
B 5 -122.5 -72.5 -117.5 -67.5 {name=inp dir=in sim_pinnumber=3}
B 5 -122.5 -32.5 -117.5 -27.5 {name=inn dir=in sim_pinnumber=4}
B 5 117.5 -152.5 122.5 -147.5 {name=vcm dir=out sim_pinnumber=5}
B 5 -122.5 7.5 -117.5 12.5 {name=ibias dir=in sim_pinnumber=6}
B 5 -122.5 47.5 -117.5 52.5 {name=phi1 dir=in sim_pinnumber=7}
B 5 -122.5 87.5 -117.5 92.5 {name=phi2 dir=in sim_pinnumber=8}
B 5 -122.5 127.5 -117.5 132.5 {name=phi3 dir=in sim_pinnumber=9}
B 5 117.5 -112.5 122.5 -107.5 {name=out dir=out sim_pinnumber=10}
B 5 117.5 -72.5 122.5 -67.5 {name=out1 dir=out sim_pinnumber=11}
B 5 117.5 -32.5 122.5 -27.5 {name=out2 dir=out sim_pinnumber=12}
B 5 117.5 7.5 122.5 12.5 {name=vref dir=inout sim_pinnumber=13}
B 5 117.5 47.5 122.5 52.5 {name=inj_pair dir=inout sim_pinnumber=14}
B 5 117.5 87.5 122.5 92.5 {name=inj_mirror dir=inout sim_pinnumber=15}
B 5 117.5 127.5 122.5 132.5 {name=tail dir=inout sim_pinnumber=16}
B 5 -122.5 167.5 -117.5 172.5 {name=cm dir=in sim_pinnumber=17}
B 5 -122.5 207.5 -117.5 212.5 {name=short dir=in sim_pinnumber=18}
B 5 117.5 167.5 122.5 172.5 {name=vcg dir=out sim_pinnumber=19}
T {vdd} -95 -158 0 0 0.15 0.15 {}
T {vss} -95 -118 0 0 0.15 0.15 {}
T {inp} -95 -78 0 0 0.15 0.15 {}
T {inn} -95 -38 0 0 0.15 0.15 {}
T {ibias} -95 2 0 0 0.15 0.15 {}
T {phi1} -95 42 0 0 0.15 0.15 {}
T {phi2} -95 82 0 0 0.15 0.15 {}
T {phi3} -95 122 0 0 0.15 0.15 {}
T {vcm} 95 -158 0 1 0.15 0.15 {}
T {out} 95 -118 0 1 0.15 0.15 {}
T {out1} 95 -78 0 1 0.15 0.15 {}
T {out2} 95 -38 0 1 0.15 0.15 {}
T {vref} 95 2 0 1 0.15 0.15 {}
T {inj_pair} 95 42 0 1 0.15 0.15 {}
T {inj_mirror} 95 82 0 1 0.15 0.15 {}
T {tail} 95 122 0 1 0.15 0.15 {}
T {cm} -95 162 0 0 0.15 0.15 {}
T {short} -95 202 0 0 0.15 0.15 {}
T {vcg} 95 162 0 1 0.15 0.15 {}
T {chopper_ota} -40 -8 0 0 0.25 0.25 {}
T {@name} 105 -195 0 0 0.2 0.2 {}
