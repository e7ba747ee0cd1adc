* os_short -- offset-cancel short of NOTAR: transmission gate across the CTLE outputs
*
* What it is: while en = 1 it shorts the CTLE outputs together, so each slicer sees a zero input and
* its threshold training can cancel the slicer's own offset; while en = 0 it is off and adds only
* its off-capacitance to the CTLE outputs.
* Topology: transmission gate (PMOS Np with gate enb, NMOS Nn with gate en) between a and b; a
* small local inverter makes enb from en.
*
* Pins
* | pin | dir   | domain | level / swing                                                     |
* |-----|-------|--------|-------------------------------------------------------------------|
* | a   | inout | analog | CTLE outp, CM vdd - 0.15 V (0.49..0.61 V over the corners)          |
* | b   | inout | analog | CTLE outn                                                         |
* | en  | in    | CMOS   | 1 (vdd): short on; 0: off. Static during training                   |
* | vdd | sup   |        | 0.700 V (0.665..0.735 V)                                          |
* | vss | sup   |        | 0 V                                                               |
*
* Bias: none (static CMOS, leakage only).
* Expected node voltages: enb = vdd when en = 0, 0 when en = 1.
* On-resistance (at the CTLE's output common mode): about 62 ohm tt, 98 ohm ss, 44 ohm ff; the CTLE
* load is 490 ohm a side (980 ohm differential), so a differential output offset falls to under 10 %.
* Off-capacitance: about 1.5 fF on each of a and b (1.3 to 1.6 fF over the corners, at 5 GHz with the
* other side held; mostly the PMOS's junctions and overlap).
.subckt os_short a b en vdd vss
* Inverter for enb: 2 fins each drive the TG's PMOS gate (about 8 fF) in well under 100 ps; en is
* static during training.
Ni  enb en vss vss nmos_lvt l=20n nfin=2
Npi enb en vdd vdd pmos_lvt l=20n nfin=2
* PMOS carries the short: at a 0.5..0.6 V common mode it has Vsg about 0.55 V, 12 kohm a fin at ss,
* so 128 fins give about 98 ohm there. The NMOS has only 0.1..0.15 V of Vgs at this common mode (about
* 100 kohm a fin); 8 fins keep it a transmission gate (it takes over if the outputs ever rise
* towards vdd - 0.1 V) at little capacitance.
Np a enb b vdd pmos_slvt l=20n nfin=128
Nn a en  b vss nmos_slvt l=20n nfin=8
* Wire loads (a and b are the CTLE's outputs and carry the CTLE's wire load)
Cw_enb enb vss {cwire}
.ends os_short
