"""PRBS7 (x^7 + x^6 + 1) taken two bits a symbol and Gray-mapped to four PAM4 levels.

The generator is a 7-bit Fibonacci shift register: the output bit is the oldest stage,
and the new bit is the XOR of stages 7 and 6, i.e. a[n] = a[n-7] XOR a[n-6].
Its period is 127 bits; since 127 is odd, two bits a symbol give a symbol sequence whose
period is 127 symbols too (each period of 254 bits holds every 7-bit state twice).

Gray mapping (first bit of the pair is the most significant):
    bits 00 -> level index 0 (-3),  01 -> 1 (-1),  11 -> 2 (+1),  10 -> 3 (+3)
so that neighbouring levels differ in one bit.
"""

PRBS7_PERIOD = 127
GRAY_TO_LEVEL = {(0, 0): 0, (0, 1): 1, (1, 1): 2, (1, 0): 3}
LEVEL_TO_GRAY = {v: k for k, v in GRAY_TO_LEVEL.items()}


def prbs7_bits(nbits, seed=0x7F):
    """First `nbits` of PRBS7 from the 7-bit state `seed` (non-zero)."""
    if not 0 < seed < 128:
        raise ValueError("PRBS7 seed must be a non-zero 7-bit state, got %r" % (seed,))
    state = seed
    out = []
    for _ in range(nbits):
        b7 = (state >> 6) & 1
        b6 = (state >> 5) & 1
        out.append(b7)
        state = ((state << 1) | (b7 ^ b6)) & 0x7F
    return out


def pam4_symbols(nsym, seed=0x7F):
    """Level indices 0..3 of the first `nsym` PAM4 symbols (two PRBS7 bits a symbol, Gray)."""
    bits = prbs7_bits(2 * nsym, seed)
    return [GRAY_TO_LEVEL[(bits[2 * i], bits[2 * i + 1])] for i in range(nsym)]


def level_value(index):
    """Normalised level of a symbol index: -3, -1, +1, +3 over 3, i.e. -1, -1/3, +1/3, +1."""
    if index not in (0, 1, 2, 3):
        raise ValueError("PAM4 level index must be 0..3, got %r" % (index,))
    return (2 * index - 3) / 3.0
