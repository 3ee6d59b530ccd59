capacitance_point  junction and overlap capacitances of one subset point
* ============================================================================
* capacitance_point.sp  Capacitances of one subset table point
* ============================================================================

* Run in a folder with the kit's .spiceinit:
*   ngspice -b capacitance_point.sp
* The op figures are those of the unit test
* subset_capacitances_match_ngspice_and_the_hand_figures (horim/src/table.rs).
* The ac gate capacitance equals cgg + cgdol + cgsol (doc/tables.rst).

.lib cornerMOSlv.lib mos_tt

* ----------------------------------------------------------------------------
* Device and bias
* ----------------------------------------------------------------------------

vg g 0 dc 0.6 ac 1
vd d 0 0.6
vb b 0 0
xn d g 0 b sg13_lv_nmos w=1u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Operating point and gate capacitance
* ----------------------------------------------------------------------------

.control
option temp=27
op
print @n.xn.nsg13_lv_nmos[cjd] @n.xn.nsg13_lv_nmos[cjs] @n.xn.nsg13_lv_nmos[cgdol] @n.xn.nsg13_lv_nmos[cgsol] @n.xn.nsg13_lv_nmos[cgg]
ac lin 1 1meg 1meg
let cgate = -imag(i(vg)) / (2 * pi * 1e6)
print cgate
.endc
.end
