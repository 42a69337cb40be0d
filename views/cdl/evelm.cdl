* written by evelm build from evelm/cells/CELL.spice, every drawn cell's schematic

* ev_e_x1: X = PS ^ G, transmission-gate XNOR with an output inverter
.SUBCKT ev_e_x1 X PS G VDD VSS
*.PININFO PS:I G:I X:O VDD:B VSS:B
* PS inverter
MN1 psb PS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MP1 psb PS VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* n = XNOR: G through the transmission gate while PS is high, G inverted between psb and PS while PS is low
MN2 n PS G VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MP2 n psb G VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
MN3 n G PS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MP3 n G psb VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
* output
MN4 X n VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MP4 X n VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
.ENDS

* ev_e_x2: X = PS ^ G, ev_e_x1's transmission-gate XNOR with wider inner devices and a two-finger output inverter
.SUBCKT ev_e_x2 X PS G VDD VSS
*.PININFO PS:I G:I X:O VDD:B VSS:B
* PS inverter
MN1 psb PS VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP1 psb PS VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1
* n = XNOR: G through the transmission gate while PS is high, G inverted between psb and PS while PS is low
MN2 n PS G VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP2 n psb G VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MN3 n G PS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP3 n G psb VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* output, two fingers
MN4 X n VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MN5 X n VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MP4 X n VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
MP5 X n VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
.ENDS

* ev_es_x1: X = PS ^ G, NAND2 into OAI21 and an output inverter
.SUBCKT ev_es_x1 X PS G VDD VSS
*.PININFO PS:I G:I X:O VDD:B VSS:B
* k = !(PS & G)
MN1 k PS m VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN2 m G VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP1 k PS VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP2 k G VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* n = !((PS | G) & k), the XNOR
MN3 n k q VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN4 q PS VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN5 q G VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP3 n k VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP4 n PS r VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP5 r G VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* output, as ev_e_x1's
MN6 X n VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MP6 X n VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
.ENDS

* ev_fa_x1: S = A ^ B ^ CI, CO = maj(A, B, CI), mirror full adder sharing the carry's complement
.SUBCKT ev_fa_x1 S CO A B CI VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B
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
.ENDS

* ev_g_x1: X = G | (P & H), AOI21 and inverter sized for the carry input H
.SUBCKT ev_g_x1 X G P H VDD VSS
*.PININFO G:I P:I H:I X:O VDD:B VSS:B
* H sits next to nb in both stacks, so its edge finds the inner nodes already settled
MN1 nb G VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN2 nb H m VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MN3 m P VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MP1 j G VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
MP2 nb P j VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP3 nb H j VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* output
MN4 X nb VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MP4 X nb VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
.ENDS

* ev_gs_x1: X = G | (P & H), ev_g_x1's AOI21 and inverter at the static twins' uniform sizing
.SUBCKT ev_gs_x1 X G P H VDD VSS
*.PININFO G:I P:I H:I X:O VDD:B VSS:B
MN1 nb G VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN2 nb H m VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN3 m P VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP1 j G VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP2 nb P j VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP3 nb H j VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* output, as ev_g_x1's
MN4 X nb VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MP4 X nb VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
.ENDS

* ev_p_x1: X = P & Q, transmission-gate AND with pull-down and a two-stage output
.SUBCKT ev_p_x1 X P Q VDD VSS
*.PININFO P:I Q:I X:O VDD:B VSS:B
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
.ENDS

* ev_ps_x1: X = P & Q, NAND2 and inverter, the static twin of ev_p_x1
.SUBCKT ev_ps_x1 X P Q VDD VSS
*.PININFO P:I Q:I X:O VDD:B VSS:B
MN1 nb P m VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN2 m Q VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP1 nb P VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP2 nb Q VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* output, as ev_p_x1's
MN3 X nb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MP3 X nb VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
.ENDS

* ev_s_x1: X = PS ^ (P & G), NAND2 feeding a transmission-gate XOR selected by PS, and an output inverter
.SUBCKT ev_s_x1 X PS P G VDD VSS
*.PININFO PS:I P:I G:I X:O VDD:B VSS:B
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
.ENDS

* ev_ss_x1: X = PS ^ (P & G), NAND2, inverters, complementary series-parallel XOR of PS and the NAND, output inverter
.SUBCKT ev_ss_x1 X PS P G VDD VSS
*.PININFO PS:I P:I G:I X:O VDD:B VSS:B
* kb = !(P & G), G next to kb
MN1 kb G m VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN2 m P VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP1 kb P VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP2 kb G VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* inverters of PS and kb
MN3 psb PS VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP3 psb PS VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MN4 k kb VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP4 k kb VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* n = !(PS & kb | psb & k) = PS ^ kb
MN5 n PS a VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN6 a kb VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN7 n psb b VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MN8 b k VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP5 c PS VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP6 c kb VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP7 n psb c VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MP8 n k c VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* output, as ev_s_x1's
MN9 X n VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MP9 X n VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
.ENDS
