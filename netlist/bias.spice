* bias.spice  written by `horim netlist` from build/horim/sizes.json; do not edit

.subckt bias VDD VSS EN IBEA IBDET IBDAC IBOUT
* enable inverter
XMENN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMENP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* core
XMN1 NB NB VSS VSS sg13_lv_nmos w=5u l=0.5u ng=10
XMN2 NX NB NR VSS sg13_lv_nmos w=20u l=0.5u ng=40
XRB NR VSS VSS rppd w=1u l=57.42u b=0
XMP1 NX NX VDD VDD sg13_lv_pmos w=2u l=0.5u ng=2
XMP2 NB NX VDD VDD sg13_lv_pmos w=2u l=0.5u ng=2
* start-up
XMSU1 SU VSS VDD VDD sg13_lv_pmos w=0.5u l=30u ng=1
XMSU2 SU NB VSS VSS sg13_lv_nmos w=8u l=0.5u ng=4
XMSU3 NX SU SK VSS sg13_lv_nmos w=1u l=0.5u ng=1
XMSU4 SK EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* power-down: gates to their rails, start-up armed
XMPD1 NX EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMPD2 NB ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMPD3 SU EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* outputs
XMO1 IBEA NX VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XMO2 IBDET NX VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XMO3 IBDAC NB VSS VSS sg13_lv_nmos w=2.5u l=0.5u ng=5
XMO4 IBOUT NB VSS VSS sg13_lv_nmos w=2.5u l=0.5u ng=5
.ends bias
