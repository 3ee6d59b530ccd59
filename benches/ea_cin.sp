ea_cin  differential input capacitance of error_amp at 10 MHz
* ============================================================================
* ea_cin.sp  Differential input capacitance of error_amp
* ============================================================================

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

vvdd  VDD   0 {vdd}
ven   EN    0 {vdd}
vdet  IBDET 0 0.6
xb    VDD 0 EN IBEA IBDET IBDAC IBOUT bias

* ----------------------------------------------------------------------------
* Amplifier at its own input CM
* ----------------------------------------------------------------------------

vinp  INP   VCMA dc 0 ac 0.5
vinn  INN   VCMA dc 0 ac -0.5
xea   VDD 0 EN INP INN OUTP OUTN VCMA IBEA error_amp

* ----------------------------------------------------------------------------
* Load of track_hold, tracking, and cm_adjust at code 63
* ----------------------------------------------------------------------------

vp2   P2    0 {vdd}
xth   VDD 0 P2 OUTP OUTN HOLDP HOLDN track_hold
vvff  VFF   0 0.55
xcm   VDD 0 HOLDP HOLDN VFF 0 0 0 0 0 0 IBDAC IBOUT cm_adjust

* ----------------------------------------------------------------------------
* Input capacitance
* ----------------------------------------------------------------------------

.control
set num_threads=1

* With 1 V across the inputs, Im of the current into INP over 2 pi f is
* the capacitance between INP and INN. i(vinp) is the current into the
* source at INP, so the pin takes its negative.
ac dec 10 1meg 100meg
let cin_curve = imag(-i(vinp)) / (2 * pi * frequency) * 1e15
meas ac cin_ff find cin_curve at=10meg
if length(cin_ff) = 1
else
  echo Error: input capacitance not measured
  quit 1
end
.endc
