* slow_3p135V_125C, cut down to the HBT library
.lib ../fixtures/hold_cornerHBT.lib hbt_wcs
.temp 125
.param vdd=3.135
