* nmos_closed: one NMOS in its p+ ring
.subckt nmos_closed d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8_lvt W=0.6 L=0.3
.ends
