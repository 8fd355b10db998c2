* Schematic of fingers.spice: the first of two parallel devices names the
* merged pair, and X0 is taken, so the unmatched finger must skip it
.subckt cell d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5
XM2 d g s b sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5
X0 d b d b sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5
XMD1 s b s b sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5
.ends
