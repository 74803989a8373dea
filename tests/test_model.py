import cmath
import math

import pytest

from lulgm import model
from lulgm.model import ModelError

# One design point for the gain equations
g_m, R_out, R_sw, R_TIA, R_L = 7.4e-3, 450.0, 100.0, 2e3, 15e3


# GAIN, 50% LO

def test_eq1_zmix_at_dc():
    # 2 Z_BB / pi^2 = 4000 / 9.8696 = 405.28, R_sh = 2/3 (900 + 100) = 666.67
    # 405.28 // 666.67 = 252.05, plus R_sw = 352.05
    assert model.eq1_zmix(R_sw, model.z_bb_dc(R_TIA), R_out) == pytest.approx(352.05, rel=1e-4)


def test_eq2_avx():
    # 900 // 352.05 = 253.06, times 7.4 mS = 1.8727
    assert abs(model.eq2_avx(g_m, R_out, 352.05)) == pytest.approx(1.8727, rel=1e-4)


def test_eq3_gm1():
    # 7.4 mS x 900 / (2000 + 2 x 1000) x 4/pi = 1.665 mS x 1.27324 = 2.1199 mS
    assert model.eq3_gm1(g_m, R_out, R_TIA, R_sw) == pytest.approx(2.1199e-3, rel=1e-4)


def test_eq4_eq5_scale_gm1_by_their_loads():
    # 2.1199 mS x 2 kohm = 4.2398, x 15 kohm = 31.799
    assert model.eq4_avy(2.1199e-3, R_TIA) == pytest.approx(4.2398, rel=1e-4)
    assert model.eq5_avout(2.1199e-3, R_L) == pytest.approx(31.799, rel=1e-4)


# GAIN, 25% LO

def test_eq6_zmix_at_dc():
    # R_sh = 4 (450 + 100) = 2200, 405.28 // 2200 = 342.24, plus R_sw = 442.24
    assert model.eq6_zmix(R_sw, model.z_bb_dc(R_TIA), R_out) == pytest.approx(442.24, rel=1e-4)


def test_eq7_avx():
    # 450 // 442.24 = 223.04, times 2 x 7.4 mS = 3.3010
    assert abs(model.eq7_avx(g_m, R_out, 442.24)) == pytest.approx(3.3010, rel=1e-4)


def test_eq8_gm2():
    # 2 x 7.4 mS x 450 / (2000 + 4 x 550) x 4 sqrt(2)/pi = 1.5857 mS x 1.80063 = 2.8553 mS
    assert model.eq8_gm2(g_m, R_out, R_TIA, R_sw) == pytest.approx(2.8553e-3, rel=1e-4)


def test_eq9_eq10_scale_gm2_by_their_loads():
    # 2.8553 mS x 2 kohm = 5.7106, x 15 kohm = 42.830
    assert model.eq9_avy(2.8553e-3, R_TIA) == pytest.approx(5.7106, rel=1e-4)
    assert model.eq10_avout(2.8553e-3, R_L) == pytest.approx(42.830, rel=1e-4)


def test_eq3_and_eq8_at_one_point():
    # The two factors differ by sqrt(2), so a swap moves each result by 3 dB
    assert model.eq3_gm1(g_m, R_out, R_TIA, R_sw) / (4 / math.pi) == pytest.approx(6.66 / 4000, rel=1e-6)
    assert model.eq8_gm2(g_m, R_out, R_TIA, R_sw) / (4 * math.sqrt(2) / math.pi) == pytest.approx(6.66 / 4200, rel=1e-6)


def test_eq11_gain_differences():
    # x: 2 (R_out // f // 4R_out) over (2R_out // f // 4R_out/3), both sides 5/(4 R_out) plus 1/f, so the ratio is 2
    # y: sqrt(2) x 4000 / 4200 = 1.34687, 2.5869 dB
    # out: sqrt(2) x 17000 / 17200 = 1.39777, 2.9085 dB
    found = model.eq11_gain_differences(R_out, R_TIA, R_sw, R_L)
    assert found.x_db == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert found.y_db == pytest.approx(2.5869, abs=1e-3)
    assert found.out_db == pytest.approx(2.9085, abs=1e-3)


def test_eq11_y_is_eq8_over_eq3():
    ratio = model.eq8_gm2(g_m, R_out, R_TIA, R_sw) / model.eq3_gm1(g_m, R_out, R_TIA, R_sw)
    assert 20 * math.log10(ratio) == pytest.approx(model.eq11_gain_differences(R_out, R_TIA, R_sw, R_L).y_db, abs=1e-9)


# BASEBAND IMPEDANCE AND LNTA OUTPUT

