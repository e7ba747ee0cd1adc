* Test input of tests/test_wire_loads.py: a slicer-like latch whose regeneration net xm has no
* wire load (its capacitor left out); xp keeps its own.
.subckt latch inp inn ck q vdd vss
Ntail s ck vss vss nmos_slvt l=20n nfin=4
N1 p inp s vss nmos_slvt l=20n nfin=8
N2 m inn s vss nmos_slvt l=20n nfin=8
N3 xp xm p vss nmos_slvt l=20n nfin=8
N4 xm xp m vss nmos_slvt l=20n nfin=8
N5 xp xm vdd vdd pmos_slvt l=20n nfin=8
N6 xm xp vdd vdd pmos_slvt l=20n nfin=8
N7 q xp vss vss nmos_slvt l=20n nfin=2
Cw_s s vss {cwire}
Cw_p p vss {cwire}
Cw_m m vss {cwire}
Cw_xp xp vss {cwire}
.ends latch
