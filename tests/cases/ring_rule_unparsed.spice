* nmos_closed through a subcircuit whose transistors are not counted
.subckt nmos_closed d g s b
X1 d g s b unit_nmos
.ends
