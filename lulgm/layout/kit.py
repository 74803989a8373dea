import json
import os
import sys
from pathlib import Path

import numpy as np
from laygo2.object.physical import Instance, Pin
from laygo2.object.template import NativeInstanceTemplate

from .. import spice
from .netlist import LayoutError

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"

# GDS numbers of the layers that the generator draws itself
LAYERS = {
    ("Activ", "drawing"): (1, 0),
    ("GatPoly", "drawing"): (5, 0),
    ("Cont", "drawing"): (6, 0),
    ("Metal1", "drawing"): (8, 0),
    ("Metal1", "pin"): (8, 2),
    ("Metal1", "text"): (8, 25),
    ("Via1", "drawing"): (19, 0),
    ("Metal2", "drawing"): (10, 0),
    ("Metal2", "pin"): (10, 2),
    ("Metal2", "text"): (10, 25),
    ("Via2", "drawing"): (29, 0),
    ("Metal3", "drawing"): (30, 0),
    ("Metal3", "pin"): (30, 2),
    ("Metal3", "text"): (30, 25),
    ("NWell", "drawing"): (31, 0),
    ("Via3", "drawing"): (49, 0),
    ("Metal4", "drawing"): (50, 0),
    ("Metal4", "pin"): (50, 2),
    ("Metal4", "text"): (50, 25),
    ("Via4", "drawing"): (66, 0),
    ("Metal5", "drawing"): (67, 0),
    ("TopVia1", "drawing"): (125, 0),
    ("TopMetal1", "drawing"): (126, 0),
}


def kit_root():
    if os.environ.get("PDK", "ihp-sg13g2") != "ihp-sg13g2":
        raise LayoutError(f"PDK is {os.environ['PDK']}; the cells of rxfe are drawn for ihp-sg13g2 only")
    try:
        root = spice.kit_root() / "libs.tech" / "klayout"
    except spice.SpiceError as error:
        raise LayoutError(str(error)) from None
    if not root.is_dir():
        raise LayoutError(f"no KLayout setup of ihp-sg13g2 under {root}")
    return root


def load_library():
    """klayout.db with the kit's PCell library registered, as its autorun macro does."""
    import klayout.db as db

    # The kit is checked even when the library is already loaded, so that a wrong PDK never passes.
    python = kit_root() / "python"
    if db.Library.library_by_name(LIBRARY) is None:
        for folder in (python, python / "pycell4klayout-api" / "source" / "python"):
            if str(folder) not in sys.path:
                sys.path.append(str(folder))
        import sg13g2_pycell_lib  # noqa: F401
        if db.Library.library_by_name(LIBRARY) is None:
            raise LayoutError(f"the kit's PCell library {LIBRARY} did not load")
    return db


def new_layout():
    db = load_library()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = TECHNOLOGY
    return layout


def probe(requests):
    """Shapes of each PCell variant in nm: {key: {"bbox": box, "layers": {"8/0": [box, ...]}}}."""
    layout = new_layout()
    found = {}
    for key, (pcell, params) in requests.items():
        cell = layout.create_cell(pcell, LIBRARY, params)
        if cell is None:
            raise LayoutError(f"{LIBRARY} has no PCell {pcell}")
        layers = {}
        for index in layout.layer_indexes():
            boxes = set()
            shapes = cell.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_box() or shape.is_polygon() or shape.is_path():
                    box = shape.bbox().transformed(shapes.trans())
                    boxes.add((box.left, box.bottom, box.right, box.top))
                shapes.next()
            if boxes:
                info = layout.get_info(index)
                layers[f"{info.layer}/{info.datatype}"] = sorted(boxes)
        box = cell.bbox()
        found[key] = {"bbox": [box.left, box.bottom, box.right, box.top], "layers": layers}
    return found


def variant_key(pcell, params):
    return pcell + ":" + ",".join(f"{name}={value}" for name, value in sorted(params.items()))


