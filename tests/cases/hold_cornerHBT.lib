* HBT corners, cut down to vbic_re

.LIB hbt_typ
.param vbic_cje = 1.0
.param vbic_re = 1.0
.param vbic_rcx = 1.0
.include hold_hbt_mod.lib
.ENDL hbt_typ

.LIB hbt_wcs
.param vbic_cje = 1.17
.param vbic_re = 1.27
.param vbic_rcx = 1.21
.include hold_hbt_mod.lib
.ENDL hbt_wcs
