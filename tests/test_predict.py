import dataclasses
import math
from types import SimpleNamespace

import pytest

from lulgm import model, predict, spice, tables

OMEGA = 2 * math.pi * 2.442e9


def run(folder, lines, reads, analysis="op"):
    deck = "\n".join(["* prediction check", *spice.models(spice.corner("tt")), ".temp 27", *lines, ".control", analysis,
                      *(f"let {name} = {expression}" for name, expression in reads.items()), f"print {' '.join(reads)}",
                      ".endc", ".end"])
    return spice.values(spice.run(deck, folder, "check"))


def test_rppd_and_cap_cmim_against_ngspice(tmp_path):
    sizes = [(1, 8), (1, 14), (0.5, 40), (2, 10)]
    lines = [line for index, (w, l) in enumerate(sizes) for line in (f"V{index} a{index} 0 1", f"X{index} a{index} 0 0 rppd w={w}u l={l}u")]
    found = run(tmp_path / "rppd", lines, {f"r{index}": f"-1/i(V{index})" for index in range(len(sizes))})
    for index, (w, l) in enumerate(sizes):
        assert predict.rppd_ohms(w, l) == pytest.approx(found[f"r{index}"], rel=0.015)
    found = run(tmp_path / "cmim", ["VC c 0 dc 0 ac 1", "XC c 0 cap_cmim w=20u l=30u"],
                {"farads": "imag(-i(VC))/(2*pi*1e6)"}, "ac lin 1 1e6 1e6")
    assert predict.cmim_farads(20, 30) == pytest.approx(found["farads"], rel=0.005, abs=0)


def test_match_capacitance_by_hand():
    # sqrt(200/50 - 1) / (2 pi 2.442 GHz x 200 ohm) = 1.7321 / 3.0687e12 = 0.5644 pF, and nothing matches at 50 ohm
    assert predict.match_capacitance(200, OMEGA) == pytest.approx(0.5644e-12, rel=1e-3, abs=0)
    assert predict.match_capacitance(50, OMEGA) == 0.0


def test_pre_gain_and_s11_by_hand():
    # 50 ohm at RFIN behind 5.6 nH and 100 pF: X = 85.92 - 0.65 = 85.27 ohm, |100 + j85.27| = 131.42 ohm,
    # pre-gain 2 x 50 / 131.42 = 0.7609, and S11 = |j85.27 / (100 + j85.27)| = 0.6488, -3.76 dB
    assert predict.pre_gain(1 / 50, 5.6e-9, OMEGA) == pytest.approx(0.7609, rel=1e-3)
    assert predict.s11_db(1 / 50, 5.6e-9, OMEGA) == pytest.approx(-3.76, abs=0.01)


def test_lnta_nodes_against_an_ngspice_ac_run_of_the_same_network(tmp_path):
    nmos = SimpleNamespace(gm=7e-3, gds=0.5e-3, cgg=230e-15, cgd=90e-15)
    pmos = SimpleNamespace(gm=6e-3, gds=0.3e-3, cgg=150e-15, cgd=50e-15)
    sizes = SimpleNamespace(rb=20e3)
    c_out, rf, ccn, ccp = 120e-15, 2000.0, 1.2e-12, 0.6e-12
    # The load as 300 ohm in series with 20 pF, written out as the same complex impedance
    load = 300 + 1 / (1j * OMEGA * 20e-12)
    gate_n, gate_p, output, drawn = predict.lnta_solve(sizes, nmos, pmos, c_out, load, OMEGA, rf, ccn, ccp)
    found = run(tmp_path, [
        "VIN in 0 dc 0 ac 1", f"CCN in gn {ccn}", f"CCP in pg {ccp}", f"RB pg 0 {sizes.rb}", f"RF out gn {rf}",
        f"CGSN gn 0 {nmos.cgg - nmos.cgd}", f"CGDN gn out {nmos.cgd}", f"CGSP pg 0 {pmos.cgg - pmos.cgd}",
        f"CGDP pg out {pmos.cgd}", f"GN out 0 gn 0 {nmos.gm}", f"GP out 0 pg 0 {pmos.gm}",
        f"RO out 0 {1 / (nmos.gds + pmos.gds)}", f"CO out 0 {c_out}", "RL out mid 300", "CL mid 0 20p"],
        {"xr": "real(v(out))", "xi": "imag(v(out))", "nr": "real(v(gn))", "ni": "imag(v(gn))", "ir": "real(-i(VIN))",
         "ii": "imag(-i(VIN))"}, f"ac lin 1 {OMEGA / (2 * math.pi)} {OMEGA / (2 * math.pi)}")
    assert output == pytest.approx(complex(found["xr"], found["xi"]), rel=1e-4)
    assert gate_n == pytest.approx(complex(found["nr"], found["ni"]), rel=1e-4)
    assert drawn == pytest.approx(complex(found["ir"], found["ii"]), rel=1e-4)


