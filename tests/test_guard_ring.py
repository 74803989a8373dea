import re
import subprocess
import sys
from pathlib import Path

import pytest

from lulgm.layout import guard_ring, kit

ROOT = Path(__file__).resolve().parent.parent
LAYERS = {"activ": (1, 0), "contact": (6, 0), "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0),
          "metal2_text": (10, 25), "psd": (14, 0), "nwell": (31, 0)}
# Ring outer edges in nm, its hole from (-3000, -2500) to (4000, 3500)
OUTER = (-4000, -3500, 5000, 4500)
WIDTH = 1000
PITCH = 340


def sides(outer):
    left, bottom, right, top = outer
    return [(left, bottom, right, bottom + WIDTH), (left, top - WIDTH, right, top),
            (left, bottom, left + WIDTH, top), (right - WIDTH, bottom, right, top)]


class Sketch:
    """A small layout of kit devices and drawn tap rings, written as GDS."""

    def __init__(self):
        self.layout = kit.new_layout()
        self.db = kit.load_library()
        self.top = self.layout.create_cell("ring_case")

    def region(self, boxes):
        return self.db.Region([self.db.Box(*box) for box in boxes]).merged()

    def draw(self, layer, shapes):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(shapes)

    def device(self, kind, x=0, y=0, right_of=None, left_of=None):
        cell = self.layout.create_cell(kind, kit.LIBRARY, {"w": "1u", "l": "0.13u", "ng": "1"})
        activ = cell.bbox_per_layer(self.layout.layer(*LAYERS["activ"]))
        if right_of is not None:
            x = right_of - activ.left
        if left_of is not None:
            x = left_of - activ.right
        self.top.insert(self.db.CellInstArray(cell.cell_index(), self.db.Trans(x, y)))

    def ring(self, kind="nmos", outer=OUTER, diffusion_gaps=(), contacts=True, contact_gap=None, corner_gap=None,
             metal_gap=None, labels=("VSS",), well="whole"):
        left, bottom, right, top = outer
        diffusion = self.region(sides(outer))
        diffusion -= self.region(diffusion_gaps)
        self.draw("activ", diffusion)
        if kind == "nmos":
            self.draw("psd", diffusion.sized(30))
        elif well == "whole":
            self.draw("nwell", self.region([outer]).sized(600))
        else:
            self.draw("nwell", diffusion.sized(600))

        # Contacts along the middle of the ring
        middle = WIDTH // 2
        row = range(left + middle, right - middle + 1, PITCH)
        column = range(bottom + middle, top - middle + 1, PITCH)
        centres = [(x, y) for y in (bottom + middle, top - middle) for x in row]
        centres += [(x, y) for x in (left + middle, right - middle) for y in column]
        if contact_gap is not None:
            # A stretch of the bottom without contacts, after its eleventh
            last = left + middle + 10 * PITCH
            centres = [(x, y) for x, y in centres if y != bottom + middle or x <= last]
            centres += [(x, bottom + middle) for x in range(last + 160 + contact_gap, right - middle + 1, PITCH)]
        if corner_gap is not None:
            # The last contact along the bottom and the first up the left side, from the corner contact's centre
            along, up = corner_gap
            corner = (left + middle, bottom + middle)
            centres = [(x, y) for x, y in centres if not (y == corner[1] and x < corner[0] + along)
                       and not (x == corner[0] and y < corner[1] + up)]
            centres += [(corner[0] + along, corner[1]), (corner[0], corner[1] + up)]
        if contacts:
            self.draw("contact", self.region([(x - 80, y - 80, x + 80, y + 80) for x, y in centres]))

        metal = self.region(sides(outer))
        if metal_gap is not None:
            metal -= self.region([metal_gap])
        self.draw("metal1", metal)

        # Labels on Metal2, joined to the ring through Via1
        x, y = left + middle, (bottom + top) // 2
        self.draw("via1", self.db.Box(x - 95, y - 95, x + 95, y + 95))
        self.draw("metal2", self.db.Box(x - 200, y - 200, x + 200, y + 200))
        for label in labels:
            self.draw("metal2_text", self.db.Text(label, self.db.Trans(x, y)))

    def write(self, path, flat=False):
        if flat:
            self.top.flatten(-1, True)
        self.layout.write(str(path))
        return path


def run(capsys, *paths):
    code = guard_ring.main([str(path) for path in paths])
    out, err = capsys.readouterr()
    return code, out, err


@pytest.fixture
def sketch():
    return Sketch()


