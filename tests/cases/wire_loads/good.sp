* Test input of tests/test_wire_loads.py: a block whose every local net carries its wire load.
* Upper case, a continuation line in the ports and in a device, inline comments, and every
* element type that the check reads (N, M, R, C, L, D, V, I, X, K).
.SUBCKT Good_Amp inp inn
+ outp outn vbn VDD vss
N1 Outn inp s vss nmos_slvt l = 20n nfin=4   ; inline comment
N2 outp inn s vss
+ nmos_slvt l=20n nfin=4
Mt s vbn vss vss nmos_lvt l=20n nfin=2 $ another inline comment
RLp vdd outp {490*res_scale}
RLn vdd outn {490*res_scale}
Rx s x {1k*res_scale}
Cx x vss {10f*cap_scale}
Lx x y {1n*res_scale}
Dx y vss dmod
Vsense vdd vdd_loc 0
Ileak vdd_loc z 1u
Xinv z zb vdd_loc vss good_inv
K1 Lx Lx 0.5
* wire loads: two of a longer wire ({K*cwire}), one the other way round
CW_S s vss {cwire}
Cw_x x vss {2*cwire}
Cw_y y vss {cwire * 1.5}
Cw_z vss z {cwire}
Cw_outp outp vss {cwire}
.ends good_amp
* The called block loads its output port, so zb needs no load of its own above it.
.subckt good_inv a y vdd vss
N1 y a vss vss nmos_lvt l=20n nfin=1
N2 y a vdd vdd pmos_lvt l=20n nfin=1
Cw_y y vss {cwire}
.ends good_inv