# FIGURES AT A STAND-IN POINT

KT4 = 4 * 1.380649e-23 * 300.15
SIZES = predict.Sizes(
    nmos_w=30.0, pmos_w=25.0, lnta_l=0.13, lnta_current=2e-3, rf=2000.0, switch_w=50.0, switch_l=0.13, cg_w=6.0,
    cg_l=0.26, tia_current=0.5e-3, rl=600.0, c1=60e-12, cm=40e-12, ccn=1.2e-12, ccp=0.6e-12, rb=20e3, cin=0.1e-12,
    rdc=20e3, lbw=7.4e-9, bias_current=0.3e-3, sink_w=2.5, sink_l=2.0, feed_w=3.0, feed_l=2.0, feed_current=20e-6,
    replica_cg_w=16.0, decouple=0.6e-12, cmim_w=20.0, cmim_l=20.0)
# Devices by width, sid written as gamma x 4kT x gm at 27 C
DEVICES = {
    30.0: dict(gm=20e-3, gds=1.0e-3, gmb=3e-3, gm3=-0.02, cgg=200e-15, cgd=60e-15, cdd=100e-15, go3=1e-3,
               sid=1.0 * KT4 * 20e-3, vgs=0.5),
    25.0: dict(gm=15e-3, gds=0.8e-3, gmb=0.0, gm3=0.015, cgg=180e-15, cgd=50e-15, cdd=90e-15, go3=0.5e-3,
               sid=1.2 * KT4 * 15e-3, vgs=0.55),
    6.0: dict(gm=10e-3, gds=0.5e-3, gmb=2e-3, gm3=0.0, cgg=20e-15, cgd=5e-15, cdd=10e-15, sid=0.9 * KT4 * 10e-3,
              vgs=0.45),
}
RSW, JUNCTION = 8.0, 20e-15
F_LO, F_IF = 2.44e9, 2e6
SPREAD = {"lnta": 1.0, "tia": 1.0, "idd": 1.0, "bias": 1.0}


def stand_in(table, device, length, width, current, vds, vsb):
    values = dict(gm=1e-3, gds=1e-5, gmb=0.0, gm3=0.0, cgg=1e-15, vgs=0.5) | DEVICES.get(width, {})
    return tables.Operating(device, width, 1.0, length, vds=vds, vsb=vsb, id=current, vdss=0.1, **values)


@pytest.fixture
def point(monkeypatch):
    monkeypatch.setattr(predict, "bias", stand_in)
    table = SimpleNamespace(on_resistance=lambda width, node, gate, length: RSW,
                            switch=lambda quantity, width, node, gate, length: JUNCTION)
    return lambda sizes=SIZES, corner=spice.Corner("tt", "tt", 1.2, 27.0): predict.figures(
        sizes, table, corner, SPREAD, F_LO, F_IF)


