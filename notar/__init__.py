"""NOTAR bench measurements: the PRBS7 PAM4 source, the ngspice runner and reader,
and the lane's measurements (eyes, decoding, alignment, energy).

These are product code: each function has short tests in tests/.
"""
