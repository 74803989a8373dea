from pathlib import Path

import numpy as np

from . import kit
from .netlist import LayoutError

# Cuts and pads of our own vias in nm: (layer, half width in x, half height in y)
VIAS = {
    "via1": [("Via1", 95, 95), ("Metal1", 105, 145), ("Metal2", 145, 105)],
    "via2": [("Via2", 95, 95), ("Metal2", 145, 105), ("Metal3", 105, 145)],
    "via3": [("Via3", 95, 95), ("Metal3", 145, 145), ("Metal4", 145, 145)],
    "via4": [("Via4", 95, 95), ("Metal4", 145, 145), ("Metal5", 145, 145)],
    # TV1.c and TV1.d, with the TopMetal1 pad at the TM1.a width
    "topvia1": [("TopVia1", 210, 210), ("Metal5", 310, 310), ("TopMetal1", 820, 820)],
}


def layer_index(layout, layer):
    name = tuple(layer)
    if name not in kit.LAYERS:
        raise LayoutError(f"no GDS number for layer {name}")
    number, datatype = kit.LAYERS[name]
    return layout.layer(number, datatype)


def write_gds(design, path, flatten=True):
    """Write a laygo2 design through klayout.db, with the kit's PCells for its devices."""
    db = kit.load_library()
    layout = kit.new_layout()
    top = layout.create_cell(design.name)
    variants = {}
    for name, instance in design.instances.items():
        x, y = (int(value) for value in instance.xy)
        if instance.libname == kit.LIBRARY:
            params = instance.params["pcell"]
            key = kit.variant_key(instance.cellname, params)
            if key not in variants:
                variants[key] = layout.create_cell(instance.cellname, kit.LIBRARY, params)
                if variants[key] is None:
                    raise LayoutError(f"{kit.LIBRARY} has no PCell {instance.cellname}")
            top.insert(db.CellInstArray(variants[key].cell_index(), db.Trans(x, y)))
        elif instance.cellname in VIAS:
            for layer, half_x, half_y in VIAS[instance.cellname]:
                top.shapes(layer_index(layout, (layer, "drawing"))).insert(db.Box(x - half_x, y - half_y, x + half_x, y + half_y))
        else:
            raise LayoutError(f"{name}: no way to draw {instance.libname}/{instance.cellname}")
    for rect in design.rects.values():
        xy = np.asarray(rect.xy, dtype=int)
        x0, y0 = xy.min(axis=0) - [int(rect.hextension), int(rect.vextension)]
        x1, y1 = xy.max(axis=0) + [int(rect.hextension), int(rect.vextension)]
        top.shapes(layer_index(layout, rect.layer)).insert(db.Box(int(x0), int(y0), int(x1), int(y1)))
    for text in design.texts.values():
        x, y = (int(value) for value in np.asarray(text.xy).reshape(-1, 2)[0])
        top.shapes(layer_index(layout, text.layer)).insert(db.Text(text.text, db.Trans(x, y)))
    if flatten:
        top.flatten(-1, True)
    layout.cleanup()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_libname = "lulgm.layout"
    layout.write(str(path), options)
    return top.bbox()
