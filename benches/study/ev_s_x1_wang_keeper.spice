* ev_s_x1, NAND2 and inverter forming P&G, Wang XNOR core with PS, restoring inverter and half keeper
.subckt ev_s_x1 X PS P G VDD VSS
MN1 kb P m VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN2 m G VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP1 kb P VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
MP2 kb G VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
MN3 k kb VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP3 k kb VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP4 j PS VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP5 n k j VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MN4 n k PS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN5 n PS k VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN6 X n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP6 X n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MPK n X VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
.ends ev_s_x1
