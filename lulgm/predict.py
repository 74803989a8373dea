import math
from dataclasses import dataclass, field

import numpy as np

from . import model, tables
from .layout import packing

BOLTZMANN = 1.380649e-23
SOURCE_OHMS = 50.0
BLOCK_FARADS = 100e-12
LOAD_FARADS = 1e-12
OFFSET_HZ = 10e6
# rppd: sheet resistance by corner, temperature coefficients of the kit's model card, and a head
# resistance fitted to ngspice runs of w = 0.5 to 2 um and l = 8 to 40 um within 1.2%
RPPD_SHEET = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
RPPD_TC = (170e-6, 0.4e-6)
RPPD_HEADS = 70.0
# cap_cmim: area and edge density, and its corner factors
CMIM_AREA = 1.5e-15
CMIM_EDGE = 40e-18
CMIM_CORNER = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}
# The grid search tries every shape, so its time grows as the square of the units. A count past this one, such as
# a capacitance given in pF where farads are due, is refused rather than left to run for hours.
AREA_UNITS = 1000


class PredictError(ValueError):
    pass


def rppd_ohms(w, l, res="typ", temp=27.0):
    """Resistance of one rppd of width w and length l in um."""
    rise = temp - 27.0
    return RPPD_SHEET[res] * (1 + RPPD_TC[0] * rise + RPPD_TC[1] * rise**2) * l / (w + 0.006) + RPPD_HEADS / w


def rppd_length(ohms, w):
    """The length in um that gives an rppd of the given resistance at tt and 27 C."""
    return (ohms - RPPD_HEADS / w) * (w + 0.006) / RPPD_SHEET["typ"]


def rppd_scale(res="typ", temp=27.0):
    """An rppd's resistance at a corner over its resistance at tt and 27 C, heads left aside."""
    rise = temp - 27.0
    return RPPD_SHEET[res] / RPPD_SHEET["typ"] * (1 + RPPD_TC[0] * rise + RPPD_TC[1] * rise**2)


def cmim_farads(w, l, cap="typ"):
    return CMIM_CORNER[cap] * (w * l * CMIM_AREA + 2 * (w + l) * CMIM_EDGE)


@dataclass(frozen=True)
class Sizes:
    """A design point in the terms the prediction needs, widths and lengths in um, currents at tt."""
    nmos_w: float
    pmos_w: float
    lnta_l: float
    lnta_current: float
    rf: float
    switch_w: float
    switch_l: float
    cg_w: float
    cg_l: float
    tia_current: float
    rl: float
    c1: float
    cm: float
    ccn: float
    ccp: float
    rb: float
    cin: float
    rdc: float
    lbw: float
    bias_current: float
    sink_w: float
    sink_l: float
    feed_w: float
    feed_l: float
    feed_current: float
    replica_cg_w: float
    decouple: float
    cmim_w: float
    cmim_l: float


def bias(table, device, length, width, current, vds, vsb):
    """A device of the given width carrying the given current, from the table at its vds and vsb."""
    grid, density = table.curve(device, "id", length, vds, vsb)
    wanted = current / width
    rising = np.maximum.accumulate(density)
    if not density[0] < wanted < rising[-1]:
        raise PredictError(f"{device} L = {length:g} um cannot carry {wanted * 1e6:.3g} uA/um at vds = {vds:.3g} V, "
                           f"vsb = {vsb:.3g} V within the table")
    vgs = float(np.interp(np.log(wanted), np.log(np.maximum(rising, 1e-30)), grid))
    found = table.point(device, ("gm", "gds", "gmb", "cgg", "cgd", "cdd", "gm3", "sid", "vdss"), length, vgs, vds, vsb)
    go3 = table.output(device, "go3", length, min(max(vgs, 0.2), 1.2), vds, vsb) * width
    scaled = {name: found[name] * width for name in ("gm", "gds", "gmb", "gm3", "cgg", "cgd", "cdd", "sid")}
    finger = table.stamp["settings"]["finger"]["w_um"] / table.stamp["settings"]["finger"]["ng"]
    return tables.Operating(device, width, finger, length, vgs, vds, vsb, current, vdss=found["vdss"], go3=go3, **scaled)


