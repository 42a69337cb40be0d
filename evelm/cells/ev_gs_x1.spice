* ev_gs_x1: X = G | (P & H), ev_g_x1's AOI21 and inverter at the static twins' uniform sizing
.subckt ev_gs_x1 X G P H VDD VSS
MN1 nb G VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN2 nb H m VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN3 m P VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP1 j G VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP2 nb P j VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP3 nb H j VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* output, as ev_g_x1's
MN4 X nb VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MP4 X nb VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
.ends ev_gs_x1
