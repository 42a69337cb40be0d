* keeperless Wang XNOR probe: four-transistor core and a plain output inverter, no keeper
.subckt wang_xnor_nokeeper X A B VDD VSS
MP1 n A B VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
MP2 n B A VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
MN1 n A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN2 n B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN3 X n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MP3 X n VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1
.ends wang_xnor_nokeeper
