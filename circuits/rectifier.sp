* rectifier -- squaring rectifier of one band of NOTAR's band-energy detector
*
* What it is: turns one band's differential signal into a slow voltage that rises with the
* band's mean square: out = out0 + k <(inp - inn)^2> for small signals. The detector has two, one
* on the high band and one on the low band, identical so that their out0 match.
* Topology: two NMOS source followers N1 / N2 (gates inp / inn, drains at vdd) on one source node s
* with a tail sink Nt mirrored from vbn; then Rf / Cf, a low-pass from s to out that removes the
* band's ripple and leaves its mean. In weak inversion the node s sits at
*   s = Vcm - Vgs(I/2) + n Vt ln cosh(vd / (2 n Vt)) ~ s0 + vd^2 / (8 n Vt),
* so k is at most 1 / (8 n Vt), 3 to 4 /V; at 1.25 uA a fin the followers sit in moderate inversion
* and the block bench measures k = 2.14 / 1.69 / 2.44 V/V^2 at tt / ss (100 C) / ff (0 C). The node s has under 1 fF on
* 0.3 mS of follower gm (a pole near 50 GHz), so it follows the high band too: k does not depend on
* the band's frequency (block bench: k at 5 GHz over k at 1 GHz is 1.000 at every corner).
*
* Pins
* | pin | dir | domain | level / swing                                                            |
* |-----|-----|--------|--------------------------------------------------------------------------|
* | inp | in  | analog | band_filter hpp or lpp: DC at the CTLE output CM (0.49..0.61 V), up to about  |
* |     |     |        | 100 mV rms diff                                                         |
* | inn | in  | analog | band_filter hpn or lpn                                                   |
* | out | out | analog | out0 0.345 / 0.297 / 0.407 V (tt / ss / ff) with no signal, plus k <vd^2>     |
* |     |     |        | (a few mV); to a gate of the integrator                                    |
* | vbn | in  | bias   | rx_bias vbn: one nmos_lvt fin on it carries 5 uA                           |
* | vdd | sup |        | 0.700 V (0.665..0.735 V)                                                 |
* | vss | sup |        | 0 V                                                                      |
*
* Bias: 10 uA (tail, two lvt fins on vbn), 7 uW at tt.
* Expected node voltages (tt / ss / ff, no signal): s = out = Vcm - 0.20 V: 0.345 / 0.297 /
* 0.407 V (block bench, rect_out0_v).
.subckt rectifier inp inn out vbn vdd vss
* Followers: 4 slvt fins each at 2.5 uA (1.25 uA a fin with both on): weak inversion, where k is
* largest for the current (1 / (8 n Vt)); input capacitance under 0.3 fF (Cgs bootstrapped).
N1 vdd inp s vss nmos_slvt l=20n nfin=4
N2 vdd inn s vss nmos_slvt l=20n nfin=4
* Tail: two lvt fins on vbn, 10 uA; Vds 0.27 V or more at every corner (saturated).
Nt s vbn vss vss nmos_lvt l=20n nfin=2
* Output filter: 50 kohm and 20 fF (160 MHz, 1 ns) take the ripple at twice the band's frequencies
* off the integrator's gate; the integrator draws no DC, so out equals the mean of s.
Rf s out {50k*res_scale}
Cf out vss {20f*cap_scale}
* Wire loads
Cw_s s vss {cwire}
Cw_out out vss {cwire}
.ends rectifier
