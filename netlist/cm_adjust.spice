* cm_adjust.spice  written by `horim netlist` from build/horim/sizes.json; do not edit

.subckt cm_adjust VDD VSS INP INN VFF SWN0 SWN1 SWN2 SWN3 SWN4 SWN5 IBDAC IBOUT
* DAC and its reference diode
XDAC VDD VSS IBDAC TAIL SWN0 SWN1 SWN2 SWN3 SWN4 SWN5 dac_array
XMref0 REF0 IBDAC VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMrefsw0 IBDAC VSS REF0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMref1 REF1 IBDAC VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMrefsw1 IBDAC VSS REF1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMref2 REF2 IBDAC VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMrefsw2 IBDAC VSS REF2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMref3 REF3 IBDAC VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMrefsw3 IBDAC VSS REF3 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* pair with source resistors
XR1 TAIL S1 VSS rppd w=1u l=7.9u b=0
XR2 TAIL S2 VSS rppd w=1u l=7.9u b=0
XM1 D1 INP S1 TAIL sg13_lv_pmos w=48u l=0.5u ng=24
XM2 VFF INN S2 TAIL sg13_lv_pmos w=48u l=0.5u ng=24
* mirror
XM3 D1 D1 VSS VSS sg13_lv_nmos w=5u l=1u ng=5
XM4 VFF D1 VSS VSS sg13_lv_nmos w=5u l=1u ng=5
* output branch
XMbias IBOUT IBOUT VDD VDD sg13_lv_pmos w=1u l=1u ng=1
XM0 VFF IBOUT VDD VDD sg13_lv_pmos w=4u l=1u ng=4
XMiff VFF VFF VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1
.ends cm_adjust
