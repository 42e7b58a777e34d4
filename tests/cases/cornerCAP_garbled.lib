* Test copy of the kit's capacitor corner file, with an unparsable wcs value
.LIB cap_typ
.param cap_carea = 1.5E-15
.param cap_cpara  = 1.0
.ENDL cap_typ

.LIB cap_bcs
.param cap_carea = 0.9*1.5E-15
.param cap_cpara  = 0.9
.ENDL cap_bcs

.LIB cap_wcs
.param cap_carea = one.one*1.5E-15
.param cap_cpara  = one.one
.ENDL cap_wcs
