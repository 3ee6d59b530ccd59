# ============================================================================
# corner.sh  Model sections and temperature of a named corner, for the studies
# ============================================================================
#
# . studies/corner.sh   (with $corner set)
#
# Sets mos, cap, res and temp for a corner of signoff/cm_control.limits.toml,
# or stops the calling script on an unknown name.

case $corner in
  tt)      mos=tt; cap=cap_typ; res=res_typ; temp=27 ;;
  ss_cold) mos=ss; cap=cap_wcs; res=res_wcs; temp=-40 ;;
  ss_hot)  mos=ss; cap=cap_wcs; res=res_wcs; temp=125 ;;
  ff_cold) mos=ff; cap=cap_bcs; res=res_wcs; temp=-40 ;;
  ff_hot)  mos=ff; cap=cap_bcs; res=res_bcs; temp=125 ;;
  *) echo "corner.sh: unknown corner $corner" >&2; exit 1 ;;
esac
