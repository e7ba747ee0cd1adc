* rx_term -- 100 ohm differential termination of NOTAR with a decoupled centre tap
*
* What it is: the matched termination of the receiver's differential input: 50 ohm from each pad
* to the centre tap vtt; vtt is set by rx_bias and decoupled on chip, so the common mode sees a low
* impedance at high frequency and the differential signal sees 100 ohm.
* Topology: Rp inp->vtt, Rn inn->vtt (50 ohm each, res_scale spread), Cd vtt->vss.
*
* Pins
* | pin | dir   | domain | level / swing                                                      |
* |-----|-------|--------|--------------------------------------------------------------------|
* | inp | inout | analog | pad p; CM about 0.45 V (driver CM and vtt), +-250 mV diff at most      |
* | inn | inout | analog | pad n                                                              |
* | vtt | inout | bias   | centre tap from rx_bias, about 0.45 V                                 |
* | vdd | sup   |        | 0.700 V (not used inside; kept for the block's port order)           |
* | vss | sup   |        | 0 V                                                                |
*
* Bias: no current at DC when the driver's common mode equals vtt; a difference dV of the two
* draws dV / (25 ohm + the source's 25 ohm + rx_bias's 6.4 kohm) through the tap.
* Decoupling: 1 pF on vtt: with rx_bias's 6.4 kohm Thevenin resistance the tap's own corner is
* 25 MHz, and above about 6 MHz the capacitor holds the common mode (1 pF is 32 ohm at 5 GHz).
* No wire load: the block has no internal net and no output; its ports are loaded by rx_pad, the
* CTLE and rx_bias.
.subckt rx_term inp inn vtt vdd vss
* 50 ohm a side: matches the channel's 100 ohm differential impedance.
Rp inp vtt {50*res_scale}
Rn inn vtt {50*res_scale}
* Centre-tap decoupling (see above).
Cd vtt vss {1p*cap_scale}
.ends rx_term
