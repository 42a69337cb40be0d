* a made-up full adder whose carry follows A alone, so B and CI never move CO; S is the inverse of CI
.subckt fa_stuck_carry S CO A B CI VDD VSS
MN1 ab A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP1 ab A VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MN2 CO ab VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MP2 CO ab VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
MN3 S CI VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MP3 S CI VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
MN4 sink B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
.ends fa_stuck_carry
