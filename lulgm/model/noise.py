import math
from typing import NamedTuple

from .checks import ModelError, positive, real

BETA = 2 / math.pi**2
# Harmonic folding factor a of equation 12 by LO form
FOLDING = {"50%": math.pi**2 / 4 - 1, "25%": math.pi**2 / 8 - 1}
# The paper's step from the SSB to the DSB noise figure
DSB_STEP_DB = 3.0


class NoiseTerms(NamedTuple):
    source: float
    lnta: float
    mixer: float
    tia: float
    folded_lnta: float
    folded_source: float
    folded_mixer: float


class LoForm(NamedTuple):
    a: float
    G_m: float
    R: float


def lo_form(lo, g_m, R_out):
    """a, G_m and R of equation 12 for Fig. 4(a) (50% LO) or Fig. 4(b) (25% LO)."""
    g_m, R_out = positive("g_m", g_m), positive("R_out", R_out)
    if lo == "50%":
        return LoForm(FOLDING[lo], g_m, 2 * R_out)
    if lo == "25%":
        return LoForm(FOLDING[lo], 2 * g_m, R_out)
    raise ModelError(f"LO form {lo!r} is neither '50%' nor '25%'")


def eq12_terms(R_s, A_v, G_m, R, R_sw, R_TIA, gamma_1, gamma_2, a, beta=BETA):
    """The seven terms of equation 12 in printed order, whose sum is the SSB noise factor."""
    R_s, A_v, G_m, R, R_sw, R_TIA = (positive(name, value) for name, value in
                                     (("R_s", R_s), ("A_v", A_v), ("G_m", G_m), ("R", R), ("R_sw", R_sw), ("R_TIA", R_TIA)))
    gamma_1, gamma_2, beta = positive("gamma_1", gamma_1), positive("gamma_2", gamma_2), positive("beta", beta)
    a = real("a", a)
    source = R_s * A_v**2
    return NoiseTerms(
        source=1.0,
        lnta=gamma_1 / (source * G_m),
        mixer=R_sw / (source * G_m**2 * R**2),
        tia=(R + R_sw)**2 / (source * G_m**2 * R**2 * beta * gamma_2 * R_TIA),
        folded_lnta=a * gamma_1 / (source * G_m),
        folded_source=a,
        folded_mixer=a * R_sw / (source * G_m**2 * R**2),
    )


def eq12_noise_factor(R_s, A_v, G_m, R, R_sw, R_TIA, gamma_1, gamma_2, a, beta=BETA):
    return sum(eq12_terms(R_s, A_v, G_m, R, R_sw, R_TIA, gamma_1, gamma_2, a, beta))


def noise_factor(lo, R_s, A_v, g_m, R_out, R_sw, R_TIA, gamma_1, gamma_2):
    """Equation 12 for one LO form, from the LNTA's g_m and R_out."""
    form = lo_form(lo, g_m, R_out)
    return eq12_noise_factor(R_s, A_v, form.G_m, form.R, R_sw, R_TIA, gamma_1, gamma_2, form.a)


def nf_ssb_db(F):
    return 10 * math.log10(positive("F", F))


def nf_dsb_db(F):
    return nf_ssb_db(F) - DSB_STEP_DB
