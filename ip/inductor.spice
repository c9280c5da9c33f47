.subckt lumped_inductor A B l=6n q=10 f=2e9
l1 A loss {l}
r1 loss B {2*3.14159265359*f*l/q}  ; ngspice knows no pi in parameter expressions
.ends lumped_inductor
