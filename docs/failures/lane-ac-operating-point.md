# The lane's boost ac stopped at its operating point

Symptom: on the tree with the latch demux, the threshold DAC's R-2R ladders and the detector in
rx_lane, the lane bench at tt stopped in its boost-code ac (`boost_ac.sp`): dynamic gmin stepping
converged for codes 0 to 4 (about a CPU minute each), failed for code 5, and the transient
operating point then ended with "Timestep too small; trouble with node txp" after about
5 CPU minutes.

Cause: the ac runs with every bench clock held low. The demux's single-clock latches and the
detector's comparator then have nodes that no device drives at DC, only leakage; with
`rshunt=1e12` (1 Tohm from every node) the Newton iteration found no operating point from the
start it was given at some codes.

Fix: the ac deck's `rshunt` is 1 Gohm (under 1 nA a node at vdd, against the CTLE's 0.23 kohm
output and the 50 ohm terminations: no measurable change of the transfer). Copies of the code-5
deck (build folder, one `op` each, tt) converged in 6.8 CPU s with 1 Gohm; with 1 Tohm, and with
1 Tohm and gmin 1e-10, they failed after about 280 CPU s. The whole-lane transient keeps its own
1 Tohm.
