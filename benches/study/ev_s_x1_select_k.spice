* ev_s_x1, NAND2 and inverter forming P&G, transmission-gate XNOR selected by it (PS passes)
.subckt ev_s_x1 X PS P G VDD VSS
MN1 kb G m VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN2 m P VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP1 kb P VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
MP2 kb G VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
MN3 k kb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MP3 k kb VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
MN4 n k PS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MP4 n kb PS VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
MN5 n PS k VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MP5 n PS kb VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
MN6 X n VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MP6 X n VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
.ends ev_s_x1
