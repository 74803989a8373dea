import re
from pathlib import Path

import pytest

from lulgm.layout.capacitor_arrays import EMPTY, centroid_grid, centroids, devices
from lulgm.layout.netlist import LayoutError

NETLIST = Path(__file__).resolve().parent.parent / "netlist" / "rxfe.spice"


def edited(tmp_path, old, new):
    text = NETLIST.read_text()
    assert old in text
    netlist = tmp_path / "rxfe.spice"
    netlist.write_text(text.replace(old, new, 1))
    return netlist


# NETLIST

def test_counts_and_size_come_from_the_netlist():
    kinds, params = devices(NETLIST)
    assert params == {"w": "20u", "l": "20u"}
    assert {name: len(members) for name, members in kinds["C1"].items()} == {"I": 20, "Q": 20}
    assert {name: len(members) for name, members in kinds["CM"].items()} == {"IP": 15, "IN": 15, "QP": 15, "QN": 15}
    assert [device.name for device in kinds["RF"]["CCNI"]] == ["XCCNI_1", "XCCNI_2"]


@pytest.mark.parametrize("old, new, message", [
    ("XCDN_1 VBN VSS cap_cmim", "XCDN_1 VBN VDD cap_cmim", "XCDN_1: cap_cmim from VBN to VDD is none of"),
    ("XCCPI_1 PGI RFIN cap_cmim w=20u l=20u", "XCCPI_1 PGI RFIN cap_cmim w=20u l=10u",
     "the units of capacitor_arrays differ in size"),
    ("XCCPQ_1 PGQ RFIN cap_cmim w=20u l=20u\n", "",
     "capacitor_arrays has no CCPQ unit of RF; expected a cap_cmim from PGQ to RFIN"),
    ("XCDG_1 VCG VSS cap_cmim", "XCDG_1 VCG VSS cap_rfcmim", "XCDG_1: no layout for model cap_rfcmim"),
])
def test_an_unexpected_or_missing_unit_is_named(tmp_path, old, new, message):
    with pytest.raises(LayoutError, match=re.escape(message)):
        devices(edited(tmp_path, old, new))


# ARRAY ORDERS

@pytest.mark.parametrize("counts", [{"I": 20, "Q": 20}, {"IP": 15, "IN": 15, "QP": 15, "QN": 15},
                                    {"A": 3, "B": 3}, {"A": 6, "B": 6, "C": 6, "D": 6}])
def test_every_class_shares_one_centroid(counts):
    rows = centroid_grid(counts)
    placed = [name for row in rows for name in row if name != EMPTY]
    assert {name: placed.count(name) for name in counts} == counts
    assert len(placed) == sum(counts.values())
    found = list(centroids(rows).values())
    assert all(centroid == pytest.approx(found[0]) for centroid in found)


def test_unequal_classes_are_refused():
    with pytest.raises(LayoutError, match="same count in each class; got I 20, Q 19"):
        centroid_grid({"I": 20, "Q": 19})
