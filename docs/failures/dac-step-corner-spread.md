# Threshold DAC: step spread with the resistor corners

Symptom: the current-steering DAC's step was 2.19 / 2.0 / 1.87 mV at ss / tt / ff (reach +-146 /
+-127 / +-116 mV through the slicer), so the DAC law (2k - 127) mV held at the typical corner only.
Cause: step = R x Iu with Iu mirrored from the bench's fixed reference current: the step followed
the resistors' +-15 % spread (and the mirror's drain-voltage error). Its unit sinks of one lvt fin
also mismatch by tens of % (15 mV / sqrt(1) at a gm / Id near 15 /V), so the midscale step, where
the 64-fin MSB takes over from the 63 fins below it, could be several mV.
Fix: a voltage-mode R-2R ladder a side, driven by CMOS inverters from vdd and vss, attenuated by
resistors into the output common mode. The step is a ratio of resistors times vdd: 1.897 / 2.000 /
2.101 mV at ss / tt / ff (the supply's +-5 %), and transistor mismatch enters only through the
drivers' on-resistance, 1.3 % of a leg, so the midscale step moves by well under 0.1 step.
