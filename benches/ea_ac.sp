ea_ac  differential gain and DC levels of error_amp
* ============================================================================
* ea_ac.sp  Differential gain and DC levels of error_amp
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
* Levels and gain
* ----------------------------------------------------------------------------

.control
set num_threads=1

op
let output_cm_v = (v(outp) + v(outn)) / 2
let vcma_v = v(vcma)
print output_cm_v
print vcma_v

* first point at 1 kHz
ac dec 10 1k 100meg
* signed: the real part at 1 kHz, negative for an inverting amplifier
let gain_curve = real((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac gain find gain_curve at=1k
if length(gain) = 1
  let gain_db = 20 * log10(abs(gain))
  print gain
  print gain_db
else
  echo Error: gain at 1 kHz not measured
  quit 1
end
.endc
