#!/usr/bin/env python3
"""Generator of benches/slicer_dc.sp from benches/slicer_dc.tpl: writes the ramp and code
PWL sources and the measures of each code segment into the template (notar/slicer_dc_deck.py,
the nominal law's ramp centres, a +-32 mV window, 17 ns segments).
usage: python3 benches/slicer_dc_gen.py [--check]   (--check: compare, do not write)
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
from notar.slicer_dc_deck import generate  # noqa: E402

with open(os.path.join(HERE, "slicer_dc.tpl")) as f:
    text = generate(f.read())
out = os.path.join(HERE, "slicer_dc.sp")
if "--check" in sys.argv:
    with open(out) as f:
        if f.read() != text:
            sys.exit("slicer_dc.sp differs from what benches/slicer_dc_gen.py writes")
else:
    with open(out, "w") as f:
        f.write(text)
