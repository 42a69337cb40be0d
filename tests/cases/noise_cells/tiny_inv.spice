* a made-up inverter for the noise study's tiny adder
.subckt tiny_inv X A VDD VSS
MN1 X A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP1 X A VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
.ends tiny_inv
