import math
from types import SimpleNamespace

import pytest

from lulgm import predict, spice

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
    assert predict.cmim_farads(20, 30) == pytest.approx(found["farads"], rel=0.005)


def test_match_capacitance_by_hand():
    # sqrt(200/50 - 1) / (2 pi 2.442 GHz x 200 ohm) = 1.7321 / 3.0687e12 = 0.5644 pF, and nothing matches at 50 ohm
    assert predict.match_capacitance(200, OMEGA) == pytest.approx(0.5644e-12, rel=1e-3)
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
