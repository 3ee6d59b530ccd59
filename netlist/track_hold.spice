* track_hold.spice  written by `horim netlist` from build/horim/sizes.json; do not edit

.subckt track_hold VDD VSS P2 INP INN OUTP OUTN
* P2 inverter
XMIN P2B P2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIP P2B P2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* switches and hold capacitors
XMSPN OUTP P2 INP VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMSPP OUTP P2B INP VDD sg13_lv_pmos w=8u l=0.13u ng=2
XCHP OUTP VSS cap_cmim w=3u l=3u
XMSNN OUTN P2 INN VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMSNP OUTN P2B INN VDD sg13_lv_pmos w=8u l=0.13u ng=2
XCHN OUTN VSS cap_cmim w=3u l=3u
.ends track_hold
