# Detector block bench: a comparison in `let` wrote a file instead

Symptom: det_blocks reported the comparator's switching point at its first decision on both
ramps (hysteresis -6 mV, the whole ramp), and a file named `vhalf` appeared in the run folder.
Cause: in ngspice's control language `let q = a > b` is not a comparison: `>` redirects the
output of the command to a file named b, and q takes a.
Fix: the comparison operator `gt` (`let q = a gt b`); the switching points then lie within one
ramp step (0.3 mV) of each other.
