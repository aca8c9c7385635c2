* lumped inductor, q = 12 at 5.8 ghz, outside the drawn core
.subckt ind a b l=1n
l1 a x {l}
r1 x b {2*3.14159265*5.8e9*l/12}
.ends ind
