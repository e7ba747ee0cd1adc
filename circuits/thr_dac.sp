* thr_dac -- 7-bit threshold DAC of one NOTAR slicer
*
* What it is: sets the slicer threshold thp - thn = (2k - 127) mV for code k (d6..d0), with the
* common mode of thp / thn at about vdd - 0.15 V, the common mode of the CTLE outputs, so the
* slicer's threshold pair works at the same point as its main pair (gain ratio 1, see slicer).
* Topology: binary-weighted current steering. Bit b owns 2^b unit sinks of Iu = 2.0 uA (nmos_lvt
* fins on a local bias vbu mirrored from vbn) and steers them into thn when d_b = 1, into thp when
* d_b = 0. Loads: R from a shared node t to each output, Rcm from vdd to t (resistor drops from
* vdd, so the common mode tracks vdd). The total current 127 Iu is the same for every code.
*   thp - thn = R Iu (2k - 127)            R Iu = 1.0 mV   (R = 503 ohm, Iu = 1.99 uA at tt)
*   CM = vdd - Rcm 127 Iu - R 127 Iu / 2   = vdd - 86.5 mV - 63.5 mV = vdd - 0.150 V (tt)
* Both terms scale with res_scale and the mirrored current: CM drop 0.150 / 0.165 / 0.140 V and
* step 2.0 / 2.19 / 1.87 mV at tt / ss / ff (DC), the same law as the CTLE's output common mode.
*
* Pins
* | pin   | dir | domain | level / swing                                                      |
* |-------|-----|--------|--------------------------------------------------------------------|
* | d0..6 | in  | CMOS   | code bits, d0 least significant; static (set by the training logic) |
* | thp   | out | analog | to slicer thp: t - R (127 - k) Iu, 0.487..0.613 V at tt              |
* | thn   | out | analog | to slicer thn: t - R k Iu                                          |
* | vbn   | in  | bias   | rx_bias vbn, about 0.34 V: one nmos_lvt fin there carries 5 uA      |
* | vdd   | sup |        | 0.700 V (0.665..0.735 V)                                           |
* | vss   | sup |        | 0 V                                                                |
*
* Bias currents (tt): reference 5 uA + 1.7 uA, steered 127 x 1.99 = 252 uA; total 259 uA (0.18 mW).
* Expected node voltages (tt): vbu 0.283 V, pb about vdd - 0.30 V, t = vdd - 86.5 mV = 0.614 V,
* thp / thn 0.550 V -+ (2k - 127)/2 mV, unit source nodes cs<b> 0.40..0.41 V.
* Output resistance about 500 ohm a side; 20 fF on each output holds the slicer's kickback
* (time constant about 10 ps, settled within a cycle; about 1.5 mV pp left at thp - thn).
.subckt thr_dac d0 d1 d2 d3 d4 d5 d6 thp thn vbn vdd vss
* Local bias: one lvt fin on vbn (5 uA, the current rx_bias states) into a 3-fin PMOS diode; a
* 1-fin PMOS gives 1.7 uA into a 1-fin NMOS diode vbu, and the unit fins run at 2.0 uA (their drains
* sit about 0.1 V above the diode's). Units a third of vbn's 5 uA a fin keep the DAC near 0.18 mW
* (5 uA units would need 635 uA, 0.44 mW).
Nr1 pb  vbn vss vss nmos_lvt l=20n nfin=1
Nr2 pb  pb  vdd vdd pmos_lvt l=20n nfin=3
Nr3 vbu pb  vdd vdd pmos_lvt l=20n nfin=1
Nr4 vbu vbu vss vss nmos_lvt l=20n nfin=1
* Unit sinks: 2^b lvt fins for bit b (lvt as the rest of the bias tree).
Nu0 cs0 vbu vss vss nmos_lvt l=20n nfin=1
Nu1 cs1 vbu vss vss nmos_lvt l=20n nfin=2
Nu2 cs2 vbu vss vss nmos_lvt l=20n nfin=4
Nu3 cs3 vbu vss vss nmos_lvt l=20n nfin=8
Nu4 cs4 vbu vss vss nmos_lvt l=20n nfin=16
Nu5 cs5 vbu vss vss nmos_lvt l=20n nfin=32
Nu6 cs6 vbu vss vss nmos_lvt l=20n nfin=64
* Steering switches: lvt, one fin per unit fin, so every cell has the same current density and the
* same source voltage (cs<b> about 0.40 V tt, 0.36 V ss: the sinks stay saturated, and near the
* diode's Vds). d_b = 1 steers into thn (thp - thn rises with the code).
Nsn0 thn d0  cs0 vss nmos_lvt l=20n nfin=1
Nsp0 thp db0 cs0 vss nmos_lvt l=20n nfin=1
Nsn1 thn d1  cs1 vss nmos_lvt l=20n nfin=2
Nsp1 thp db1 cs1 vss nmos_lvt l=20n nfin=2
Nsn2 thn d2  cs2 vss nmos_lvt l=20n nfin=4
Nsp2 thp db2 cs2 vss nmos_lvt l=20n nfin=4
Nsn3 thn d3  cs3 vss nmos_lvt l=20n nfin=8
Nsp3 thp db3 cs3 vss nmos_lvt l=20n nfin=8
Nsn4 thn d4  cs4 vss nmos_lvt l=20n nfin=16
Nsp4 thp db4 cs4 vss nmos_lvt l=20n nfin=16
Nsn5 thn d5  cs5 vss nmos_lvt l=20n nfin=32
Nsp5 thp db5 cs5 vss nmos_lvt l=20n nfin=32
Nsn6 thn d6  cs6 vss nmos_lvt l=20n nfin=64
Nsp6 thp db6 cs6 vss nmos_lvt l=20n nfin=64
* Bit inverters (complements for the thp-side switches): 1-fin rvt, static, negligible current.
Ni0p db0 d0 vdd vdd pmos_rvt l=20n nfin=1
Ni0n db0 d0 vss vss nmos_rvt l=20n nfin=1
Ni1p db1 d1 vdd vdd pmos_rvt l=20n nfin=1
Ni1n db1 d1 vss vss nmos_rvt l=20n nfin=1
Ni2p db2 d2 vdd vdd pmos_rvt l=20n nfin=1
Ni2n db2 d2 vss vss nmos_rvt l=20n nfin=1
Ni3p db3 d3 vdd vdd pmos_rvt l=20n nfin=1
Ni3n db3 d3 vss vss nmos_rvt l=20n nfin=1
Ni4p db4 d4 vdd vdd pmos_rvt l=20n nfin=1
Ni4n db4 d4 vss vss nmos_rvt l=20n nfin=1
Ni5p db5 d5 vdd vdd pmos_rvt l=20n nfin=1
Ni5n db5 d5 vss vss nmos_rvt l=20n nfin=1
Ni6p db6 d6 vdd vdd pmos_rvt l=20n nfin=1
Ni6n db6 d6 vss vss nmos_rvt l=20n nfin=1
* Loads: R sets 1 mV a unit; Rcm adds the rest of the 150 mV common-mode drop.
Rcm vdd t   {343*res_scale}
Rp  t   thp {503*res_scale}
Rn  t   thn {503*res_scale}
* Output hold capacitors against the slicer's kickback (to vss; the slicer's thresholds are read
* differentially).
Cp  thp vss {20f*cap_scale}
Cn  thn vss {20f*cap_scale}
* Wire loads
Cw_pb  pb  vss {cwire}
Cw_vbu vbu vss {cwire}
Cw_t   t   vss {cwire}
Cw_cs0 cs0 vss {cwire}
Cw_cs1 cs1 vss {cwire}
Cw_cs2 cs2 vss {cwire}
Cw_cs3 cs3 vss {cwire}
Cw_cs4 cs4 vss {cwire}
Cw_cs5 cs5 vss {cwire}
Cw_cs6 cs6 vss {cwire}
Cw_db0 db0 vss {cwire}
Cw_db1 db1 vss {cwire}
Cw_db2 db2 vss {cwire}
Cw_db3 db3 vss {cwire}
Cw_db4 db4 vss {cwire}
Cw_db5 db5 vss {cwire}
Cw_db6 db6 vss {cwire}
Cw_thp thp vss {cwire}
Cw_thn thn vss {cwire}
.ends thr_dac
