* ev_p_x1_long_keeper at ss, -40 C, 1.08 V: one flip case and one restore case, driven by sg13g2_inv_1 with four pass pins
.include header.spice
.include sg13g2_stdcell.spice

* the case design with the keeper gate brought out as KG
.subckt pk X P Q VDD VSS KG
XMN1 qb Q VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMP1 qb Q VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XMN2 n Q P VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN3 n qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN4 nb n VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XMP4 nb n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMPK n KG VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1
XMN5 X nb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP5 X nb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends pk

vdd vdd 0 1.08
vq q 0 1.08
vkg kg 0 0
vin in 0 pwl(0 1.08 0.2n 1.08 0.25n 0)
xdrv p in vdd 0 sg13g2_inv_1
x1 x1 p q vdd 0 kg pk
x2 x2 p q vdd 0 kg pk
x3 x3 p q vdd 0 kg pk
x4 x4 p q vdd 0 kg pk
xl1 l1 x1 vdd 0 sg13g2_inv_1
xl2 l2 x2 vdd 0 sg13g2_inv_1
xl3 l3 x3 vdd 0 sg13g2_inv_1
xl4 l4 x4 vdd 0 sg13g2_inv_1

* restoring inverter alone
vt tin 0 0
xtn tout tin 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1
xtp tout tin vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
bt tdiff 0 v=v(tout)-v(tin)

.control
set num_threads=1
op
echo "REF flip_node $&v(x1.n)"
dc vt 0 1.08 1m
meas dc trip find v(tin) when v(tdiff)=0
echo "REF trip $&trip"
alter vkg dc=1.08
tran 5p 3.5n 0 10p
meas tran half when v(p)=0.54 cross=1
let later = half + 1n
meas tran node find v(x1.n) at=$&later
echo "REF restore_node $&node"
quit
.endc
.end
