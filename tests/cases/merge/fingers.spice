* Two fingers of one device drawn in opposite orientation with unequal
* junction values, a shorted dummy pair, a lone finger that matches nothing
* in the schematic, and a capacitor marked by Magic's inline comment.
.subckt cell_flat d g s
+ b
X0 d g s b sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=3 ps=8 w=2 l=0.5
X1 s g d b sky130_fd_pr__nfet_01v8_lvt ad=5 pd=12 as=9 ps=18 w=2 l=0.5
X2 s b s b sky130_fd_pr__nfet_01v8_lvt ad=2 pd=6 as=0 ps=0 w=2 l=0.5
X3 s b s b sky130_fd_pr__nfet_01v8_lvt ad=4 pd=10 as=0 ps=0 w=2 l=0.5
X4 d g b b sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=1 l=0.5
C0 d s 1f
C1 s d 2f
C2 g VSUBS 0.5f $ **FLOATING
C3 d d 3f
C4 x1/n g 0.25f
.ends
