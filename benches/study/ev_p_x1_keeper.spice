* ev_p_x1, nMOS pass with pull-down, restoring stage and half keeper (first schematic)
.subckt ev_p_x1 X P Q VDD VSS
* Q inverter
MN1 qb Q VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP1 qb Q VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* pass node n: P through MN2 when Q is high, pulled to VSS when Q is low, so n is only ever degraded high
MN2 n Q P VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN3 n qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* restoring inverter with half keeper against the degraded high
MN4 nb n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MP4 nb n VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1
MPK n nb VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
* output
MN5 X nb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP5 X nb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends ev_p_x1