@dataclass
class Figures:
    corner: str
    vdd: float
    nmos: tables.Operating
    pmos: tables.Operating
    cg: tables.Operating
    rsw: float
    r_tia_paper: float
    r_tia: float
    r_lnta: float
    z_mix: complex
    rfin_r: float
    rfin_c: float
    pre_gain: float
    pre_gain_paper: float
    divider: tuple
    gm: float
    gm_effective: float
    avx_paper: float
    avx: float
    gain_paper_db: float
    gain_db: float
    nodes_paper: dict
    nodes: dict
    nf_paper_db: float
    nf_db: float
    iip3_dbm: float
    idd_ma: float
    margins: dict = field(default_factory=dict)
    match_c_max: float = 0.0
    s11_db: float = 0.0
    baseband_tau: float = 0.0


def parallel(*values):
    return 1 / sum(1 / value for value in values)


def lnta_solve(sizes, nmos, pmos, c_out, z_load, omega, rf, ccn, ccp):
    """Node voltages GN, PG and X of one LNTA for 1 V at RFIN, and the current it draws from RFIN.

    The gates see RFIN through CCN and CCP, the nmos gate closes its loop through RF, and the output
    carries the transistors' own conductance and capacitance and the mixer's translated load."""
    s = 1j * omega
    cgs_n, cgs_p = nmos.cgg - nmos.cgd, pmos.cgg - pmos.cgd
    g_out = nmos.gds + pmos.gds + 1 / z_load + s * c_out
    matrix = np.array([
        [s * (ccn + cgs_n + nmos.cgd) + 1 / rf, 0, -s * nmos.cgd - 1 / rf],
        [0, s * (ccp + cgs_p + pmos.cgd) + 1 / sizes.rb, -s * pmos.cgd],
        [nmos.gm - s * nmos.cgd - 1 / rf, pmos.gm - s * pmos.cgd, g_out + s * (nmos.cgd + pmos.cgd) + 1 / rf],
    ], dtype=complex)
    drive = np.array([s * ccn, s * ccp, 0], dtype=complex)
    gate_n, gate_p, output = np.linalg.solve(matrix, drive)
    drawn = s * ccn * (1 - gate_n) + s * ccp * (1 - gate_p)
    return gate_n, gate_p, output, drawn


def pre_gain(admittance, lbw, omega):
    """V(RFIN) over the available source voltage, through the bench's dc block and bondwire."""
    z_in = 1 / admittance
    return abs(2 * z_in / (z_in + SOURCE_OHMS + 1j * omega * lbw + 1 / (1j * omega * BLOCK_FARADS)))


def s11_db(admittance, lbw, omega):
    z = 1 / admittance + 1j * omega * lbw + 1 / (1j * omega * BLOCK_FARADS)
    return 20 * math.log10(abs((z - SOURCE_OHMS) / (z + SOURCE_OHMS)))


