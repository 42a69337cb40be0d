* ev_fa_x1: S = A ^ B ^ CI, CO = maj(A, B, CI), mirror full adder sharing the carry's complement
.subckt ev_fa_x1 S CO A B CI VDD VSS
* cob = !(A B + CI (A + B)), built once; the pMOS network mirrors the nMOS one
MN1 cob A n1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN2 n1 B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN3 cob CI n2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN4 n2 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN5 n2 B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP1 cob A p1 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP2 p1 B VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP3 cob CI p2 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP4 p2 A VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP5 p2 B VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* sb = !(cob (A + B + CI) + A B CI), taking cob as an input of the same complex gate
MN6 sb cob n3 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN7 n3 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN8 n3 B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN9 n3 CI VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN10 sb A n4 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN11 n4 B n5 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN12 n5 CI VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP6 sb cob p3 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP7 p3 A VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP8 p3 B VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP9 p3 CI VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP10 sb A p4 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP11 p4 B p5 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP12 p5 CI VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* outputs
MN13 S sb VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MP13 S sb VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
MN14 CO cob VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MP14 CO cob VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
.ends ev_fa_x1
