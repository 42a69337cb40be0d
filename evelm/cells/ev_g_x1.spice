* ev_g_x1: X = G | (P & H), AOI21 and inverter sized for the carry input H
.subckt ev_g_x1 X G P H VDD VSS
* H sits next to nb in both stacks, so its edge finds the inner nodes already settled
MN1 nb G VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN2 nb H m VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MN3 m P VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MP1 j G VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
MP2 nb P j VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP3 nb H j VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* output
MN4 X nb VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MP4 X nb VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
.ends ev_g_x1
