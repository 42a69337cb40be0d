* ev_e_x2: X = PS ^ G, ev_e_x1's transmission-gate XNOR with wider inner devices and a two-finger output inverter
.subckt ev_e_x2 X PS G VDD VSS
* PS inverter
MN1 psb PS VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP1 psb PS VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1
* n = XNOR: G through the transmission gate while PS is high, G inverted between psb and PS while PS is low
MN2 n PS G VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP2 n psb G VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MN3 n G PS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP3 n G psb VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* output, two fingers
MN4 X n VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MN5 X n VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MP4 X n VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
MP5 X n VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
.ends ev_e_x2
