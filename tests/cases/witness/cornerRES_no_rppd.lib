* cornerRES.lib whose res_wcs section lacks rsh_rppd
.LIB res_typ
  .param rsh_rppd  = 260.0
.ENDL res_typ
.LIB res_bcs
  .param rsh_rppd  = 234.0
.ENDL res_bcs
.LIB res_wcs
  .param rsh_rhigh = 1700
.ENDL res_wcs
