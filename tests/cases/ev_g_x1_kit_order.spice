* ev_g_x1 with both stacks in sg13g2_a21o_1's order: G next to nb in the pMOS stack, P next to nb in the nMOS stack
.subckt ev_g_x1_kit_order X G P H VDD VSS
MN1 nb G VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN2 nb P m VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MN3 m H VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MP1 nb G j VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
MP2 j P VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP3 j H VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* output
MN4 X nb VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MP4 X nb VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
.ends ev_g_x1_kit_order
