from .netlist import LayoutError

PORTS = ["RFIN", "GNI", "GNQ", "PGI", "PGQ", "XIP", "XIN", "XQP", "XQN", "VCG", "VBN", "VBP", "VDD", "VSS"]

# Each group's classes by their (top plate, bottom plate) nets
GROUPS = {
    "C1": {"I": ("XIP", "XIN"), "Q": ("XQP", "XQN")},
    "CM": {"IP": ("XIP", "VSS"), "IN": ("XIN", "VSS"), "QP": ("XQP", "VSS"), "QN": ("XQN", "VSS")},
    "RF": {"CCNI": ("GNI", "RFIN"), "CCPI": ("PGI", "RFIN"), "CCNQ": ("GNQ", "RFIN"), "CCPQ": ("PGQ", "RFIN"),
           "CDG": ("VCG", "VSS"), "CDN": ("VBN", "VSS"), "CDP": ("VDD", "VBP")},
}

# Rules of thumb in nm, all above the kit's minimum
PLATE_MARGIN = 600        # the cmim PCell's Metal5 plate beyond its MIM on each side
PLATE_SPACE = 2000        # Metal5 plates of neighbouring units, room for a Metal5 riser between them
ISLAND_BAND = 3300        # plate edge to the next row's plate, past the TopVia1 islands and TM1.b
RISER_WIDTH = 400         # Metal5 from an island to its bus
RF_CLEARANCE = 12000      # RF plates to the first C1 plate, where the mixer switches lie uncovered
SPINE_PITCH = 1500        # Metal3 spines left of the arrays
SPINE_WIDTH = 600
SPINE_MARGIN = 2000
PIN_LENGTH = 1000
# rxfe around the arrays
STRAP = 2000              # VDD and VSS straps
STRAP_GAP = 600
LNTA_Y = 1500             # lnta_pair above rxfe's bottom edge, and the arrays with it


# ARRAY ORDERS
def grid_shape(total, odd):
    """Rows and columns, most nearly square; odd ones keep a centre slot, otherwise every slot is filled."""
    shapes = []
    for rows in range(1, total + 2):
        for columns in range(rows, total + 2):
            slots = rows * columns
            if odd and rows % 2 and columns % 2 and slots > total and (slots - 1 - total) % 2 == 0:
                shapes.append((slots, columns - rows, rows, columns))
            elif not odd and slots == total and (rows % 2 == 0 or columns % 2 == 0):
                shapes.append((slots, columns - rows, rows, columns))
    if not shapes:
        raise LayoutError(f"no grid holds {total} units in a common centroid")
    _, _, rows, columns = min(shapes, key=lambda shape: (shape[1] + shape[0] - total, shape[0]))
    return rows, columns


def array_shape(group, count):
    """Rows and columns of a C1 or CM array of count units in each class."""
    return grid_shape(count * len(GROUPS[group]), count % 2 == 1)


# SPINES
def spines():
    """x of each net's Metal3 spine from the first plate's left edge: the nets of more than one array."""
    groups = [{net for pair in classes.values() for net in pair} for classes in GROUPS.values()]
    spined = [net for net in PORTS if sum(net in nets for nets in groups) > 1]
    return {net: -SPINE_MARGIN - index * SPINE_PITCH for index, net in enumerate(spined)}


def array_left():
    """Left edge of the arrays' box from the first plate's left edge."""
    return min([*spines().values(), -SPINE_MARGIN - PIN_LENGTH]) - SPINE_WIDTH // 2


def array_x():
    """The first plate's left edge from rxfe's left edge, past the two straps and the spines."""
    return 2 * STRAP + 2 * STRAP_GAP - array_left()


# FOOTPRINT
def plate(unit_um):
    """Metal5 plate in nm, (x, y), of a cmim unit of (w, l) in um."""
    return tuple(round(side * 1000) + 2 * PLATE_MARGIN for side in unit_um)


def rxfe_size(unit_um, rf_units, c1_count, cm_count):
    """Width and height of rxfe in nm: the RF row, then the C1 and CM arrays of so many units a class.

    The straps and spines lie to the left, and lnta_pair, baseband and bias under the arrays."""
    width, height = plate(unit_um)
    c1_rows, c1_columns = array_shape("C1", c1_count)
    cm_rows, cm_columns = array_shape("CM", cm_count)
    columns = max(rf_units, c1_columns, cm_columns)
    rows = 1 + c1_rows + cm_rows
    right = (columns - 1) * (width + PLATE_SPACE) + width + PLATE_SPACE // 2 + RISER_WIDTH // 2
    top = rows * (height + ISLAND_BAND) - ISLAND_BAND + RF_CLEARANCE - ISLAND_BAND
    return array_x() + right, LNTA_Y + top
