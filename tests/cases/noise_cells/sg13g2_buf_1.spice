* a made-up stand-in for sg13g2_buf_1 in the port order of its extraction: two inverters, no parasitics
.subckt sg13g2_buf_1 X A VDD VSS
MN1 net1 A VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MP1 net1 A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
MN2 X net1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP2 X net1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
Cw0 X net1 0.2f
.ends sg13g2_buf_1