def figures(sizes, table, corner, spread, f_lo, f_if):
    """Predicted figures of the design at one corner; spread gives its currents over those at tt."""
    vdd = corner.vdd
    res, cap, temp = corner.res, corner.cap, corner.temp
    lnta_current = sizes.lnta_current * spread["lnta"]
    tia_current = sizes.tia_current * spread["tia"]
    omega = 2 * math.pi * (f_lo + f_if)
    rf, rl, rdc = (value * rppd_scale(res, temp) for value in (sizes.rf, sizes.rl, sizes.rdc))
    c1, cm = sizes.c1 * CMIM_CORNER[cap], sizes.cm * CMIM_CORNER[cap]
    ccn, ccp, cin = (value * CMIM_CORNER[cap] for value in (sizes.ccn, sizes.ccp, sizes.cin))

    # LNTA: the nmos sits at its own VGS through RF, the pmos takes the rest of VDD
    vout = 0.45
    for _ in range(6):
        nmos = bias(table, "nmos", sizes.lnta_l, sizes.nmos_w, lnta_current, vout, 0.0)
        vout = nmos.vgs
    nmos = bias(table, "nmos", sizes.lnta_l, sizes.nmos_w, lnta_current, vout, 0.0)
    pmos = bias(table, "pmos", sizes.lnta_l, sizes.pmos_w, lnta_current, vdd - vout, 0.0)
    r_lnta, gm_net = model.lnta_output(1 / (nmos.gds + pmos.gds), nmos.gm + pmos.gm, rf)

    # Switch and common-gate device, both with their source at the LNTA output voltage
    rsw = table.on_resistance(sizes.switch_w, vout, vdd, sizes.switch_l)
    cg_vds = vdd - tia_current * rl - vout
    if cg_vds <= 0:
        raise PredictError(f"{corner.name}: the TIA load drops {tia_current * rl:.3g} V, more than VDD leaves above the mixer")
    cg = bias(table, "nmos", sizes.cg_l, sizes.cg_w, tia_current, cg_vds, vout)
    r_tia_paper = 1 / (cg.gm + cg.gmb)
    r_o = 1 / cg.gds
    r_tia = (r_o + rl) / (1 + (cg.gm + cg.gmb) * r_o)

    # Mixer load at fLO + IF, equation 1, with the corrected TIA input resistance
    c_d = model.c_d(c1, cm)
    z_bb = model.z_bb(r_tia, c1, cm, f_if)
    z_mix = model.eq1_zmix(rsw, z_bb, r_lnta / 2)
    z_mix_paper = model.eq1_zmix(rsw, model.z_bb(r_tia_paper, c1, cm, f_if), r_lnta / 2)
    switch_junction = 2 * (table.switch("cjs", sizes.switch_w, vout, vdd, sizes.switch_l)
                           + table.switch("cjd", sizes.switch_w, vout, vdd, sizes.switch_l))
    c_out = (nmos.cdd - nmos.cgd) + (pmos.cdd - pmos.cgd) + switch_junction

    gate_n, gate_p, output, drawn = lnta_solve(sizes, nmos, pmos, c_out, z_mix, omega, rf, ccn, ccp)
    _, _, output_open, _ = lnta_solve(sizes, nmos, pmos, 0.0, z_mix, omega, rf, ccn, ccp)
    admittance = 2 * drawn + 1j * omega * cin + 1 / rdc
    rfin_r, rfin_c = 1 / admittance.real, admittance.imag / omega
    gain_in = pre_gain(admittance, sizes.lbw, omega)

    # Gain, paper's form: equations 2 to 5 from RFIN, with the matched pre-gain
    # The pre-gain of Section IV-A takes RF over (1 + A_Vx) of each LNTA, the two in parallel, as matched.
    gm = nmos.gm + pmos.gm
    gm1_paper = model.eq3_gm1(gm, r_lnta / 2, r_tia_paper, rsw)
    avx_paper = abs(model.eq2_avx(gm, r_lnta / 2, z_mix_paper))
    gain_in_paper = model.pre_gain(rf / (1 + avx_paper) / 2, SOURCE_OHMS)
    nodes_paper = {"vx": gain_in_paper * avx_paper, "vy": gain_in_paper * model.eq4_avy(gm1_paper, r_tia_paper),
                   "vout": gain_in_paper * model.eq5_avout(gm1_paper, rl)}

    # Gain, corrected: the coupling divider, the output-node capacitance and the common-gate input resistance
    gm_effective = abs(nmos.gm * gate_n + pmos.gm * gate_p)
    gm1 = model.eq3_gm1(gm_effective, r_lnta / 2, r_tia, rsw) * abs(output) / abs(output_open)
    s_if = 2j * math.pi * f_if
    load = parallel(rl, 1 / (s_if * LOAD_FARADS))
    vy = gm1 * abs(z_bb)
    nodes = {"vx": gain_in * abs(output), "vy": gain_in * vy, "vout": gain_in * vy / r_tia * abs(load)}

    # Noise, equation 12 in its 50% LO form, each device's gamma from its own noise density
    kt4 = 4 * BOLTZMANN * (temp + 273.15)
    gamma_1 = (nmos.sid + pmos.sid) / (kt4 * gm)
    gamma_2 = cg.sid / (kt4 * cg.gm)
    form = model.lo_form("50%", gm_effective, r_lnta / 2)
    nf = model.nf_dsb_db(model.eq12_noise_factor(SOURCE_OHMS, gain_in, form.G_m, form.R, rsw, r_tia, gamma_1, gamma_2, form.a))
    form_paper = model.lo_form("50%", gm, r_lnta / 2)
    nf_paper = model.nf_dsb_db(model.eq12_noise_factor(SOURCE_OHMS, gain_in_paper, form_paper.G_m, form_paper.R, rsw,
                                                       r_tia_paper, gamma_1, gamma_2, form_paper.a))

    # Out-of-band IIP3, equation 13, with the LNTA gain at the nearer blocker
    omega_blocker = 2 * math.pi * (f_lo + OFFSET_HZ)
    z_mix_blocker = model.eq1_zmix(rsw, model.z_bb(r_tia, c1, cm, OFFSET_HZ), r_lnta / 2)
    blocker_n, blocker_p, blocker_x, blocker_drawn = lnta_solve(sizes, nmos, pmos, c_out, z_mix_blocker, omega_blocker, rf,
                                                                ccn, ccp)
    alpha_2 = nmos.gm3 * abs(blocker_n)**3 + pmos.gm3 * abs(blocker_p)**3
    alpha_1 = abs(nmos.gm * blocker_n + pmos.gm * blocker_p)
    amplitude = model.eq13_iip3(alpha_1, alpha_2, nmos.go3 + pmos.go3, abs(blocker_x))
    blocker_in = pre_gain(2 * blocker_drawn + 1j * omega_blocker * cin + 1 / rdc, sizes.lbw, omega_blocker)
    iip3 = 10 * math.log10((amplitude / blocker_in)**2 / (2 * SOURCE_OHMS) / 1e-3)

    idd = (2 * sizes.lnta_current + 4 * sizes.tia_current + sizes.bias_current) * spread["idd"]
    found = Figures(corner.name, vdd, nmos, pmos, cg, rsw, r_tia_paper, r_tia, r_lnta, z_mix, rfin_r, rfin_c, gain_in,
                    gain_in_paper, (abs(gate_n), abs(gate_p)), gm, gm_effective, avx_paper, abs(output),
                    20 * math.log10(nodes_paper["vout"]), 20 * math.log10(nodes["vout"]),
                    {name: 20 * math.log10(value) for name, value in nodes_paper.items()},
                    {name: 20 * math.log10(value) for name, value in nodes.items()}, nf_paper, nf, iip3, idd * 1e3)
    found.match_c_max = match_capacitance(rfin_r, omega)
    found.s11_db = s11_db(admittance, sizes.lbw, omega)
    found.baseband_tau = r_tia * c_d
    found.margins = margins(sizes, table, vdd, vout, nmos, pmos, cg, tia_current, spread)
    return found


