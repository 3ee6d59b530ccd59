* detect.spice  written by `horim netlist` from build/horim/sizes.json; do not edit

.subckt detect VDD VSS INP INN VREF VRST VCMA PR PT P1 IBIAS XP XN
* bias diode of the sinks
XMB0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=2
* PR chain: PRV to the reset PMOS, PRF and PRB to the TGs
XMIPRAN PRA PR VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMIPRAP PRA PR VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMIPRDN PRD PRA VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMIPRDP PRD PRA VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMIPRVN PRV PRD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMIPRVP PRV PRD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 m=1
XMIPRFN PRF PRV VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMIPRFP PRF PRV VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 m=1
XMIPRBN PRB PRF VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMIPRBP PRB PRF VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 m=1
* clamp latch of sensor C: PT sets Q, PR clears it
XMLANA QB PT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMLANB QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMLAPA XMLAM PT VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMLAPB QB Q XMLAM VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMLBNA Q PR VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMLBNB Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMLBPA XMLBM PR VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMLBPB Q QB XMLBM VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* clamp drivers: CLBS = NOR(PR, Q), CLBR = NOR(PR, VSS), the same gates
XMNSNA CLBS PR VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMNSNB CLBS Q VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMNSPA XMNSM PR VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XMNSPB CLBS Q XMNSM VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XMISN CLS CLBS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMISP CLS CLBS VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMNRNA CLBR PR VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMNRNB CLBR VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMNRPA XMNRM PR VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XMNRPB CLBR VSS XMNRM VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XMIRN CLR CLBR VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMIRP CLR CLBR VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* P1 drivers and share phase
XMIP1N P1B P1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMIP1P P1B P1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XMID1N P1X P1B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMID1P P1X P1B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMID2N P1Y P1X VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMID2P P1Y P1X VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMID3N P1D P1Y VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMID3P P1D P1Y VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMSHNA SH P1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMSHNB SH P1D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMSHPA XMSHM P1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMSHPB SH P1D XMSHM VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
* plate networks: reset PMOS, TG to the source, dummy TG on the source
XMPA_P PLP PRV VRST VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XMPN_P PLP PRB INP VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XMPP_P PLP PRF INP VDD sg13_lv_pmos w=8u l=0.13u ng=4 m=1
XMQN_P INP PRF INP VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XMQP_P INP PRB INP VDD sg13_lv_pmos w=8u l=0.13u ng=4 m=1
XMPA_N PLN PRV VRST VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XMPN_N PLN PRB INN VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XMPP_N PLN PRF INN VDD sg13_lv_pmos w=8u l=0.13u ng=4 m=1
XMQN_N INN PRF INN VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XMQP_N INN PRB INN VDD sg13_lv_pmos w=8u l=0.13u ng=4 m=1
XMPA_RP PLRP PRV VRST VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XMPN_RP PLRP PRB VREF VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XMPP_RP PLRP PRF VREF VDD sg13_lv_pmos w=8u l=0.13u ng=4 m=1
XMQN_RP VREF PRF VREF VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XMQP_RP VREF PRB VREF VDD sg13_lv_pmos w=8u l=0.13u ng=4 m=1
XMPA_RN PLRN PRV VRST VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XMPN_RN PLRN PRB VREF VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XMPP_RN PLRN PRF VREF VDD sg13_lv_pmos w=8u l=0.13u ng=4 m=1
XMQN_RN VREF PRF VREF VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XMQP_RN VREF PRB VREF VDD sg13_lv_pmos w=8u l=0.13u ng=4 m=1
* sensor C, gate on the average of INP and INN
XCC_CP GC PLP cap_cmim w=7.29u l=7.29u
XCC_CN GC PLN cap_cmim w=7.29u l=7.29u
XMF_C VDD GC SC VSS sg13_lv_nmos w=20u l=2u ng=10 m=1
XMCP_C GC CLBS VDD VDD sg13_lv_pmos w=12u l=0.13u ng=3 m=1
XMCD_C GC CLS GC VDD sg13_lv_pmos w=6u l=0.13u ng=3 m=1
XMSK_C SC IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=8
* sensor R, gate on the two reference plates
XCC_RP GR PLRP cap_cmim w=7.29u l=7.29u
XCC_RN GR PLRN cap_cmim w=7.29u l=7.29u
XMF_R VDD GR SR VSS sg13_lv_nmos w=20u l=2u ng=10 m=1
XMCP_R GR CLBR VDD VDD sg13_lv_pmos w=12u l=0.13u ng=3 m=1
XMCD_R GR CLR GR VDD sg13_lv_pmos w=6u l=0.13u ng=3 m=1
XMSK_R SR IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=8
* flying capacitors, crossed so that each X node sees one top and one bottom plate
XCF1 A1 B1 cap_cmim w=5.1u l=5.1u
XCF2 B2 A2 cap_cmim w=5.1u l=5.1u
* sample gates
XMT1N A1 P1 SC VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMT1P A1 P1B SC VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XMT2N B1 P1 SR VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMT2P B1 P1B SR VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XMT3N A2 P1 SC VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMT3P A2 P1B SC VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XMT4N B2 P1 SR VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMT4P B2 P1B SR VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XMXP XP P1 VCMA VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMXN XN P1 VCMA VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* share switches
XMS1 A1 SH XP VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMS2 A2 SH XP VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMS3 B1 SH XN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMS4 B2 SH XN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends detect
