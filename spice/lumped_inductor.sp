* lumped inductor
.subckt lumped_inductor a b l=1n

* series loss for a Q of 15 at 2.45 GHz
l1 a mid {l}
r1 mid b {2*3.14159265*2.45e9*l/15}
.ends lumped_inductor
