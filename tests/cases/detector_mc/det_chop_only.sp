.subckt det_chop hpp hpn lpp lpn rap ran rbp rbn sw pol polb vdd vss
N1 hpp pol rap vss nmos_slvt l=20n nfin=2
.ends det_chop
