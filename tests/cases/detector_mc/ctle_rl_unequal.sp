.subckt ctle inp inn outp outn b0 b1 b2 vbn vdd vss
RLp vdd outp {490*res_scale}
RLn vdd outn {500*res_scale}
Rsh outp outn {870*res_scale}
.ends ctle
