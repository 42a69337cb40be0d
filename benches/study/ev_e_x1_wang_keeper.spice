* ev_e_x1, Wang four-transistor XNOR core, restoring inverter and half keeper
.subckt ev_e_x1 X PS G VDD VSS
* n is XNOR: pulled up by the pMOS stack, passed low by either nMOS, left low of VDD when both inputs are high
MP1 m PS VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP2 n G m VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MN1 n G PS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN2 n PS G VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN3 X n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP3 X n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MPK n X VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
.ends ev_e_x1
