import os
import subprocess
import sys
from pathlib import Path

import pytest

from lulgm import model, paper

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ROOT / "tests/fixtures/paper_figures.toml"


@pytest.fixture(scope="module")
def figures():
    return paper.read_figures(FIGURES)


def test_rc_cr_capacitor_within_one_femtofarad(figures):
    rc_cr = figures["rc_cr"]
    assert model.rc_cr_capacitor(rc_cr["R_N1"], rc_cr["f"]) == pytest.approx(rc_cr["C_N1"], abs=1e-15)


def test_sfdr_within_a_tenth_of_a_db(figures):
    sfdr = figures["sfdr"]
    assert model.eq22_sfdr(sfdr["P_IIP3"], sfdr["NF"], sfdr["B"], sfdr["SNR_min"]) == pytest.approx(sfdr["SFDR"], abs=0.1)


def test_delta_nf_as_printed(figures):
    # F = 4.0400 for the 50% LO and 1.64780 for the 25% LO at A_v = 2
    # 10 log10(4.0400 / 1.64780) = 3.8948 dB, the 3 dB DSB step cancels
    assert paper.delta_nf(figures["delta_nf"], 2.0) == pytest.approx(3.8948, abs=1e-3)


def test_paper_prints_the_three_figures(tmp_path, capsys):
    plot = tmp_path / "delta_nf.png"
    assert paper.main(["--plot", str(plot)]) == 0
    out = capsys.readouterr().out
    assert "RC-CR capacitor, 1 kohm at 2.4 GHz" in out and "66.31 fF" in out and "agrees within 1 fF" in out
    assert "SFDR by equation 22" in out and "59.46 dB" in out and "agrees within 0.1 dB" in out
    for line in ("delta-NF at A_v = 2", "delta-NF at A_v = 3"):
        assert next(row for row in out.splitlines() if row.startswith(line)).endswith("compared only")
    assert "delta-NF is compared only. Equation 12 as printed gives 3.89 dB at A_v = 2, not the paper's 0.91 dB." in out
    assert out.count("\n") > 30 and all(label in out for label, _ in paper.ATTEMPTS)
    assert plot.read_bytes().startswith(b"\x89PNG")


def test_paper_runs_as_a_module(tmp_path):
    done = subprocess.run([sys.executable, "-m", "lulgm.paper"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert done.returncode == 0, done.stderr
    assert "Worked figures of the paper beside the model" in done.stdout
    assert (tmp_path / "build/paper/delta_nf.png").is_file()


def test_figure_off_the_paper_fails(tmp_path, capsys):
    changed = tmp_path / "figures.toml"
    changed.write_text(FIGURES.read_text().replace("SFDR = 59.4", "SFDR = 60.4"))
    assert paper.main(["--figures", str(changed), "--plot", str(tmp_path / "delta_nf.png")]) == 1
    assert "DIFFERS within 0.1 dB" in capsys.readouterr().out


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("NF = 8.8", "NF = \"8.8 dB\""), "\\[sfdr\\] NF = '8.8 dB' is not a number"),
    (lambda text: text.replace("R_out = 200.0", "R_out = -200.0"), "\\[delta_nf\\] R_out = -200 must be above zero"),
    (lambda text: text.replace("R_TIA = 2.5e3", ""), "\\[delta_nf\\] R_TIA is missing"),
    (lambda text: text.replace("A_v = [2.0, 3.0]", "A_v = [2.0]"), "differ in length"),
    (lambda text: text.replace("[rc_cr]", "[rc_cr"), "not readable as TOML"),
])
def test_garbled_figures_are_refused(tmp_path, capsys, edit, message):
    garbled = tmp_path / "figures.toml"
    garbled.write_text(edit(FIGURES.read_text()))
    with pytest.raises(model.ModelError, match=message):
        paper.read_figures(garbled)
    assert paper.main(["--figures", str(garbled), "--plot", str(tmp_path / "delta_nf.png")]) == 2
    assert capsys.readouterr().err.startswith("lulgm paper: ")
    assert not (tmp_path / "delta_nf.png").exists()


def test_missing_figures_file_is_refused(tmp_path):
    with pytest.raises(model.ModelError, match="no such file of paper figures"):
        paper.read_figures(tmp_path / "absent.toml")
