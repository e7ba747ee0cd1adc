# Slicer: cross-coupled NMOS set the offset

Symptom: first sizing (6-fin then 12-fin input pairs, 4-fin latch devices, 16 to 24 tail fins) gave
an offset sigma of 13 to 15 mV over 10 fixed mismatch seeds (15 mV / sqrt(nfin) a device), too much
of the DAC's +-127 mV range next to thresholds of 80 to 120 mV.
Cause: at 0.7 V with slvt devices the integration nodes fall only a threshold before the latch
NMOS conduct, and the threshold pair takes half of the tail current, so the integration gain of the
main pair is below 1: mismatch on the cross-coupled NMOS alone gave 18 mV sigma.
Fix: cross-coupled NMOS 24 fins, input pairs 24 fins, tail cut to 8 fins (slower fall of the tail
node, higher gm / I in the pairs), later split into one 4-fin tail a pair. Sigma 8.5 mV over 20
fixed seeds (raw runs, not a project bench); clock-to-q grew by about 5 ps.
