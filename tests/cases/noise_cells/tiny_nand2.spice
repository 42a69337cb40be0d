* a made-up two-input NAND for the noise study's tiny adder
.subckt tiny_nand2 X A B VDD VSS
MN1 X A s VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN2 s B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MP1 X A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
MP2 X B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends tiny_nand2