def test_figures_at_a_stand_in_point_match_a_hand_calculation(point):
    found = point()
    nmos, pmos, cg = (SimpleNamespace(**DEVICES[width]) for width in (30.0, 25.0, 6.0))
    omega = 2 * math.pi * (F_LO + F_IF)

    # Mixer load
    # r_lnta = 1 / (1.8 mS + 1 / 2 kohm) = 434.78 ohm, r_tia = (2 kohm + 600) / (1 + 12 mS x 2 kohm) = 104 ohm
    r_lnta = 1 / (nmos.gds + pmos.gds + 1 / SIZES.rf)
    r_tia = (1 / cg.gds + SIZES.rl) / (1 + (cg.gm + cg.gmb) / cg.gds)
    assert (found.r_lnta, found.r_tia) == pytest.approx((434.78, 104.0), rel=1e-4)
    z_bb = model.z_bb(r_tia, SIZES.c1, SIZES.cm, F_IF)
    z_mix = model.eq1_zmix(RSW, z_bb, r_lnta / 2)
    c_out = nmos.cdd - nmos.cgd + pmos.cdd - pmos.cgd + 4 * JUNCTION

    # RFIN: two LNTAs, CIN and RDC in parallel
    gate_n, gate_p, output, drawn = predict.lnta_solve(SIZES, nmos, pmos, c_out, z_mix, omega, SIZES.rf, SIZES.ccn,
                                                       SIZES.ccp)
    admittance = 2 * drawn + 1j * omega * SIZES.cin + 1 / SIZES.rdc
    assert found.rfin_r == pytest.approx(1 / admittance.real, rel=1e-6)
    assert found.rfin_c == pytest.approx(admittance.imag / omega, rel=1e-6, abs=0)

    # Corrected gain
    z_in = 1 / admittance
    gain_in = abs(2 * z_in / (z_in + 50 + 1j * omega * SIZES.lbw + 1 / (1j * omega * 100e-12)))
    _, _, output_open, _ = predict.lnta_solve(SIZES, nmos, pmos, 0.0, z_mix, omega, SIZES.rf, SIZES.ccn, SIZES.ccp)
    gm_effective = abs(nmos.gm * gate_n + pmos.gm * gate_p)
    gm1 = gm_effective * r_lnta / (r_tia + 2 * (r_lnta + RSW)) * 4 / math.pi * abs(output / output_open)
    load = 1 / (1 / SIZES.rl + 2j * math.pi * F_IF * 1e-12)
    gain_db = 20 * math.log10(gain_in * gm1 * abs(z_bb) / r_tia * abs(load))
    assert found.gain_db == pytest.approx(gain_db, abs=1e-6)

    # NF, equation 12 at 50% LO: gamma_1 = (20 + 1.2 x 15) / 35 = 1.0857, gamma_2 = 0.9, G_m = gm_effective, R = r_lnta
    gamma_1, gamma_2 = 38 / 35, 0.9
    a, beta = math.pi**2 / 4 - 1, 2 / math.pi**2
    source = 50 * gain_in**2
    lnta = gamma_1 / (source * gm_effective)
    mixer = RSW / (source * gm_effective**2 * r_lnta**2)
    tia = (r_lnta + RSW)**2 / (source * gm_effective**2 * r_lnta**2 * beta * gamma_2 * r_tia)
    factor = 1 + lnta + mixer + tia + a * (lnta + 1 + mixer)
    assert found.nf_db == pytest.approx(10 * math.log10(factor) - 3, abs=1e-6)

    # IIP3, equation 13 at the 10 MHz blocker, as power into the 2 x 50 ohm source
    omega_blocker = 2 * math.pi * (F_LO + 10e6)
    z_blocker = model.eq1_zmix(RSW, model.z_bb(r_tia, SIZES.c1, SIZES.cm, 10e6), r_lnta / 2)
    gate_n, gate_p, output, drawn = predict.lnta_solve(SIZES, nmos, pmos, c_out, z_blocker, omega_blocker, SIZES.rf,
                                                       SIZES.ccn, SIZES.ccp)
    alpha_1 = abs(nmos.gm * gate_n + pmos.gm * gate_p)
    alpha_2 = nmos.gm3 * abs(gate_n)**3 + pmos.gm3 * abs(gate_p)**3
    amplitude = math.sqrt(4 * alpha_1 / (3 * abs(alpha_2 + (nmos.go3 + pmos.go3) * abs(output)**3)))
    # Blocker pre-gain, with RDC at RFIN as at the wanted tone
    z_in = 1 / (2 * drawn + 1j * omega_blocker * SIZES.cin + 1 / SIZES.rdc)
    blocker_in = abs(2 * z_in / (z_in + 50 + 1j * omega_blocker * SIZES.lbw + 1 / (1j * omega_blocker * 100e-12)))
    assert found.iip3_dbm == pytest.approx(10 * math.log10((amplitude / blocker_in)**2 / 100 / 1e-3), abs=1e-6)

    # Supply: 2 x 2 mA LNTA + 4 x 0.5 mA TIA + 0.3 mA bias = 6.3 mA
    assert found.idd_ma == pytest.approx(6.3, rel=1e-9)


def test_idd_rises_by_four_tia_currents(point):
    more = dataclasses.replace(SIZES, tia_current=SIZES.tia_current + 0.1e-3)
    assert point(more).idd_ma - point().idd_ma == pytest.approx(0.4, rel=1e-9)


# RPPD CORNERS

def test_rppd_scale_follows_rppd_ohms_at_each_corner():
    # wcs at 27 C: 286 / 260 = 1.1
    assert predict.rppd_scale("wcs") == pytest.approx(1.1, rel=1e-12)
    for res in ("typ", "bcs", "wcs"):
        for temp in (-40.0, 27.0, 125.0):
            body = predict.rppd_ohms(1, 20, res, temp) - predict.RPPD_HEADS
            typ = predict.rppd_ohms(1, 20) - predict.RPPD_HEADS
            assert predict.rppd_scale(res, temp) == pytest.approx(body / typ)


def test_figures_at_wcs_match_resistors_drawn_a_tenth_larger_at_typ(point):
    # wcs sheet over typ is 286 / 260 = 1.1, and rf, rl and rdc are all rppd
    wcs = point(corner=spice.Corner("wcs", "tt", 1.2, 27.0, res="wcs"))
    larger = point(dataclasses.replace(SIZES, rf=1.1 * SIZES.rf, rl=1.1 * SIZES.rl, rdc=1.1 * SIZES.rdc))
    assert (wcs.rfin_r, wcs.rfin_c, wcs.gain_db) == pytest.approx((larger.rfin_r, larger.rfin_c, larger.gain_db),
                                                                   rel=1e-9, abs=0)
