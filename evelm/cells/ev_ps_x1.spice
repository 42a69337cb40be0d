* ev_ps_x1: X = P & Q, NAND2 and inverter, the static twin of ev_p_x1
.subckt ev_ps_x1 X P Q VDD VSS
MN1 nb P m VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN2 m Q VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP1 nb P VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP2 nb Q VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* output, as ev_p_x1's
MN3 X nb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MP3 X nb VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
.ends ev_ps_x1
