* ev_p_x1 with its keeper on n but gated from the restoring stage of a second pass node m
.subckt ev_p_x1_misread X P Q VDD VSS
MN1 qb Q VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP1 qb Q VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MN2 n Q P VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN3 n qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN6 m Q P VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN7 m qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN4 nb m VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MP4 nb m VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1
MPK n nb VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1
MN5 X nb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP5 X nb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends ev_p_x1_misread
