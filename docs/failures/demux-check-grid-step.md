# Demux bench: a shorter copy of the check read the wrong instants

Symptom: copies of the demux transient bench with a 2 ps output step (used for the timing
margin sweep) reported 12 to 16 errors in 32 bits at every offset of d, even where d
changed 30 ps away from any sampling edge.

Cause: the bit check turned each read-out time into a sample index by dividing by 1 ps,
the output step of the sign-off deck; `linearize` makes its grid from the transient's
output step, so with 2 ps every index pointed at twice the intended time.

Fix: the check takes the grid step from the linearized time vector (time[1] - time[0])
and the first grid time, so any output step reads the intended instants.
