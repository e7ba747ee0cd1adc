# PRBS7 checker locked on a dead input

Symptom: the data-path test (tests/test_logic_rtl.py, a stream that is no PRBS7 followed by
idle words) found the checker locked with errors counted; on a dead link (every slicer at 0)
it would report lock and then zero errors.

Cause: the self-synchronising acquisition predicts each bit as the XOR of the bits 7 and 6
before it. All zeros obeys that recursion (the stuck state of x^7 + x^6 + 1), so four words
of zeros counted as four clean words and the checker locked.

Fix: in rtl/prbs7_pam4_chk.sv an all-zero word never counts as clean during acquisition; the
test with a non-PRBS stream and an idle tail now finds the checker unlocked with no symbols
compared.
