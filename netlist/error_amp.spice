* error_amp.spice  written by `horim netlist` from build/horim/sizes.json; do not edit

.subckt error_amp VDD VSS EN INP INN OUTP OUTN VCMA IBIAS
* bias mirrors
XMNB IBIAS IBIAS VSS VSS sg13_lv_nmos w=10u l=4u ng=5 m=1
XMNP PB IBIAS VSS VSS sg13_lv_nmos w=10u l=4u ng=5 m=1
XMPB PB PB VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8 m=1
XMT TAIL PB VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8 m=4
* pair, n-well on the tail
XM1 DP INP TAIL TAIL sg13_lv_pmos w=12u l=2u ng=6 m=1
XM2 DN INN TAIL TAIL sg13_lv_pmos w=12u l=2u ng=6 m=1
* loads to the lifted node, and bleeds
XRL1 DP VL VSS rppd w=0.5u l=457.86u b=0
XRL2 DN VL VSS rppd w=0.5u l=457.86u b=0
XMD VL VL VSS VSS sg13_lv_nmos w=6u l=0.5u ng=3 m=2
XMBL1 DP BB SB1 VSS sg13_lv_nmos w=14u l=4u ng=7 m=1
XRB1 SB1 VSS VSS rppd w=0.5u l=53.7u b=0
XMBL2 DN BB SB2 VSS sg13_lv_nmos w=14u l=4u ng=7 m=1
XRB2 SB2 VSS VSS rppd w=0.5u l=53.7u b=0
* bleed reference, degenerated like the bleeds
XMPBB BB PB VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8 m=1
XMBB BB BB SBB VSS sg13_lv_nmos w=10u l=4u ng=5 m=1
XRBB SBB VSS VSS rppd w=0.5u l=70.57u b=0
* level shifters
XMF1 VDD DP OUTP VSS sg13_lv_nmos w=16u l=0.5u ng=8 m=1
XMS1 OUTP IBIAS VSS VSS sg13_lv_nmos w=20u l=4u ng=10 m=1
XMF2 VDD DN OUTN VSS sg13_lv_nmos w=16u l=0.5u ng=8 m=1
XMS2 OUTN IBIAS VSS VSS sg13_lv_nmos w=20u l=4u ng=10 m=1
* VCMA replica
XMTR TR PB VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8 m=2
XRK TR DR VSS rppd w=0.5u l=177.64u b=0
XRR DR VLR VSS rppd w=0.5u l=457.86u b=0
XMDR VLR VLR VSS VSS sg13_lv_nmos w=6u l=0.5u ng=3 m=1
XMR VCR VCR TR TR sg13_lv_pmos w=12u l=2u ng=6 m=1
XMBLR VCR BB SBR VSS sg13_lv_nmos w=14u l=4u ng=7 m=1
XRBR SBR VSS VSS rppd w=0.5u l=53.7u b=0
* VCMA buffer: PMOS pair in unity gain, VCMA sinks the sampler's resets
XMTB TB PB VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8 m=5
XMB1 DB VCR TB TB sg13_lv_pmos w=8u l=2u ng=4 m=1
XMB2 VCMA VCMA TB TB sg13_lv_pmos w=8u l=2u ng=4 m=1
XMB3 DB DB VSS VSS sg13_lv_nmos w=4u l=4u ng=2 m=1
XMB4 VCMA DB VSS VSS sg13_lv_nmos w=4u l=4u ng=2 m=1
XCD VCMA VSS cap_cmim w=20u l=20u
* power-down: PB to VDD, the NMOS bias line to VSS
XMENN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMENP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMPDP PB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMPDN IBIAS ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMPDB BB ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends error_amp