def shapes_of(variants, cache):
    """Shapes of every (pcell, params) variant, probed once and then read from the JSON cache."""
    cache = Path(cache)
    known = json.loads(cache.read_text()) if cache.exists() else {}
    missing = {variant_key(*variant): variant for variant in variants if variant_key(*variant) not in known}
    if missing:
        known |= probe(missing) | {"_generator": "lulgm.layout.kit, from the kit's PCells"}
        cache.parent.mkdir(parents=True, exist_ok=True)
        cache.write_text(json.dumps(known, indent=1, sort_keys=True) + "\n")
    return {variant_key(*variant): known[variant_key(*variant)] for variant in variants}


# TEMPLATES
class PcellTemplate(NativeInstanceTemplate):
    """One size of one kit PCell, with its bounding box and Metal1 and poly pins as probed."""

    def __init__(self, pcell, params, shapes):
        self.pcell, self.pcell_params, self.shapes = pcell, dict(params), shapes
        super().__init__(LIBRARY, pcell, bbox=np.array(shapes["bbox"]).reshape(2, 2), pins=self.find_pins())
        self.name = variant_key(pcell, params)

    def boxes(self, layer):
        return [np.array(box) for box in self.shapes["layers"].get(layer, [])]

    def find_pins(self):
        pins = {}
        activ = max(self.boxes("1/0"), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]), default=None)
        if activ is not None:
            pins["activ"] = Pin(xy=activ.reshape(2, 2), layer=["Activ", "drawing"], netname="activ")
        if self.pcell in ("nmos", "pmos"):
            strips = sorted({tuple(box) for box in self.boxes("8/0") if box[3] - box[1] > box[2] - box[0]})
            for index, box in enumerate(strips):
                pins[f"sd{index}"] = Pin(xy=np.array(box).reshape(2, 2), layer=["Metal1", "drawing"], netname=f"sd{index}")
            fingers = sorted({tuple(box) for box in self.boxes("5/0")})
            for index, box in enumerate(fingers):
                pins[f"g{index}"] = Pin(xy=np.array(box).reshape(2, 2), layer=["GatPoly", "drawing"], netname=f"g{index}")
        elif self.pcell == "cmim":
            for name, layer, number in (("bottom", "Metal5", "67/0"), ("top", "TopMetal1", "126/0")):
                plates = self.boxes(number)
                if len(plates) != 1:
                    raise LayoutError(f"the {self.pcell} PCell has {len(plates)} {layer} plates; expected one")
                pins[name] = Pin(xy=plates[0].reshape(2, 2), layer=[layer, "drawing"], netname=name)
        else:
            metal = sorted(self.boxes("8/0"), key=lambda box: (box[1], box[0]))
            names = ["minus", "plus"] if self.pcell == "rppd" else ["tap"]
            if len(metal) < len(names):
                raise LayoutError(f"{self.name} has {len(metal)} Metal1 shapes; expected {len(names)}")
            for name, box in zip(names, metal if self.pcell == "rppd" else [merged(metal)]):
                pins[name] = Pin(xy=box.reshape(2, 2), layer=["Metal1", "drawing"], netname=name)
        return pins

    def generate(self, name=None, shape=None, pitch=None, transform="R0", netmap=None, params=None):
        instance = Instance(xy=np.array([0, 0]), libname=self.libname, cellname=self.cellname, shape=shape, pitch=pitch,
                            unit_size=self.size(), pins=self.pins(), transform=transform, name=name,
                            params={"pcell": self.pcell_params})
        if netmap is not None:
            instance.update_netname(netmap=netmap)
        return instance


def merged(boxes):
    boxes = np.array(boxes)
    return np.array([boxes[:, 0].min(), boxes[:, 1].min(), boxes[:, 2].max(), boxes[:, 3].max()])


def templates(variants, cache):
    shapes = shapes_of(variants, cache)
    return {variant_key(*variant): PcellTemplate(*variant, shapes[variant_key(*variant)]) for variant in variants}
