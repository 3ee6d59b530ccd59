ea_offset  input-referred offset of error_amp
* ============================================================================
* ea_offset.sp  Input-referred offset of error_amp
* ============================================================================

.option reltol=1e-5

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

vvdd  VDD   0 {vdd}
ven   EN    0 {vdd}
vdet  IBDET 0 0.6
xb    VDD 0 EN IBEA IBDET IBDAC IBOUT bias

* ----------------------------------------------------------------------------
* Amplifier with a differential input around VCMA
* ----------------------------------------------------------------------------

vdiff DIFF  0 0
einp  INP   VCMA DIFF 0 0.5
einn  INN   VCMA DIFF 0 -0.5
xea   VDD 0 EN INP INN OUTP OUTN VCMA IBEA error_amp

* ----------------------------------------------------------------------------
* Load of track_hold, tracking, and cm_adjust at code 63
* ----------------------------------------------------------------------------

vp2   P2    0 {vdd}
xth   VDD 0 P2 OUTP OUTN HOLDP HOLDN track_hold
vvff  VFF   0 0.55
xcm   VDD 0 HOLDP HOLDN VFF 0 0 0 0 0 0 IBDAC IBOUT cm_adjust

* ----------------------------------------------------------------------------
* Input that nulls the output
* ----------------------------------------------------------------------------

.control
set num_threads=1

dc vdiff -20m 20m 0.1m
let output_diff = v(outp) - v(outn)
meas dc null_input when output_diff=0
if length(null_input) = 1
  let ea_offset_mv = -1000 * null_input
  print ea_offset_mv
else
  echo Error: output does not cross zero within +-20 mV
  quit 1
end
.endc