# CELLS THAT PASS
def test_drawn_lnta_pair_passes(tmp_path, capsys):
    from lulgm.layout.export import write_gds
    from lulgm.layout.lnta_pair import build_lnta_pair

    design, _, _ = build_lnta_pair(ROOT / "netlist" / "rxfe.spice", tmp_path / "templates.json")
    gds = tmp_path / "lnta_pair.gds"
    write_gds(design, gds)
    code, out, err = run(capsys, gds)
    assert (code, err) == (0, "")
    assert re.fullmatch(r"guard ring: lnta_pair \(.*\) passes, \d+ nmos \(\d+ gates\), \d+ pmos \(\d+ gates\) "
                        r"in working rings\n", out)


@pytest.mark.parametrize("kind, supply", [("nmos", "VSS"), ("pmos", "VDD")])
@pytest.mark.parametrize("flat", [False, True])
def test_good_ring_passes(sketch, tmp_path, capsys, kind, supply, flat):
    sketch.device(kind)
    sketch.ring(kind, labels=(supply,))
    code, out, err = run(capsys, sketch.write(tmp_path / "good.gds", flat))
    assert (code, err) == (0, "")
    assert f"ring_case ({tmp_path / 'good.gds'}) passes" in out
    assert f"1 {kind} (1 gates)" in out


@pytest.mark.parametrize("inner, outer", [({}, {"contacts": False}), ({"contacts": False}, {})])
def test_one_working_ring_of_two_nested_passes(sketch, tmp_path, capsys, inner, outer):
    sketch.device("nmos")
    sketch.ring(**inner)
    sketch.ring(outer=(-6000, -5500, 7000, 6500), **outer)
    code, out, err = run(capsys, sketch.write(tmp_path / "nested.gds"))
    assert (code, err) == (0, "")


def test_contacts_exactly_one_gap_apart_pass(sketch, tmp_path, capsys):
    sketch.device("nmos")
    sketch.ring(contact_gap=1000)
    code, _, err = run(capsys, sketch.write(tmp_path / "gap.gds"))
    assert (code, err) == (0, "")


def test_contacts_one_gap_apart_around_a_corner_pass(sketch, tmp_path, capsys):
    sketch.device("nmos")
    sketch.ring(corner_gap=(660, 660))
    code, _, err = run(capsys, sketch.write(tmp_path / "corner.gds"))
    assert (code, err) == (0, "")


def test_device_just_inside_its_ring_passes(sketch, tmp_path, capsys):
    sketch.device("nmos", left_of=OUTER[2] - WIDTH - 100)
    sketch.ring()
    code, _, err = run(capsys, sketch.write(tmp_path / "inside.gds"))
    assert (code, err) == (0, "")


# RINGS THAT FAIL
RING = "the p+ ring (-4, -3.5)-(5, 4.5) um"


@pytest.mark.parametrize("ring, message", [
    ({"diffusion_gaps": [(0, -3500, 500, -2500)]},
     "no closed p+ ring holds it, the p+ diffusion around it opens at (0.25, -3) um"),
    ({"contacts": False}, f"{RING} has no contacts"),
    ({"contact_gap": 1010}, f"{RING} has no contact for more than 1 um at (0.485, -3) um"),
    ({"corner_gap": (660, 670)}, f"{RING} has no contact for more than 1 um at (-3.21, -2.705) um"),
    ({"metal_gap": (4000, 0, 5000, 300)}, f"Metal1 over {RING} is not continuous, it breaks at (4.5, 0.15) um"),
    ({"labels": ("OUT",)}, f"Metal1 of {RING} is on OUT, not on VSS"),
    ({"labels": ()}, f"Metal1 of {RING} is on no labelled net, not on VSS"),
    ({"labels": ("VSS", "VDD")}, f"Metal1 of {RING} joins VSS with VDD"),
])
def test_broken_ring_fails(sketch, tmp_path, capsys, ring, message):
    sketch.device("nmos")
    sketch.ring(**ring)
    gds = sketch.write(tmp_path / "broken.gds")
    code, out, err = run(capsys, gds)
    assert code == 1
    assert out == ""
    assert err == f"guard ring: ring_case ({gds}): nmos at (0.405, 0.5) um (1 gates, instance nmos at (0, 0) um): " \
                  f"{message}\n"


@pytest.mark.parametrize("bottom, top, where", [(500, 1500, "(0.75, 4)"), (1500, 500, "(0.75, -3)")])
def test_wider_of_two_diffusion_gaps_is_named(sketch, tmp_path, capsys, bottom, top, where):
    sketch.device("nmos")
    sketch.ring(diffusion_gaps=[(0, -3500, bottom, -2500), (0, 3500, top, 4500)])
    code, _, err = run(capsys, sketch.write(tmp_path / "gaps.gds"))
    assert code == 1
    assert f"the p+ diffusion around it opens at {where} um" in err


