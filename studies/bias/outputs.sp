bias_outputs  bias output currents into cm_adjust at code 63
* ============================================================================
* outputs.sp  IBDAC and IBOUT of the bias into cm_adjust at code 63
* ============================================================================

* The bias of the included netlist feeds the schematic cm_adjust (code 63,
* inputs at 0.35 V, the T/H CM of cm_path, VFF free on its own diode);
* IBEA and IBDET run into sources at the levels of their diodes.
.include $ROOT/netlist/dac_array.spice
.include $ROOT/netlist/cm_adjust.spice

vvdd  VDD   0 {vdd}
vmb   VDD   VDDB 0
vmcm  VDD   VDDM 0
ven   EN    0 {vdd}
vea   IBEA  0 0.3
vdet  IBDET 0 0.45
vmdac IBDACM IBDAC 0
vmout IBOUTM IBOUT 0
vin   IN    0 0.35
vsw   SW    0 0
xb    VDDB 0 EN IBEA IBDET IBDAC IBOUT bias
xcm   VDDM 0 IN IN VFF SW SW SW SW SW SW IBDACM IBOUTM cm_adjust

.control
set num_threads=1
op
let ibdac_ua = 1e6 * i(vmdac)
let ibout_ua = 1e6 * i(vmout)
let cm_ua = 1e6 * i(vmcm)
let bias_ua = 1e6 * i(vmb)
let ibea_ua = 1e6 * i(vea)
let ibdet_ua = 1e6 * i(vdet)
let vibdac = v(ibdacm)
let vibout = v(iboutm)
let vff = v(vff)
print ibdac_ua ibout_ua cm_ua bias_ua vibdac vibout vff ibea_ua ibdet_ua
.endc
