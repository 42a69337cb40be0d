* ev_es_x1 study case: X = PS ^ G, input inverters, complementary series-parallel XNOR and an output inverter (not kept)
.subckt ev_es_x1 X PS G VDD VSS
MN1 psb PS VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP1 psb PS VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MN2 gb G VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP2 gb G VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* n = !(PS & gb | psb & G), the XNOR
MN3 n PS a VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN4 a gb VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN5 n psb b VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN6 b G VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP3 c PS VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP4 c gb VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP5 n psb c VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP6 n G c VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* output, as ev_e_x1's
MN7 X n VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MP7 X n VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
.ends ev_es_x1
