* Resistor corners with res_bcs missing its rppd sheet
.LIB res_typ
  .param rsh_rhigh = 1360
  .param rsh_rppd  = 260.0
  .param rsh_rsil  = 7.0
.ENDL res_typ

.LIB res_bcs
  .param rsh_rhigh = 1020
  .param rsh_rsil  = 6.02
.ENDL res_bcs

.LIB res_wcs
  .param rsh_rhigh = 1700
  .param rsh_rppd  = 286.0
  .param rsh_rsil  = 7.98
.ENDL res_wcs
