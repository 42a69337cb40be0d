* ev_fa_x1 study case: S = A ^ B ^ CI, CO = maj(A, B, CI), conventional static full adder without sharing: its own XOR3 and majority gate in complementary CMOS (not kept)
.subckt ev_fa_x1 S CO A B CI VDD VSS
* input complements for the XOR3
MN1 ab A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP1 ab A VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MN2 bb B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP2 bb B VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MN3 cib CI VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP3 cib CI VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* sb = !(A ^ B ^ CI): an nMOS stack for each odd vector, a pMOS stack for each even one
MN4 sb A n1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN5 n1 bb n2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN6 n2 cib VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN7 sb ab n3 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN8 n3 B n4 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN9 n4 cib VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN10 sb ab n5 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN11 n5 bb n6 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN12 n6 CI VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN13 sb A n7 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN14 n7 B n8 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN15 n8 CI VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP4 sb A p1 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP5 p1 B p2 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP6 p2 CI VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP7 sb A p3 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP8 p3 bb p4 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP9 p4 cib VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP10 sb ab p5 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP11 p5 B p6 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP12 p6 cib VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP13 sb ab p7 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP14 p7 bb p8 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP15 p8 CI VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* cob = !(A B + CI (A + B)), the pMOS network the dual of the nMOS one
MN16 cob A n9 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN17 n9 B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN18 cob CI n10 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN19 n10 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN20 n10 B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP16 p9 A VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP17 p9 B VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP18 cob CI p9 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP19 cob A p10 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP20 p10 B p9 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* outputs, as ev_fa_x1's
MN21 S sb VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MP21 S sb VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
MN22 CO cob VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MP22 CO cob VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
.ends ev_fa_x1
