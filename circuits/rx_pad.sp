* rx_pad -- receiver pad of NOTAR, one side: pad capacitance and ESD clamps to both rails
*
* What it is: the lumped pad of one input pin: the specification's 150 fF of pad capacitance and a
* pair of gate-off clamp transistors, one to each rail, that conduct only when the pad goes beyond a
* rail (their drain junctions and channels take an excursion to vss or vdd).
* Topology: Cpad pad->vss; gate-off NMOS (gate, source, bulk at vss, drain at pad); gate-off PMOS
* (gate, source, bulk at vdd, drain at pad).
*
* Pins
* | pin | dir   | domain | level / swing                                                      |
* |-----|-------|--------|--------------------------------------------------------------------|
* | pad | inout | analog | channel end and CTLE input; CM about 0.45 V, +-250 mV diff at most    |
* | vdd | sup   |        | 0.700 V (0.665..0.735 V)                                           |
* | vss | sup   |        | 0 V                                                                |
*
* Bias: none. Leakage of the two clamps at a 0.45 V pad: well under 1 uA.
* Added capacitance of the clamps (ac at 0.45 V, 1 GHz): about 0.9 fF at tt (0.45 fF each), so the
* pad presents about 151 fF; with the 25 ohm that the pad sees (50 ohm source || 50 ohm termination)
* the pole is near 42 GHz.
* The clamps are schematic stand-ins sized modestly (40 fins each): ASAP7 has no ESD devices and
* nothing analog is drawn here, so no discharge current is claimed for them.
* No wire load on pad: the pin's own 150 fF holds it; the block has no internal net.
.subckt rx_pad pad vdd vss
* Pad capacitance from the specification (150 fF), spread with cap_scale.
Cpad pad vss {150f*cap_scale}
* Clamp to vss: gate-off lvt NMOS, 40 fins (drain junction about 11 aF a fin).
Nesdn pad vss vss vss nmos_lvt l=20n nfin=40
* Clamp to vdd: gate-off lvt PMOS, 40 fins.
Nesdp pad vdd vdd vdd pmos_lvt l=20n nfin=40
.ends rx_pad
