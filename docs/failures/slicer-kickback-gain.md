# Slicer: threshold gain ratio far from 1 with a shared tail

Symptom: with one tail for both pairs, the threshold was 1.08 to 1.18 x (thp - thn) with the inputs
behind 300 ohm (larger with larger pairs and tails, and with the clock from an inverter pair than
straight from 50 ohm), and it fell by 16 % when the DAC's common mode was 15 mV below the inputs'
(the case at ss): the slope per code moved with corner and with the CTLE's common mode.
Cause: the two pairs shared one source node, so a common-mode difference between them acted as a
differential signal between the pairs and moved tail current from one pair to the other; and the
tail's fall kicked the 300 ohm inputs harder than the DAC outputs (20 fF each).
Fix: one 4-fin tail for each pair. Gain ratio 1.007 at tt and 0.997 at ss with equal common modes,
+3 % with the DAC 15 mV low; the DAC was set back to 1 mV a unit (thresholds within 0.2 % of the
span at tt).
