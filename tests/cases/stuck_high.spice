* NAND of A and its own inverse: X is high for every input vector
.subckt stuck_high X A VDD VSS
MN1 ab A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP1 ab A VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MN2 X A s VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN3 s ab VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MP2 X A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
MP3 X ab VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends stuck_high
