# Slicer: output latch gave the StrongARM a memory

Symptom: with inputs toggling +-5 mV around a zero threshold (tt, 300 ohm sources), q stayed at 1;
the StrongARM output on the inp side won every cycle whatever the input sign.
Cause: a NAND SR latch driven directly by the StrongARM outputs. The gate capacitance that each
output saw depended on the latch state (the NMOS on the losing side had an inverted channel with
source and drain at 0 V), so the side that had just won carried less load and won again: a
hysteresis larger than 5 mV.
Fix: one inverter on each StrongARM output (identical load whatever q is), then the output latch
on the buffered signals. The 5 mV toggle then decodes every cycle at tt, ss and ff.
