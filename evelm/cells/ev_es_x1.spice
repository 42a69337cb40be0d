* ev_es_x1: X = PS ^ G, NAND2 into OAI21 and an output inverter
.subckt ev_es_x1 X PS G VDD VSS
* k = !(PS & G)
MN1 k PS m VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN2 m G VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP1 k PS VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP2 k G VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* n = !((PS | G) & k), the XNOR
MN3 n k q VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN4 q PS VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN5 q G VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP3 n k VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP4 n PS r VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP5 r G VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* output, as ev_e_x1's
MN6 X n VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MP6 X n VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
.ends ev_es_x1
