import argparse
import sys
from pathlib import Path

import numpy as np

from . import Help, model
from .model import ModelError, positive, positives, real, reals

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ROOT / "tests/fixtures/paper_figures.toml"
PLOT = Path("build/paper/delta_nf.png")

# Figure 5 does not state the source resistance
R_S = 50.0
TOLERANCE = {"rc_cr": 1e-15, "sfdr": 0.1}

KINDS = {
    "rc_cr": {"R_N1": positive, "f": positive, "C_N1": positive},
    "sfdr": {"P_IIP3": real, "NF": real, "B": positive, "SNR_min": real, "SFDR": real},
    "delta_nf": {"R_sw": positive, "g_m": positive, "R_out": positive, "R_TIA": positive, "gamma_1": positive,
                 "gamma_2": positive, "A_v": positives, "delta_NF": reals},
}


def read_figures(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no such file of paper figures: {path}")
    document = model.read_toml(path.read_text(), path)
    figures = {name: model.read_table(document, path, name, kinds) for name, kinds in KINDS.items()}
    if len(figures["delta_nf"]["A_v"]) != len(figures["delta_nf"]["delta_NF"]):
        raise ModelError(f"{path}: [delta_nf] A_v and delta_NF differ in length")
    return figures


# EQUATION 12 AND ITS READINGS

def terms(inputs, A_v, lo, a=None, R=None):
    form = model.lo_form(lo, inputs["g_m"], inputs["R_out"])
    return model.eq12_terms(R_S, A_v, form.G_m, form.R if R is None else R, inputs["R_sw"], inputs["R_TIA"],
                            inputs["gamma_1"], inputs["gamma_2"], form.a if a is None else a)


def delta_nf(inputs, A_v):
    """NF of the 50% LO minus NF of the 25% LO, both DSB, from equation 12 as printed."""
    return model.nf_dsb_db(sum(terms(inputs, A_v, "50%"))) - model.nf_dsb_db(sum(terms(inputs, A_v, "25%")))


def _ssb(found):
    return model.nf_ssb_db(sum(found))


ATTEMPTS = [
    ("equation 12 as printed, DSB for both LO forms (the model)", delta_nf),
    ("as printed, SSB for both LO forms",
     lambda p, A_v: _ssb(terms(p, A_v, "50%")) - _ssb(terms(p, A_v, "25%"))),
    ("R = R_out in place of 2R_out in the 50% LO form",
     lambda p, A_v: _ssb(terms(p, A_v, "50%", R=p["R_out"])) - _ssb(terms(p, A_v, "25%"))),
    ("R = 2R_out in the 25% LO form as well",
     lambda p, A_v: _ssb(terms(p, A_v, "50%")) - _ssb(terms(p, A_v, "25%", R=2 * p["R_out"]))),
    ("all folding terms left out (a = 0 in both forms)",
     lambda p, A_v: _ssb(terms(p, A_v, "50%", a=0)) - _ssb(terms(p, A_v, "25%", a=0))),
    ("source folding term a left out, LNTA and mixer folding kept",
     lambda p, A_v: _ssb(terms(p, A_v, "50%")._replace(folded_source=0))
     - _ssb(terms(p, A_v, "25%")._replace(folded_source=0))),
    ("the 50% LO's a in both forms",
     lambda p, A_v: _ssb(terms(p, A_v, "50%")) - _ssb(terms(p, A_v, "25%", a=model.FOLDING["50%"]))),
    ("3 dB DSB step on the 50% LO form only, the 25% LO form taken as DSB already",
     lambda p, A_v: _ssb(terms(p, A_v, "50%")) - model.DSB_STEP_DB - _ssb(terms(p, A_v, "25%"))),
]


# REPORT

def report(figures):
    """Printed lines, and whether every recomputed figure agrees with the paper."""
    rc_cr, sfdr, noise = figures["rc_cr"], figures["sfdr"], figures["delta_nf"]
    capacitor = model.rc_cr_capacitor(rc_cr["R_N1"], rc_cr["f"])
    dynamic_range = model.eq22_sfdr(sfdr["P_IIP3"], sfdr["NF"], sfdr["B"], sfdr["SNR_min"])

    rows = []
    agree = True
    for label, found, paper, unit, scale, tolerance in (
            (f"RC-CR capacitor, {rc_cr['R_N1'] / 1e3:g} kohm at {rc_cr['f'] / 1e9:g} GHz", capacitor, rc_cr["C_N1"],
             "fF", 1e15, TOLERANCE["rc_cr"]),
            (f"SFDR by equation 22", dynamic_range, sfdr["SFDR"], "dB", 1, TOLERANCE["sfdr"])):
        within = abs(found - paper) <= tolerance
        agree &= within
        status = f"{'agrees' if within else 'DIFFERS'} within {tolerance * scale:g} {unit}"
        rows.append((label, f"{found * scale:.2f} {unit}", f"{paper * scale:g} {unit}", status))
    for A_v, paper in zip(noise["A_v"], noise["delta_NF"]):
        rows.append((f"delta-NF at A_v = {A_v:g}", f"{delta_nf(noise, A_v):.2f} dB", f"{paper:g} dB", "compared only"))

    lines = ["Worked figures of the paper beside the model", ""]
    lines += [f"{'figure':<38} {'model':>10} {'paper':>10}  status"]
    lines += [f"{label:<38} {found:>10} {paper:>10}  {status}" for label, found, paper, status in rows]

    first = noise["A_v"][0]
    dsb_25 = model.nf_dsb_db(sum(terms(noise, first, "25%")))
    limit = model.nf_ssb_db(1 + model.FOLDING["50%"]) - model.nf_ssb_db(1 + model.FOLDING["25%"])
    lines += ["", "delta-NF is compared only. Equation 12 as printed gives "
              f"{delta_nf(noise, first):.2f} dB at A_v = {first:g}, not the paper's {noise['delta_NF'][0]:g} dB.",
              f"Its source folding term a does not fall with A_v, so with these inputs delta-NF only tends to {limit:.2f} dB as A_v grows.",
              f"The DSB NF it gives for the 25% LO is {dsb_25:.2f} dB at A_v = {first:g}, below 0 dB.",
              "The model keeps the paper's form. The readings below are for comparison only."]

    lines += ["", f"Equation 12 terms at A_v = {first:g}", f"{'term':<14} {'50% LO':>8} {'25% LO':>8}"]
    half, quarter = terms(noise, first, "50%"), terms(noise, first, "25%")
    lines += [f"{name:<14} {half[index]:>8.4f} {quarter[index]:>8.4f}" for index, name in enumerate(model.NoiseTerms._fields)]
    lines += [f"{'F':<14} {sum(half):>8.4f} {sum(quarter):>8.4f}"]

    points = "".join(f" {f'A_v = {A_v:g}':>9}" for A_v in noise["A_v"])
    lines += ["", "Readings of equation 12 tried against Figure 5, delta-NF in dB", f"{'reading':<78}{points}"]
    for label, attempt in ATTEMPTS:
        lines.append(f"{label:<78}" + "".join(f" {attempt(noise, A_v):>9.2f}" for A_v in noise["A_v"]))
    lines.append(f"{'paper, Figure 5':<78}" + "".join(f" {paper:>9.2f}" for paper in noise["delta_NF"]))
    lines += ["", f"Figure 5 inputs: R_sw = {noise['R_sw']:g} ohm, g_m = {noise['g_m'] * 1e3:g} mS, R_out = {noise['R_out']:g} ohm, "
              f"R_TIA = {noise['R_TIA'] / 1e3:g} kohm, gamma_1 = {noise['gamma_1']:g}, gamma_2 = {noise['gamma_2']:g}.",
              f"Assumed: R_s = {R_S:g} ohm, which the paper does not state, and the DSB NF of both LO forms "
              f"{model.DSB_STEP_DB:g} dB below the SSB NF."]
    return lines, agree


def plot(noise, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    gains = np.linspace(1.0, 5.0, 161)
    figure, axes = pyplot.subplots(figsize=(6, 4))
    axes.plot(gains, [delta_nf(noise, A_v) for A_v in gains], label="equation 12 as printed")
    axes.plot(noise["A_v"], noise["delta_NF"], "o", label="paper, Figure 5")
    axes.set_xlabel("pre-gain A_v (V/V)")
    axes.set_ylabel("delta-NF, DSB (dB)")
    axes.set_title("NF of 50% LO minus NF of 25% LO")
    axes.set_ylim(bottom=0)
    axes.grid(True)
    axes.legend()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120, bbox_inches="tight")
    pyplot.close(figure)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lulgm paper", description="recompute the paper's worked figures", formatter_class=Help)
    parser.add_argument("--figures", default=str(FIGURES), help="TOML of the paper's inputs and values")
    parser.add_argument("--plot", default=str(PLOT), help="PNG of the delta-NF curve")
    arguments = parser.parse_args(argv)
    try:
        figures = read_figures(arguments.figures)
        lines, agree = report(figures)
        written = plot(figures["delta_nf"], arguments.plot)
    except ModelError as error:
        print(f"lulgm paper: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    print(f"\nwrote {written}")
    return 0 if agree else 1


if __name__ == "__main__":
    sys.exit(main())
