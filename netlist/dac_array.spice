* dac_array.spice  written by `horim netlist` from build/horim/sizes.json and design/dac.toml; do not edit

.subckt dac_array VDD VSS VB OUT SWN0 SWN1 SWN2 SWN3 SWN4 SWN5
Xr00c00 VDD dac_dummy
Xr00c01 VDD dac_dummy
Xr00c02 VDD dac_dummy
Xr00c03 VDD dac_dummy
Xr00c04 VDD dac_dummy
Xr00c05 VDD dac_dummy
Xr00c06 VDD dac_dummy
Xr00c07 VDD dac_dummy
Xr00c08 VDD dac_dummy
Xr00c09 VDD dac_dummy
Xr00c10 VDD dac_dummy
Xr01c00 VDD dac_dummy
Xr01c01 VDD dac_dummy
Xr01c02 VDD dac_dummy
Xr01c03 OUT VSS VB VDD dac_unit
Xr01c04 OUT SWN5 VB VDD dac_unit
Xr01c05 OUT SWN5 VB VDD dac_unit
Xr01c06 OUT SWN2 VB VDD dac_unit
Xr01c07 OUT SWN5 VB VDD dac_unit
Xr01c08 VDD dac_dummy
Xr01c09 VDD dac_dummy
Xr01c10 VDD dac_dummy
Xr02c00 VDD dac_dummy
Xr02c01 OUT SWN5 VB VDD dac_unit
Xr02c02 OUT SWN4 VB VDD dac_unit
Xr02c03 OUT SWN4 VB VDD dac_unit
Xr02c04 OUT SWN4 VB VDD dac_unit
Xr02c05 OUT VSS VB VDD dac_unit
Xr02c06 OUT SWN5 VB VDD dac_unit
Xr02c07 OUT SWN5 VB VDD dac_unit
Xr02c08 OUT SWN5 VB VDD dac_unit
Xr02c09 VDD dac_dummy
Xr02c10 VDD dac_dummy
Xr03c00 VDD dac_dummy
Xr03c01 OUT SWN3 VB VDD dac_unit
Xr03c02 OUT SWN5 VB VDD dac_unit
Xr03c03 OUT SWN4 VB VDD dac_unit
Xr03c04 OUT SWN5 VB VDD dac_unit
Xr03c05 OUT SWN5 VB VDD dac_unit
Xr03c06 OUT SWN2 VB VDD dac_unit
Xr03c07 OUT SWN5 VB VDD dac_unit
Xr03c08 OUT SWN3 VB VDD dac_unit
Xr03c09 OUT SWN4 VB VDD dac_unit
Xr03c10 VDD dac_dummy
Xr04c00 VDD dac_dummy
Xr04c01 OUT SWN4 VB VDD dac_unit
Xr04c02 OUT SWN5 VB VDD dac_unit
Xr04c03 OUT SWN4 VB VDD dac_unit
Xr04c04 OUT SWN5 VB VDD dac_unit
Xr04c05 OUT SWN4 VB VDD dac_unit
Xr04c06 OUT SWN3 VB VDD dac_unit
Xr04c07 OUT SWN5 VB VDD dac_unit
Xr04c08 OUT SWN1 VB VDD dac_unit
Xr04c09 OUT SWN5 VB VDD dac_unit
Xr04c10 VDD dac_dummy
Xr05c00 VDD dac_dummy
Xr05c01 OUT VSS VB VDD dac_unit
Xr05c02 OUT SWN3 VB VDD dac_unit
Xr05c03 OUT VSS VB VDD dac_unit
Xr05c04 OUT SWN5 VB VDD dac_unit
Xr05c05 OUT SWN0 VB VDD dac_unit
Xr05c06 OUT SWN5 VB VDD dac_unit
Xr05c07 OUT VSS VB VDD dac_unit
Xr05c08 OUT SWN3 VB VDD dac_unit
Xr05c09 OUT VSS VB VDD dac_unit
Xr05c10 VDD dac_dummy
Xr06c00 VDD dac_dummy
Xr06c01 OUT SWN5 VB VDD dac_unit
Xr06c02 OUT SWN1 VB VDD dac_unit
Xr06c03 OUT SWN5 VB VDD dac_unit
Xr06c04 OUT SWN3 VB VDD dac_unit
Xr06c05 OUT SWN4 VB VDD dac_unit
Xr06c06 OUT SWN5 VB VDD dac_unit
Xr06c07 OUT SWN4 VB VDD dac_unit
Xr06c08 OUT SWN5 VB VDD dac_unit
Xr06c09 OUT SWN4 VB VDD dac_unit
Xr06c10 VDD dac_dummy
Xr07c00 VDD dac_dummy
Xr07c01 OUT SWN4 VB VDD dac_unit
Xr07c02 OUT SWN3 VB VDD dac_unit
Xr07c03 OUT SWN5 VB VDD dac_unit
Xr07c04 OUT SWN2 VB VDD dac_unit
Xr07c05 OUT SWN5 VB VDD dac_unit
Xr07c06 OUT SWN5 VB VDD dac_unit
Xr07c07 OUT SWN4 VB VDD dac_unit
Xr07c08 OUT SWN5 VB VDD dac_unit
Xr07c09 OUT SWN3 VB VDD dac_unit
Xr07c10 VDD dac_dummy
Xr08c00 VDD dac_dummy
Xr08c01 VDD dac_dummy
Xr08c02 OUT SWN5 VB VDD dac_unit
Xr08c03 OUT SWN5 VB VDD dac_unit
Xr08c04 OUT SWN5 VB VDD dac_unit
Xr08c05 OUT VSS VB VDD dac_unit
Xr08c06 OUT SWN4 VB VDD dac_unit
Xr08c07 OUT SWN4 VB VDD dac_unit
Xr08c08 OUT SWN4 VB VDD dac_unit
Xr08c09 OUT SWN5 VB VDD dac_unit
Xr08c10 VDD dac_dummy
Xr09c00 VDD dac_dummy
Xr09c01 VDD dac_dummy
Xr09c02 VDD dac_dummy
Xr09c03 OUT SWN5 VB VDD dac_unit
Xr09c04 OUT SWN2 VB VDD dac_unit
Xr09c05 OUT SWN5 VB VDD dac_unit
Xr09c06 OUT SWN5 VB VDD dac_unit
Xr09c07 OUT VSS VB VDD dac_unit
Xr09c08 VDD dac_dummy
Xr09c09 VDD dac_dummy
Xr09c10 VDD dac_dummy
Xr10c00 VDD dac_dummy
Xr10c01 VDD dac_dummy
Xr10c02 VDD dac_dummy
Xr10c03 VDD dac_dummy
Xr10c04 VDD dac_dummy
Xr10c05 VDD dac_dummy
Xr10c06 VDD dac_dummy
Xr10c07 VDD dac_dummy
Xr10c08 VDD dac_dummy
Xr10c09 VDD dac_dummy
Xr10c10 VDD dac_dummy
.ends dac_array

.subckt dac_unit OUT SW VB VDD
XMsource MID VB VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMswitch OUT SW MID VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends dac_unit

.subckt dac_dummy VDD
XMsource VDD VDD VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMswitch VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends dac_dummy
