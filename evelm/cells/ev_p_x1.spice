* ev_p_x1: X = P & Q, transmission-gate AND with pull-down and a two-stage output
.subckt ev_p_x1 X P Q VDD VSS
* Q inverter
MN1 qb Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MP1 qb Q VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
* n follows P through the transmission gate while Q is high and is held at VSS while Q is low
MN2 n Q P VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MP2 n qb P VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
MN3 n qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* restoring inverter and output
MN4 nb n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MP4 nb n VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
MN5 X nb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MP5 X nb VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
.ends ev_p_x1
