* Stand-in model library with one section
.LIB mos_tt
  .param sg13g2_lv_nmos_vfbo_mm = 1.0
  .include tlp_kit_devices.lib
.ENDL mos_tt