def test_z_bb_at_the_if_takes_cd_as_cm_plus_two_c1():
    # Cd = 10 + 2 x 5 = 20 pF, w R Cd = 2 pi x 2 MHz x 2 kohm x 20 pF = 0.50265
    # |Z_BB| = 2000 / sqrt(1 + 0.25266) = 1786.95 at -26.69 degrees
    found = model.z_bb(R_TIA=2e3, C_1=5e-12, C_M=10e-12, f_IF=2e6)
    assert abs(found) == pytest.approx(1786.95, rel=1e-4)
    assert math.degrees(cmath.phase(found)) == pytest.approx(-26.69, abs=0.01)
    # C1 and CM swapped gives Cd = 25 pF and 1693.4 ohm
    assert abs(model.z_bb(R_TIA=2e3, C_1=10e-12, C_M=5e-12, f_IF=2e6)) == pytest.approx(1693.4, rel=1e-3)


def test_z_bb_dc_is_r_tia_alone():
    assert model.z_bb_dc(2e3) == 2e3


def test_lnta_output_takes_rf_across_it():
    # 2.4 kohm // 1.6 kohm = 960 ohm, 8 mS - 1/1.6 kohm = 7.375 mS
    found = model.lnta_output(r_o=2.4e3, g_m=8e-3, R_F=1.6e3)
    assert found.R_lnta == pytest.approx(960.0)
    assert found.g_m_net == pytest.approx(7.375e-3)


# NOISE FACTOR

def test_eq12_terms_at_figure_5_point():
    # R_s A_v^2 = 50 x 4 = 200, G_m = 9 mS, R = 400, a = 1.4674
    # lnta 1/(200 x 9 mS) = 0.55556, mixer 50/(200 x 8.1e-5 x 1.6e5) = 50/2592 = 0.019290
    # tia 450^2 / (2592 x (2/pi^2) x 2500) = 202500/1313122 = 0.15421
    # folded 1.4674 x 0.55556 = 0.81522, 1.4674, 1.4674 x 0.019290 = 0.028306, sum 4.0400
    found = model.eq12_terms(R_s=50, A_v=2, G_m=9e-3, R=400, R_sw=50, R_TIA=2500, gamma_1=1, gamma_2=1, a=1.4674)
    expected = (1, 0.55556, 0.019290, 0.15421, 0.81522, 1.4674, 0.028306)
    assert found == pytest.approx(expected, rel=1e-4)
    assert model.eq12_noise_factor(50, 2, 9e-3, 400, 50, 2500, 1, 1, 1.4674) == pytest.approx(4.0400, rel=1e-4)


def test_eq12_terms_with_unequal_gammas():
    # gamma_1 = 2 scales the LNTA terms, gamma_2 = 0.5 divides the TIA term, at the point above:
    # lnta 2 x 0.55556 = 1.11111, tia 0.15421 / 0.5 = 0.30842, folded lnta 1.4674 x 1.11111 = 1.63044
    found = model.eq12_terms(R_s=50, A_v=2, G_m=9e-3, R=400, R_sw=50, R_TIA=2500, gamma_1=2, gamma_2=0.5, a=1.4674)
    expected = (1, 1.11111, 0.019290, 0.30842, 1.63044, 1.4674, 0.028306)
    assert found == pytest.approx(expected, rel=1e-4)


def test_folding_factor_of_each_lo_form():
    # pi^2/4 - 1 = 1.4674, pi^2/8 - 1 = 0.23370
    assert model.lo_form("50%", 9e-3, 200) == pytest.approx((1.4674, 9e-3, 400), rel=1e-4)
    assert model.lo_form("25%", 9e-3, 200) == pytest.approx((0.23370, 18e-3, 200), rel=1e-4)


def test_folding_terms_at_one_point():
    # 50%: a (1 + 0.55556 + 0.019290) = 1.4674 x 1.57485 = 2.3110, F = 1.72906 + 2.3110 = 4.0400
    # 25%: G_m = 18 mS, R = 200, terms 0.27778, 0.019290, 0.047597
    #      a (1 + 0.27778 + 0.019290) = 0.23370 x 1.29707 = 0.30313, F = 1.34467 + 0.30313 = 1.64780
    for lo, unfolded, folded in (("50%", 1.72906, 2.3110), ("25%", 1.34467, 0.30313)):
        form = model.lo_form(lo, 9e-3, 200)
        terms = model.eq12_terms(50, 2, form.G_m, form.R, 50, 2500, 1, 1, form.a)
        assert terms.folded_lnta + terms.folded_source + terms.folded_mixer == pytest.approx(folded, rel=1e-4)
        assert model.noise_factor(lo, 50, 2, 9e-3, 200, 50, 2500, 1, 1) == pytest.approx(unfolded + folded, rel=1e-4)


def test_dsb_nf_is_three_db_below_ssb():
    # 10 log10(4.0400) = 6.0638 dB SSB, 3.0638 dB DSB
    assert model.nf_ssb_db(4.0400) == pytest.approx(6.0638, abs=1e-4)
    assert model.nf_dsb_db(4.0400) == pytest.approx(3.0638, abs=1e-4)


# LINEARITY AND NETWORKS

