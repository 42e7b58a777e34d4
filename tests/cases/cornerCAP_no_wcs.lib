* Test copy of the kit's capacitor corner file, without the wcs section
.LIB cap_typ
.param cap_cpara  = 1.0
.ENDL cap_typ

.LIB cap_bcs
.param cap_cpara  = 0.9
.ENDL cap_bcs
