* ev_g_x1, AOI21 and inverter at sg13g2_a21o_1's sizes (the static twins' uniform sizing), H at the bottom of the nMOS stack
.subckt ev_g_x1 X G P H VDD VSS
MN1 nb G VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MN2 nb P m VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MN3 m H VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MP1 j P VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
MP2 j H VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
MP3 nb G j VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
MN4 X nb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP4 X nb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends ev_g_x1
