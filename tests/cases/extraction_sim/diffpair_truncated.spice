* diffpair_n_w5_l1_nf16, per-finger netlist cut off in the middle of a device line
.subckt diffpair_n_w5_l1_nf16 da db ga gb s vss
X0 s ga da vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1
X1 s gb db vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1
X2 s vss s vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=37.7 ps=275.07999 w=5 l=1
X3 s vss s vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0 ps=0 w=5 l=1
X4 da ga s vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1
X5 s gb db vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1
X6 da ga s vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1
X7 da ga s vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1
X8 s gb db vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1
X9 s ga da vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1
X10 s vss s vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.2