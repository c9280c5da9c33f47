.subckt stage G D VSS
xm1 D G mid VSS sg13_lv_nmos w=10u l=0.13u ng=2
+ as=1p ad=1p ps=4u pd=4u ; input device
xrs mid VSS VSS rsil w=1u l=2u b=0
.ends stage

.subckt lna_core G D GAIN_HI VDD VSS
xstage G D VSS stage
xswitch D GAIN_HI VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4
xwire D VSS cparasitic c=50f
.ends lna_core

* A later definition of the same name is ignored, as in ngspice.
.subckt stage G D VSS
xwrong D G VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends stage
