# Threshold DAC: unit current and mirror error

Symptom: with 5 uA units (one lvt fin on vbn) the 127 steered units need 635 uA, 0.44 mW at tt,
over the 0.3 mW aim; the first local mirror (2-fin PMOS diode, 1-fin output, nominal 2.5 uA) gave
2.85 uA a unit and 365 uA in all (0.30 mW at ff).
Cause: the unit sinks sit at about 0.4 V drain (switch sources) against 0.3 V on the diodes, and
20 nm devices have a strong drain-voltage dependence.
Fix: a 3:1 PMOS mirror (unit about 2.0 uA, 259 uA in all, 0.18 mW at tt) and lvt switches (lower
source node, closer to the diode's Vds); the load resistors were then set from the measured unit
current and the slicer's gain ratio.
