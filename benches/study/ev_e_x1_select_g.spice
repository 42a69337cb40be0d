* ev_e_x1, transmission-gate XNOR selected by G (PS passes), at the chosen cell's sizes
.subckt ev_e_x1 X PS G VDD VSS
MN1 gb G VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MP1 gb G VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MN2 n G PS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MP2 n gb PS VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
MN3 n PS G VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MP3 n PS gb VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
MN4 X n VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MP4 X n VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
.ends ev_e_x1
