import math

from .checks import positive


def pre_gain(R_rfin, R_in):
    """Passive pre-gain of Section IV-A, A_v = sqrt(R_out / R_in).

    The section's R_out is the resistance the LNTAs present at RFIN, which we name R_rfin to keep
    it apart from the LNTA output resistance R_out of equation 3.
    """
    return math.sqrt(positive("R_rfin", R_rfin) / positive("R_in", R_in))


def rc_cr_capacitor(R_N1, f):
    """C_N1 that puts the RC-CR pole of Section IV-C at f for a given R_N1."""
    return 1 / (2 * math.pi * positive("f", f) * positive("R_N1", R_N1))