def match_capacitance(resistance, omega):
    """The largest parallel capacitance at RFIN that a series inductor can still match to the source."""
    if resistance <= SOURCE_OHMS:
        return 0.0
    return math.sqrt(resistance / SOURCE_OHMS - 1) / (omega * resistance)


def margins(sizes, table, vdd, vout, nmos, pmos, cg, tia_current, spread):
    """VDS - Vdsat of each stacked device."""
    sink = bias(table, "nmos", sizes.sink_l, sizes.sink_w, tia_current, vout, 0.0)
    feed_current = sizes.feed_current * spread["bias"]
    replica = bias(table, "nmos", sizes.cg_l, sizes.replica_cg_w, feed_current, 0.4, vout)
    gate = vout + replica.vgs
    feed = bias(table, "pmos", sizes.feed_l, sizes.feed_w, feed_current, vdd - gate, 0.0)
    return {"lnta_pmos": (vdd - vout) - pmos.vdss, "common_gate": cg.vds - cg.vdss, "sink": vout - sink.vdss,
            "replica_feed": (vdd - gate) - feed.vdss}


def area_um2(sizes):
    """rxfe's area as the layout packs its capacitor units: the RF row, then the C1 and CM arrays in their
    common-centroid grids, with the straps and spines to their left and the other cells under them."""
    unit = tuple(size_of(sizes, name, "um", positive=True) for name in ("cmim_w", "cmim_l"))
    one = cmim_farads(*unit)
    units = {name: whole_units(name, size_of(sizes, name, "F"), one, least) for name, least in
             (("c1", 1), ("cm", 1), ("ccn", 1), ("ccp", 1), ("decouple", 1), ("cin", 0))}
    # The arrays draw no CIN, so its units are counted in the RF row, where its RFIN plates would go
    rf_units = 2 * (units["ccn"] + units["ccp"]) + 3 * units["decouple"] + units["cin"]
    width, height = packing.rxfe_size(unit, rf_units, units["c1"], units["cm"])
    return width * height / 1e6


def size_of(sizes, name, unit, positive=False):
    value = getattr(sizes, name, None)
    if value is None:
        raise PredictError(f"area: the sizes give no {name}")
    if (isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0
            or (positive and value == 0)):
        raise PredictError(f"area: {name} = {value!r} is not a size in {unit}")
    return float(value)


def whole_units(name, farads, one, least):
    """Units of one cap_cmim each, whole ones below the value as the sized design point writes them."""
    if farads / one > AREA_UNITS:
        raise PredictError(f"area: {name} = {farads:.4g} F is {farads / one:.4g} units, past the {AREA_UNITS} "
                           "a class that the area model counts")
    return max(least, math.floor(farads / one + 1e-9))
