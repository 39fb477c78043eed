"""PRBS7 as the lane's transmitter sends it and the logic's checker expects it."""

import numpy as np

PRBS7_PERIOD = 127


def prbs7(n, seed=0x7F):
    """n bits of x^7 + x^6 + 1 in Fibonacci form, 0 or 1, first bit first.

    With the register s = (s6 .. s0), every step sends

        b = s6 xor s5,   s <- (s << 1 | b) mod 2^7

    so the sequence repeats every 127 bits and holds 64 ones and 63 zeros a period.
    """
    n = int(n)
    if n < 0:
        raise ValueError(f"prbs7: negative length {n}")
    state = int(seed) & 0x7F
    if state == 0:
        raise ValueError("prbs7: the all-zeros seed locks the register")
    bits = np.empty(n, dtype=int)
    for i in range(n):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        bits[i] = bit
        state = ((state << 1) | bit) & 0x7F
    return bits
