* two outputs: S follows A inverted, and CO is held high by a pMOS whose gate sits on VSS
.subckt stuck_carry S CO A VDD VSS
MN1 S A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP1 S A VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP2 CO VSS VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
.ends stuck_carry
