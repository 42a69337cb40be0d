* ev_ss_x1 study case: X = PS ^ (P & G), NAND2, then NOR2 into AOI21 for the XOR of PS and the NAND, and an output inverter (not kept)
.subckt ev_ss_x1 X PS P G VDD VSS
* kb = !(P & G), G next to kb
MN1 kb G m VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN2 m P VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP1 kb P VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP2 kb G VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* o = !(PS | kb)
MN3 o PS VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN4 o kb VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP3 o PS t VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP4 t kb VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* n = !(PS & kb | o) = PS ^ kb
MN5 n PS q VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN6 q kb VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN7 n o VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP5 r PS VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP6 r kb VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP7 n o r VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* output, as ev_s_x1's
MN8 X n VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MP8 X n VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
.ends ev_ss_x1
