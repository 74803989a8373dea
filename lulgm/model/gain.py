import math
from typing import NamedTuple

from .checks import ModelError, impedance, positive


def parallel(*impedances):
    return 1 / sum(1 / z for z in impedances)


# BASEBAND IMPEDANCE

def c_d(C_1, C_M):
    """Differential-mode capacitance of one side, Cd = CM + 2C1 (Section III)."""
    return positive("C_M", C_M) + 2 * positive("C_1", C_1)


def z_bb(R_TIA, C_1, C_M, f_IF):
    """Z_BB of equations 1 and 6 at the IF, 1/(s Cd) in parallel with R_TIA."""
    s = 2j * math.pi * positive("f_IF", f_IF)
    return parallel(1 / (s * c_d(C_1, C_M)), positive("R_TIA", R_TIA))


def z_bb_dc(R_TIA):
    """Z_BB at DC, where Cd drops out."""
    return complex(positive("R_TIA", R_TIA))


# LNTA WITH RF ACROSS ITS OUTPUT

class LntaOutput(NamedTuple):
    R_lnta: float
    g_m_net: float


def lnta_output(r_o, g_m, R_F):
    """One split LNTA's output resistance and useful gm with the feedback resistor RF across it.

    R_lnta is what equations 2 and 3 write as 2R_out, so R_out = R_lnta / 2 for the 50% LO form.
    """
    r_o, g_m, R_F = positive("r_o", r_o), positive("g_m", g_m), positive("R_F", R_F)
    g_m_net = g_m - 1 / R_F
    if g_m_net <= 0:
        raise ModelError(f"g_m = {g_m:g} S does not exceed 1/R_F = {1 / R_F:g} S")
    return LntaOutput(parallel(r_o, R_F), g_m_net)


# 50% LO, EQUATIONS 1 TO 5

def eq1_zmix(R_sw, Z_BB, R_out):
    R_sw, Z_BB, R_out = positive("R_sw", R_sw), impedance("Z_BB", Z_BB), positive("R_out", R_out)
    R_sh = 2 / 3 * (2 * R_out + R_sw)
    return R_sw + parallel(2 * Z_BB / math.pi**2, R_sh)


def eq2_avx(g_m, R_out, Z_MIX1):
    return positive("g_m", g_m) * parallel(2 * positive("R_out", R_out), impedance("Z_MIX1", Z_MIX1))


def eq3_gm1(g_m, R_out, R_TIA, R_sw):
    g_m, R_out, R_TIA, R_sw = (positive(name, value) for name, value in
                               (("g_m", g_m), ("R_out", R_out), ("R_TIA", R_TIA), ("R_sw", R_sw)))
    return g_m * 2 * R_out / (R_TIA + 2 * (2 * R_out + R_sw)) * 4 / math.pi


def eq4_avy(G_m1, R_TIA):
    return positive("G_m1", G_m1) * positive("R_TIA", R_TIA)


def eq5_avout(G_m1, R_L):
    return positive("G_m1", G_m1) * positive("R_L", R_L)


# 25% LO, EQUATIONS 6 TO 10

def eq6_zmix(R_sw, Z_BB, R_out):
    R_sw, Z_BB, R_out = positive("R_sw", R_sw), impedance("Z_BB", Z_BB), positive("R_out", R_out)
    R_sh = 4 * (R_out + R_sw)
    return R_sw + parallel(2 * Z_BB / math.pi**2, R_sh)


def eq7_avx(g_m, R_out, Z_MIX2):
    return 2 * positive("g_m", g_m) * parallel(positive("R_out", R_out), impedance("Z_MIX2", Z_MIX2))


def eq8_gm2(g_m, R_out, R_TIA, R_sw):
    g_m, R_out, R_TIA, R_sw = (positive(name, value) for name, value in
                               (("g_m", g_m), ("R_out", R_out), ("R_TIA", R_TIA), ("R_sw", R_sw)))
    return 2 * g_m * R_out / (R_TIA + 4 * (R_out + R_sw)) * 4 * math.sqrt(2) / math.pi


def eq9_avy(G_m2, R_TIA):
    return positive("G_m2", G_m2) * positive("R_TIA", R_TIA)


def eq10_avout(G_m2, R_L):
    return positive("G_m2", G_m2) * positive("R_L", R_L)


# GAIN DIFFERENCES, EQUATION 11

class GainDifferences(NamedTuple):
    x_db: float
    y_db: float
    out_db: float


def eq11_gain_differences(R_out, R_TIA, R_sw, R_L):
    """25% LO gain over 50% LO gain in dB at Vx, Vy and Vout, each as printed.

    The Vout line is printed with R_L where the Vy line has R_TIA, although equations 5 and 10
    give Vout the same ratio as Vy. We keep R_L as printed.
    """
    R_out, R_TIA, R_sw, R_L = (positive(name, value) for name, value in
                               (("R_out", R_out), ("R_TIA", R_TIA), ("R_sw", R_sw), ("R_L", R_L)))
    folded = 2 * R_TIA / math.pi**2
    x = 2 * parallel(R_out, folded, 4 * R_out) / parallel(2 * R_out, folded, 4 * R_out / 3)
    y = math.sqrt(2) * (R_TIA + 4 * R_out + 2 * R_sw) / (R_TIA + 4 * R_out + 4 * R_sw)
    out = math.sqrt(2) * (R_L + 4 * R_out + 2 * R_sw) / (R_L + 4 * R_out + 4 * R_sw)
    return GainDifferences(*(20 * math.log10(ratio) for ratio in (x, y, out)))