def test_eq13_eq14_iip3():
    # 50%: 4 x 9 mS / (3 (3 mS + 0.1 mS x 2^3)) = 0.036 / 0.0114 = 3.1579, sqrt 1.7770 V
    # 25%: 0.036 / (3 (3 mS + 0.1 mS x 4^3)) = 0.036 / 0.0282 = 1.27660, sqrt 1.12987 V
    assert model.eq13_iip3(9e-3, 3e-3, 1e-4, 2) == pytest.approx(1.7770, rel=1e-4)
    assert model.eq14_iip3(9e-3, 3e-3, 1e-4, 4) == pytest.approx(1.12987, rel=1e-4)
    assert model.eq13_iip3(9e-3, -3e-3, -1e-4, 2) == pytest.approx(1.7770, rel=1e-4)


def test_eq13_eq14_iip3_with_opposite_signs():
    # 50%: |3 mS - 0.1 mS x 2^3| = 2.2 mS, 0.036 / (3 x 2.2 mS) = 5.4545, sqrt 2.3355 V
    # 25%: |3 mS - 0.1 mS x 4^3| = 3.4 mS, 0.036 / (3 x 3.4 mS) = 3.5294, sqrt 1.8787 V
    # Magnitudes added instead would give 1.7770 V and 1.12987 V, as in the test above.
    assert model.eq13_iip3(9e-3, 3e-3, -1e-4, 2) == pytest.approx(2.3355, rel=1e-4)
    assert model.eq14_iip3(9e-3, 3e-3, -1e-4, 4) == pytest.approx(1.8787, rel=1e-4)
    assert model.eq13_iip3(9e-3, -3e-3, 1e-4, 2) == pytest.approx(2.3355, rel=1e-4)


def test_eq22_sfdr():
    # 10 log10(2 MHz) = 63.010, 2 (-7 + 174 - 8.8 - 63.010) / 3 = 63.460, minus 4 = 59.460 dB
    assert model.eq22_sfdr(-7, 8.8, 2e6, 4) == pytest.approx(59.460, abs=1e-3)


def test_pre_gain():
    # sqrt(200 / 50) = 2
    assert model.pre_gain(R_rfin=200, R_in=50) == pytest.approx(2.0)


def test_rc_cr_capacitor():
    # 1 / (2 pi x 2.4 GHz x 1 kohm) = 1 / 1.50796e13 = 66.31 fF
    assert model.rc_cr_capacitor(1e3, 2.4e9) == pytest.approx(66.31e-15, rel=1e-4, abs=0)


# REFUSED INPUTS

@pytest.mark.parametrize("call, message", [
    (lambda: model.eq3_gm1(g_m, -450, R_TIA, R_sw), "R_out = -450 must be above zero"),
    (lambda: model.eq1_zmix(0, model.z_bb_dc(R_TIA), R_out), "R_sw = 0 must be above zero"),
    (lambda: model.z_bb(R_TIA, 5e-12, 0, 2e6), "C_M = 0 must be above zero"),
    (lambda: model.z_bb(R_TIA, -5e-12, 10e-12, 2e6), "C_1 = -5e-12 must be above zero"),
    (lambda: model.eq8_gm2(0, R_out, R_TIA, R_sw), "g_m = 0 must be above zero"),
    (lambda: model.rc_cr_capacitor(1e3, 0), "f = 0 must be above zero"),
    (lambda: model.eq1_zmix(R_sw, -100, R_out), "Z_BB .* positive real part"),
    (lambda: model.eq3_gm1(g_m, R_out, None, R_sw), "R_TIA is missing"),
    (lambda: model.eq22_sfdr("-7 dBm", 8.8, 2e6, 4), "P_IIP3 = '-7 dBm' is not a number"),
    (lambda: model.eq4_avy(True, R_TIA), "G_m1 = True is not a number"),
    (lambda: model.eq5_avout(float("nan"), R_L), "G_m1 = nan is not finite"),
    (lambda: model.lo_form("33%", g_m, R_out), "neither '50%' nor '25%'"),
    (lambda: model.lnta_output(2.4e3, 0.5e-3, 1.6e3), "does not exceed 1/R_F"),
    (lambda: model.eq13_iip3(9e-3, 0, 0, 2), "no intercept"),
])
def test_bad_input_is_refused(call, message):
    with pytest.raises(ModelError, match=message):
        call()


KINDS = {"R_sw": model.positive, "P_IIP3": model.real}


@pytest.mark.parametrize("text, message", [
    ("[point]\nR_sw = 50.0\n", "\\[point\\] P_IIP3 is missing"),
    ("[point]\nR_sw = \"50 ohm\"\nP_IIP3 = -7.0\n", "R_sw = '50 ohm' is not a number"),
    ("[point]\nR_sw = -50.0\nP_IIP3 = -7.0\n", "R_sw = -50 must be above zero"),
    ("[point]\nR_sw = 50.0\nP_IIP3 = -7.0\nR_sq = 1.0\n", "unknown keys R_sq"),
    ("[point\nR_sw = 50.0\n", "not readable as TOML"),
    ("R_sw = 50.0\n", "table \\[point\\] is missing"),
])
def test_garbled_inputs_are_refused(text, message):
    with pytest.raises(ModelError, match=message):
        model.read_table(model.read_toml(text, "inputs.toml"), "inputs.toml", "point", KINDS)