def test_flat_gds_names_the_device_by_position(sketch, tmp_path, capsys):
    sketch.device("nmos")
    sketch.ring(contacts=False)
    gds = sketch.write(tmp_path / "flat.gds", flat=True)
    code, _, err = run(capsys, gds)
    assert code == 1
    assert f"nmos at (0.405, 0.5) um (1 gates): {RING} has no contacts" in err


def test_innermost_of_two_broken_rings_is_named(sketch, tmp_path, capsys):
    sketch.device("nmos")
    sketch.ring(contacts=False)
    sketch.ring(outer=(-6000, -5500, 7000, 6500), labels=())
    code, _, err = run(capsys, sketch.write(tmp_path / "nested.gds"))
    assert code == 1
    assert f"{RING} has no contacts" in err


def test_device_just_outside_its_ring_fails(sketch, tmp_path, capsys):
    sketch.device("nmos", right_of=OUTER[2] + 100)
    sketch.ring()
    code, _, err = run(capsys, sketch.write(tmp_path / "outside.gds"))
    assert code == 1
    assert f"no closed p+ ring holds it, it lies outside {RING}" in err


@pytest.mark.parametrize("side, named", [("right_of", RING), ("left_of", "the p+ ring (9, -3.5)-(18, 4.5) um")])
def test_device_between_two_rings_names_the_nearer(sketch, tmp_path, capsys, side, named):
    sketch.device("nmos", **{side: OUTER[2] + 100 if side == "right_of" else 9000 - 100})
    sketch.ring()
    sketch.ring(outer=(9000, -3500, 18000, 4500))
    code, _, err = run(capsys, sketch.write(tmp_path / "between.gds"))
    assert code == 1
    assert f"it lies outside {named}" in err


def test_pmos_without_an_n_ring_fails(sketch, tmp_path, capsys):
    sketch.device("pmos")
    sketch.ring("nmos", outer=(-6000, -5500, 7000, 6500))
    code, out, err = run(capsys, sketch.write(tmp_path / "pmos.gds"))
    assert code == 1
    assert "ring_case" in err and "has 1 pmos and no n+ well taps (Activ in NWell without pSD)" in err


def test_n_ring_outside_the_pmos_well_fails(sketch, tmp_path, capsys):
    sketch.device("pmos")
    sketch.ring("pmos", labels=("VDD",), well="ring")
    code, _, err = run(capsys, sketch.write(tmp_path / "wells.gds"))
    assert code == 1
    assert "the n+ ring (-4, -3.5)-(5, 4.5) um lies outside the device's n-well" in err


def test_n_ring_on_ground_fails(sketch, tmp_path, capsys):
    sketch.device("pmos")
    sketch.ring("pmos", labels=("VSS",))
    code, _, err = run(capsys, sketch.write(tmp_path / "ground.gds"))
    assert code == 1
    assert "Metal1 of the n+ ring (-4, -3.5)-(5, 4.5) um is on VSS, not on VDD" in err


# INPUTS THAT FAIL
def test_missing_gds_fails(tmp_path, capsys):
    code, out, err = run(capsys, tmp_path / "absent.gds")
    assert (code, out) == (1, "")
    assert err == f"guard ring: {tmp_path / 'absent.gds'}: no such GDS\n"


@pytest.mark.parametrize("content", ["garbled", "empty", "truncated"])
def test_unreadable_gds_fails(sketch, tmp_path, capsys, content):
    gds = tmp_path / "unreadable.gds"
    if content == "truncated":
        sketch.device("nmos")
        sketch.ring()
        whole = sketch.write(tmp_path / "whole.gds").read_bytes()
        gds.write_bytes(whole[:len(whole) // 2])
    else:
        gds.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream" if content == "garbled" else b"")
    code, out, err = run(capsys, gds)
    assert (code, out) == (1, "")
    assert err.startswith(f"guard ring: {gds}: unreadable GDS")


def test_gds_without_tap_layers_fails(sketch, tmp_path, capsys):
    sketch.device("nmos")
    code, out, err = run(capsys, sketch.write(tmp_path / "bare.gds"))
    assert (code, out) == (1, "")
    assert "ring_case" in err and "has 1 nmos and no p+ substrate taps (Activ with pSD outside NWell)" in err


def test_empty_cell_fails(sketch, tmp_path, capsys):
    gds = sketch.write(tmp_path / "empty.gds")
    code, out, err = run(capsys, gds)
    assert (code, out) == (1, "")
    assert "the top cell ring_case holds no shapes" in err


def test_one_failing_cell_fails_the_command(sketch, tmp_path):
    sketch.device("nmos")
    sketch.ring()
    good = sketch.write(tmp_path / "good.gds")
    result = subprocess.run([sys.executable, "-m", "lulgm.layout.guard_ring", str(good), str(tmp_path / "absent.gds")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "ring_case" in result.stdout and "passes" in result.stdout
    assert "absent.gds: no such GDS" in result.stderr
