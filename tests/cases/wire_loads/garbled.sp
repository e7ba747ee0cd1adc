* Test input of tests/test_wire_loads.py: a file cut short in an edit; the .subckt is not
* closed and a device line lost its model, so the check can't read it.
.subckt latch inp inn ck q vdd vss
Ntail s ck vss vss nmos_slvt l=20n nfin=4
N1 p inp s vss nmos_slvt l=20n nfin=8
N2 m
Cw_s s vss {cwire}
Cw_p p vss {cwire
