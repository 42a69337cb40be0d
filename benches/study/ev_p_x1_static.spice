* ev_p_x1 as static CMOS, NAND2 and inverter at the chosen cell's output sizes
.subckt ev_p_x1 X P Q VDD VSS
MN1 nb P m VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN2 m Q VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP1 nb P VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
MP2 nb Q VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
MN3 X nb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MP3 X nb VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
.ends ev_p_x1
