# Slicer mismatch bench: time step too small with a longer largest step

Symptom: with the largest transient step raised from 2 ps to 3 or 5 ps (to cut the bench's CPU
time), ngspice stopped at the first clock edge ("Timestep too small ... trouble with node iref")
in some trial runs of the offset-cancel search.
Cause: not traced to the device; the step before the first 15 ps clock edge is longer and the
solver's step then shrinks without end at the bias node (rx_bias's 1 Mohm / 500 fF filter, the
stiffest node of the run). At 2 ps no run of the three corners stopped.
Fix: the largest step stays at 2 ps (the lane bench uses 1 ps); the CPU time is cut instead by the
search's decision counts (8 counted after 3 ignored, a stated bench setting) and by putting three
samples on one front end.
