"""The code law of the channel's two DACs (the architecture plan, section 'Codes').

Each DAC adds an always-on part of K LSB units to its 5 binary-weighted bits, so code n gives
I = (n + K) / K x Iu: code 0 keeps the unit current Iu (the 1 nA rule), and the first steps are
1/K of it. The I1 DAC has K1 = 3, the I4 DAC K4 = 2 (range 1 is eight times range 0).
The transistors implement this law; these functions describe it, for the estimates that choose
which codes a search simulates, never for a reported figure.
"""

K1 = 3
K4 = 2
CODES = range(32)


def i1_rel(n1: int) -> float:
    """I1 at code n1 over I1 at code 0."""
    return (n1 + K1) / K1


def i4_rel(n4: int) -> float:
    """I4 at code n4 over I4 at code 0."""
    return (n4 + K4) / K4
