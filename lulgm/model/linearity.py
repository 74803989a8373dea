import math

from .checks import ModelError, positive, real


def _iip3(g_m, g_m3, g_o3, A_Vx, gain_name):
    g_m, g_m3, g_o3 = positive("g_m", g_m), real("g_m3", g_m3), real("g_o3", g_o3)
    A_Vx = positive(gain_name, A_Vx)
    # Magnitude of the IM3 sum, since gm3 and go3 are often negative
    third = abs(g_m3 + g_o3 * A_Vx**3)
    if third == 0:
        raise ModelError(f"g_m3 + g_o3 {gain_name}^3 is zero, so there is no intercept")
    return math.sqrt(4 * g_m / (3 * third))


def eq13_iip3(g_m, g_m3, g_o3, A_Vx1):
    """IIP3 of the 50% LO form as an input amplitude in volts."""
    return _iip3(g_m, g_m3, g_o3, A_Vx1, "A_Vx1")


def eq14_iip3(g_m, g_m3, g_o3, A_Vx2):
    """IIP3 of the 25% LO form as an input amplitude in volts."""
    return _iip3(g_m, g_m3, g_o3, A_Vx2, "A_Vx2")


def eq22_sfdr(P_IIP3, NF, B, SNR_min):
    """SFDR in dB from IIP3 in dBm, NF in dB, bandwidth B in Hz and SNR_min in dB."""
    P_IIP3, NF, SNR_min = real("P_IIP3", P_IIP3), real("NF", NF), real("SNR_min", SNR_min)
    return 2 * (P_IIP3 + 174 - NF - 10 * math.log10(positive("B", B))) / 3 - SNR_min
