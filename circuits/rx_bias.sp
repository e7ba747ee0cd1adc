* rx_bias -- receiver bias of NOTAR: NMOS bias vbn from the bench's reference current, and the
* termination tap vtt
*
* What it is: turns the bench's 20 uA reference into the gate bias vbn that every NMOS current
* source of the receiver mirrors (CTLE tails, DAC units), and sets the termination centre tap vtt.
* Topology: iref into a diode-connected nmos_lvt of 4 fins (5 uA a fin); vbn taken from its gate
* through a 2 kohm / 500 fF low-pass (no DC current flows in the resistor, so vbn equals the diode's
* gate voltage); vtt from a resistor divider of vdd (10 k / 18 k).
*
* Pins
* | pin  | dir | domain | level / swing                                                       |
* |------|-----|--------|---------------------------------------------------------------------|
* | iref | in  | bias   | 20 uA pushed in by the bench; sits at the diode's Vgs (0.34 V tt)       |
* | vbn  | out | bias   | 0.338 V tt, 0.349 V ss, 0.324 V ff: one nmos_lvt fin on it, with its    |
* |      |     |        | drain near 0.2..0.35 V, carries about 4.7..5 uA                       |
* | vtt  | out | bias   | 0.643 x vdd open circuit (0.450 V tt, 0.428 V ss, 0.473 V ff); 6.4 kohm |
* |      |     |        | Thevenin, so with the driver's 0.45 V common mode on the pads it sits  |
* |      |     |        | at 0.450 V at every corner                                         |
* | vdd  | sup |        | 0.700 V (0.665..0.735 V)                                            |
* | vss  | sup |        | 0 V                                                                 |
*
* Bias currents: 20 uA in the diode (from the bench); divider 25 uA at tt (vdd / 28 kohm), so the
* block takes 25 uA from vdd. Expected node voltages: as in the pin table.
.subckt rx_bias iref vbn vtt vdd vss
* Reference diode: nmos_lvt 4 fins at 20 uA = 5 uA a fin, the density that the interfaces state.
Nd iref iref vss vss nmos_lvt l=20n nfin=4
* Bias line filter: 2 kohm and 500 fF (160 MHz corner) keep kickback coupled back through the
* mirrors' gate-drain capacitance off the shared vbn line.
Rf iref vbn {2k*res_scale}
Cf vbn vss {500f*cap_scale}
* Termination tap: divider of vdd, 0.643 ratio (0.45 V at 0.7 V), 25 uA: modest current, and a
* Thevenin resistance that lets the pads' common mode (the driver's) prevail.
R1 vdd vtt {10k*res_scale}
R2 vtt vss {18k*res_scale}
* Wire loads
Cw_iref iref vss {cwire}
Cw_vbn vbn vss {cwire}
Cw_vtt vtt vss {cwire}
.ends rx_bias
