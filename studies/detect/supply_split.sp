* ============================================================================
* supply_split.sp  VDD current of detect by group of devices
* ============================================================================
*
* Study deck, run by studies/detect/supply_split.sh on a netlist whose PMOS
* supply connections split.py has moved onto one 0 V source per group:
* VMB bias, VMPR PR and PT drivers (and delay chains), VMCL clamp drivers,
* VMP1 P1 drivers, VMD drain switches (the followers' current), VMO the
* rest. Level 0.6 V, e = 0, averages over the fifth and sixth periods.
* The four-sensor form of this study is no longer built: detect_bias.sp
* and its netlist are gone, so the deck runs only on a checkout before
* revision 3. The floating-node study of revision 3 is studies/detect/rev3/.
.include $ROOT/build/horim/detect_bias.sp
.param level = 0.6
vvdd  VDD   0 {vdd}
vvrst VRST  0 {vrst}
vvref VREF  0 {level}
vvcma VCMA  0 {vcma}
ibias VDD   IBIAS {ibias}
vpr   PR    0 pulse({vdd} 0 1.375n 50p 50p 2.65n 4n)
vpt   PT    0 pulse(0 {vdd} 3.525n 50p 50p 0.5n 4n)
vp1   P1    0 pulse({vdd} 0 3.475n 50p 50p 6.35n 8n)
cxp   XP    0 {cin}
cxn   XN    0 {cin}
vramp RAMP  0 pulse(0 1 1.5n 0.3n 10p 2.3n 4n)
vpull PULL  0 pulse(0 1 3.55n 100p 10p 0.45n 4n)
binp  INP   0 v = v(VRST) + ({level} - v(VRST)) * v(RAMP) * v(RAMP) + (0.25 - {level}) * v(PULL)
binn  INN   0 v = v(VRST) + ({level} - v(VRST)) * v(RAMP) * v(RAMP) + (0.25 - {level}) * v(PULL)
xdut  VDD 0 INP INN VREF VRST VCMA PR PT P1 IBIAS XP XN detect
.control
set num_threads=1
option reltol=1e-4
tran 10p 24.1n 0 20p
meas tran all avg i(vvdd) from=16.1n to=24.1n
meas tran b avg i(v.xdut.vmb) from=16.1n to=24.1n
meas tran pr avg i(v.xdut.vmpr) from=16.1n to=24.1n
meas tran cl avg i(v.xdut.vmcl) from=16.1n to=24.1n
meas tran p1 avg i(v.xdut.vmp1) from=16.1n to=24.1n
meas tran d avg i(v.xdut.vmd) from=16.1n to=24.1n
meas tran o avg i(v.xdut.vmo) from=16.1n to=24.1n
meas tran vr avg i(vvrst) from=16.1n to=24.1n
.endc
