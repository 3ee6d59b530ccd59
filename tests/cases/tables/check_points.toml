# ============================================================================
# check_points.toml  Off-grid points of `horim check tables`
# ============================================================================

kit = "ihp-sg13g2"

point = [
  { device = "sg13_lv_nmos", corner = "tt", temp = 27,   wf = 0.5, l = 0.13, vgs = 0.455, vds = 0.35,  vsb = 0.1 },
  { device = "sg13_lv_nmos", corner = "tt", temp = -40,  wf = 1,   l = 0.5,  vgs = 0.715, vds = 0.75,  vsb = 0.3 },
  { device = "sg13_lv_nmos", corner = "tt", temp = -40,  wf = 2,   l = 1,    vgs = 0.845, vds = 0.55,  vsb = 0.9 },
  { device = "sg13_lv_nmos", corner = "tt", temp = 125,  wf = 4,   l = 4,    vgs = 1.005, vds = 1.05,  vsb = 1.1 },
  { device = "sg13_lv_nmos", corner = "ss", temp = -40,  wf = 0.5, l = 2,    vgs = 0.535, vds = 0.25,  vsb = 0.1 },
  { device = "sg13_lv_nmos", corner = "ss", temp = 125,  wf = 1,   l = 0.18, vgs = 0.805, vds = 0.5,   vsb = 0.5 },
  { device = "sg13_lv_nmos", corner = "ss", temp = 27,   wf = 2,   l = 0.26, vgs = 0.985, vds = 0.95,  vsb = 1.1 },
  { device = "sg13_lv_nmos", corner = "ss", temp = 27,   wf = 4,   l = 0.5,  vgs = 0.495, vds = 0.65,  vsb = 0.3 },
  { device = "sg13_lv_nmos", corner = "ff", temp = 125,  wf = 0.5, l = 0.5,  vgs = 0.805, vds = 0.85,  vsb = 0.9 },
  { device = "sg13_lv_nmos", corner = "ff", temp = -40,  wf = 1,   l = 1,    vgs = 0.445, vds = 0.15,  vsb = 0.1, miss = "VDS 0.15 V in moderate inversion: id saturates between the 0.1 V and 0.2 V grid points" },
  { device = "sg13_lv_nmos", corner = "ff", temp = 27,   wf = 2,   l = 0.13, vgs = 0.665, vds = 0.35,  vsb = 0.7 },
  { device = "sg13_lv_nmos", corner = "ff", temp = 27,   wf = 4,   l = 2,    vgs = 0.555, vds = 0.525, vsb = 0.5 },
  { device = "sg13_lv_pmos", corner = "tt", temp = 27,   wf = 0.5, l = 2,    vgs = 0.505, vds = 0.35,  vsb = 0.1 },
  { device = "sg13_lv_pmos", corner = "tt", temp = -40,  wf = 1,   l = 0.13, vgs = 0.755, vds = 0.25,  vsb = 0.3 },
  { device = "sg13_lv_pmos", corner = "tt", temp = 125,  wf = 2,   l = 0.5,  vgs = 0.415, vds = 0.75,  vsb = 0.5 },
  { device = "sg13_lv_pmos", corner = "tt", temp = 27,   wf = 4,   l = 1,    vgs = 0.865, vds = 1.05,  vsb = 0.9 },
  { device = "sg13_lv_pmos", corner = "ss", temp = -40,  wf = 0.5, l = 0.26, vgs = 0.625, vds = 0.5,   vsb = 0.1 },
  { device = "sg13_lv_pmos", corner = "ss", temp = 27,   wf = 1,   l = 4,    vgs = 0.915, vds = 0.65,  vsb = 0.7 },
  { device = "sg13_lv_pmos", corner = "ss", temp = 125,  wf = 2,   l = 0.18, vgs = 0.505, vds = 0.15,  vsb = 0.3, miss = "VDS 0.15 V in moderate inversion: id saturates between the 0.1 V and 0.2 V grid points" },
  { device = "sg13_lv_pmos", corner = "ss", temp = 27,   wf = 4,   l = 0.5,  vgs = 1.085, vds = 0.85,  vsb = 1.1 },
  { device = "sg13_lv_pmos", corner = "ff", temp = 125,  wf = 0.5, l = 1,    vgs = 0.355, vds = 0.55,  vsb = 0.1 },
  { device = "sg13_lv_pmos", corner = "ff", temp = -40,  wf = 1,   l = 0.5,  vgs = 0.705, vds = 0.35,  vsb = 0.5 },
  { device = "sg13_lv_pmos", corner = "ff", temp = 27,   wf = 2,   l = 2,    vgs = 0.645, vds = 0.95,  vsb = 0.7 },
  { device = "sg13_lv_pmos", corner = "ff", temp = 27,   wf = 4,   l = 0.13, vgs = 0.475, vds = 0.25,  vsb = 0.9 },
  { device = "sg13_lv_pmos", corner = "tt", temp = 27,   wf = 1,   l = 2,    vgs = 0.555, vds = 0.375, vsb = 0.1 },
  { device = "sg13_lv_pmos", corner = "ss", temp = -40,  wf = 0.5, l = 4,    vgs = 0.605, vds = 0.275, vsb = 0.1 },
  { device = "sg13_lv_nmos", corner = "tt", temp = 27,   wf = 2,   l = 0.5,  vgs = 0.585, vds = 1.15,  vsb = 1.05 },
  { device = "sg13_lv_nmos", corner = "ff", temp = 125,  wf = 1,   l = 0.5,  vgs = 0.625, vds = 0.55,  vsb = 1.15 },
  { device = "sg13_lv_pmos", corner = "ff", temp = 125,  wf = 4,   l = 4,    vgs = 0.305, vds = 0.15,  vsb = 0.05, miss = "VDS 0.15 V in moderate inversion: id saturates between the 0.1 V and 0.2 V grid points" },
  { device = "sg13_lv_nmos", corner = "ss", temp = -40,  wf = 0.5, l = 1,    vgs = 0.655, vds = 0.075, vsb = 0.1, miss = "VDS 0.075 V in triode: id bends between the 0.05 V and 0.1 V grid points" },
]
