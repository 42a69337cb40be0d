* keeperless Wang XNOR probe: four-transistor core and a plain output inverter, no keeper
.subckt wang_xnor_nokeeper X A B VDD VSS
* XNOR core: nMOS pass devices give the lows, series pMOS the high for A=B=0
* For A=B=1 the nMOS pass devices leave n degraded high at about VDD - Vtn
MN1 n A B VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN2 n B A VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MP1 n A m VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
MP2 m B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* output
MN3 X n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MP3 X n VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1
.ends wang_xnor_nokeeper
