* ev_ss_x1: X = PS ^ (P & G), NAND2, inverters, complementary series-parallel XOR of PS and the NAND, output inverter
.subckt ev_ss_x1 X PS P G VDD VSS
* kb = !(P & G), G next to kb
MN1 kb G m VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN2 m P VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP1 kb P VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP2 kb G VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* inverters of PS and kb
MN3 psb PS VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP3 psb PS VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MN4 k kb VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP4 k kb VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* n = !(PS & kb | psb & k) = PS ^ kb
MN5 n PS a VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN6 a kb VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN7 n psb b VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN8 b k VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP5 c PS VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP6 c kb VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP7 n psb c VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP8 n k c VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* output, as ev_s_x1's
MN9 X n VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MP9 X n VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
.ends ev_ss_x1
