.subckt band_filter inp inn hpp hpn lpp lpn vss
Rcmp inp cm {50k*res_scale}
Xsub inp hpp vss tg
.ends band_filter
