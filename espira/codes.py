"""The code law of the channel's two DACs."""

# Each DAC adds an always-on part of K whole unit legs to its 5 binary-weighted bits, so code n
# gives I = (n + K) / K x Iu. Both offsets are 3 legs, so the first step of f0 from code 0 is
# sqrt(4/3) along either axis, inside the 1.222 span of a 10% window (design notes, grid of the foot).
K1 = 3
K4 = 3
CODES = range(32)

# Unit currents at 27 C in range 0 (eight times in range 1), PTAT with the reference. Each is the
# range-0 chain leg (2 of the 9.05 units of the ibias diode, 22.09 nA) over its diode's legs:
# Iu1 = 3 x 22.09 / 54 nA, Iu4 = 1.5 x 22.09 / 21 nA.
IU1 = 1.227e-9
IU4 = 1.578e-9


def i1_rel(n1: int) -> float:
    """I1 at code n1 over I1 at code 0."""
    return (n1 + K1) / K1


def i4_rel(n4: int) -> float:
    """I4 at code n4 over I4 at code 0."""
    return (n4 + K4) / K4
