* ev_s_x1: X = PS ^ (P & G), NAND2 feeding a transmission-gate XOR selected by PS, and an output inverter
.subckt ev_s_x1 X PS P G VDD VSS
* kb = !(P & G), G next to kb
MN1 kb G m VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN2 m P VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP1 kb P VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
MP2 kb G VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
* PS inverter
MN3 psb PS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MP3 psb PS VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
* n = PS ^ kb: kb through the transmission gate while PS is low, kb inverted between PS and psb while PS is high
MN4 n psb kb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MP4 n PS kb VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
MN5 n kb psb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MP5 n kb PS VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
* output
MN6 X n VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MP6 X n VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
.ends ev_s_x1
