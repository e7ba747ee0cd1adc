.subckt ctle inp inn outp outn b0 b1 b2 vbn vdd vss
RLp vdd outp {490*res_scale}
RLn vdd outn {490*res_scale}
N1 outn inp sp vss nmos_slvt l=20n nfin=160
.ends ctle
