# Threshold DAC: attenuator sized with the ratio inverted

Symptom: the first cut of the R-2R DAC gave 8.94 mV a code at tt (a code sweep of the DAC alone at
its operating point, 128 codes), with the common mode at 0.38 V, far below the CTLE's 0.55 V.
Cause: the attenuating resistor from each output to the common-mode node was set to
Ra = R (1 - a) / a (4.5 R) where the attenuation a = R || Ra / Ra = 0.183 needs Ra = R a / (1 - a)
(0.224 R): the ladder's Thevenin resistance and Ra had traded places in the divider.
Fix: Ra = R a / (1 - a) = 1.79 kohm for R = 8 kohm; step 2.000 mV, common mode 0.549 V at tt. The
same sweep now runs at every corner before the slicer benches (figures in the DAC's header).
