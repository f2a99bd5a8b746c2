import argparse
import math
import os
import sys
from dataclasses import dataclass, field

import klayout.db as kdb

# LAYERS
# GDS layer/datatype from $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/layers_def.drc, as in tech/sg13g2.lyp
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}

# RULE VALUES
# LU_b, M1_e, M1_f, Mn_e, Mn_f and TM2_bR from libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
LU_B_LIMIT_UM = 20.0
LU_B_TOLERANCE_UM = 0.01


@dataclass(frozen=True)
class WideClass:
    layer: str
    width_over_um: float
    run_over_um: float
    space_um: float

    @property
    def label(self):
        if self.width_over_um == self.run_over_um:
            return f"width and run over {self.width_over_um:g} um"
        return f"width over {self.width_over_um:g} um and run over {self.run_over_um:g} um"


WIDE_CLASSES = (
    WideClass("Metal1", 0.3, 1.0, 0.22),
    WideClass("Metal1", 10.0, 10.0, 0.6),
    *(cls for n in range(2, 6)
      for cls in (WideClass(f"Metal{n}", 0.39, 1.0, 0.24), WideClass(f"Metal{n}", 10.0, 10.0, 0.6))),
    WideClass("TopMetal2", 5.0, 50.0, 5.0),
)

SEARCH_FACTOR = 5.0  # spaces are looked for up to this multiple of the required value


class LayoutError(Exception):
    pass


# RESULTS
@dataclass
class LuB:
    max_um: float | None  # None when there is no N+ outside NWell
    at_um: tuple | None  # (x, y)
    box_um: tuple | None  # (left, bottom, right, top)
    limit_um: float = LU_B_LIMIT_UM
    tolerance_um: float = LU_B_TOLERANCE_UM

    @property
    def met(self):
        return self.max_um is None or self.max_um <= self.limit_um


@dataclass
class WideSpace:
    rule: WideClass
    has_wide: bool
    space_um: float | None  # None when no qualifying space lies within search_um
    search_um: float
    box_um: tuple | None

    @property
    def required_um(self):
        return self.rule.space_um

    @property
    def met(self):
        return self.space_um is None or self.space_um >= self.rule.space_um


@dataclass
class Result:
    path: str
    top: str
    lu_b: LuB
    wide: list = field(default_factory=list)

    @property
    def met(self):
        return self.lu_b.met and all(item.met for item in self.wide)


# READING
def load(path, top=None):
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise LayoutError(f"GDS not found: {path}")

    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"GDS unreadable: {path}: {error}") from None
    if layout.cells() == 0:
        raise LayoutError(f"GDS is empty, it holds no cell: {path}")

    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise LayoutError(f"GDS has no cell named {top}: {path}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise LayoutError(f"GDS has no top cell: {path}")
        if len(tops) > 1:
            names = ", ".join(sorted(cell.name for cell in tops))
            raise LayoutError(f"GDS has {len(tops)} top cells ({names}), name one with --top: {path}")
        cell = tops[0]

    if cell.bbox().empty():
        raise LayoutError(f"GDS is empty, cell {cell.name} has no shapes: {path}")
    return layout, cell


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def to_um(value, dbu):
    return round(value * dbu, 6)


def box_um(box, dbu):
    return tuple(to_um(value, dbu) for value in (box.left, box.bottom, box.right, box.top))


# LU.B
def circle(radius, sides):
    # Vertices are truncated towards the centre so that the polygon stays inside the circle.
    points = []
    for i in range(sides):
        angle = 2 * math.pi * i / sides
        points.append(kdb.Point(math.trunc(radius * math.cos(angle)), math.trunc(radius * math.sin(angle))))
    return kdb.Polygon(points)


def fine_sides(radius, sagitta):
    sides = 8
    while radius * (1 - math.cos(math.pi / sides)) > sagitta:
        sides *= 2
    return sides


def uncovered(nplus, ties, radius, sides):
    if radius <= 0:
        return nplus - ties
    return nplus - ties.minkowski_sum(circle(radius, sides)).merged()


def bisect(nplus, ties, low, high, step, sides=None, sagitta=None):
    rest = None
    while high - low > step:
        middle = (low + high) // 2
        left = uncovered(nplus, ties, middle, sides or fine_sides(middle, sagitta))
        if left.is_empty():
            high = middle
        else:
            low, rest = middle, left
    return low, high, rest


def farthest_distance(nplus, ties, dbu):
    # Bisect on "does every N+ lie inside the ties grown by r?", where the growth polygon is
    # inscribed in the circle of radius r, so the returned bound is never below the exact
    # Euclidean distance. A coarse 32-gon brackets the distance first, since a fine polygon at a
    # large radius is slow. The fine pass ends at most 4 nm (bisection) + 2 nm (sagitta) +
    # 1.5 nm (rounding) above the exact distance, within LU_B_TOLERANCE_UM.
    step = max(1, round(0.004 / dbu))
    sagitta = max(1, round(0.002 / dbu))
    coarse = 32

    box = nplus.bbox() + ties.bbox()
    high = math.ceil(math.hypot(box.width(), box.height())) + 1
    while not uncovered(nplus, ties, high, coarse).is_empty():
        high *= 2
    low, high, _ = bisect(nplus, ties, 0, high, step, sides=coarse)

    # The 32-gon at low contains the circle of radius low * cos(pi / 32) less 2 dbu of rounding,
    # and it left some N+ uncovered, so the distance exceeds that radius.
    low = max(0, math.floor(low * math.cos(math.pi / coarse)) - 2)
    low, high, rest = bisect(nplus, ties, low, high, step, sagitta=sagitta)
    if rest is None:
        rest = uncovered(nplus, ties, low, fine_sides(low, sagitta))
    return high, rest


def measure_lu_b(layout, cell, path):
    # N+ and ties as the deck derives them in libs.tech/klayout/tech/drc/ihp-sg13g2.drc.
    # The gate (Activ under GatPoly) stays part of the N+ area, because the deck's nact_fet is
    # Activ outside pSD and nSD.block in the P well and subtracts no GatPoly.
    dbu = layout.dbu
    activ = region(layout, cell, "Activ")
    psd = region(layout, cell, "pSD")
    pwell = kdb.Region(cell.bbox()) - region(layout, cell, "PWell.block") - region(layout, cell, "NWell")
    nplus = ((activ - psd - region(layout, cell, "nSD.block")) & pwell).merged()
    ties = (activ & psd & pwell).merged()

    if nplus.is_empty():
        return LuB(None, None, None)
    if ties.is_empty():
        raise LayoutError(f"GDS has N+ diffusion outside NWell but no substrate tie at all: {path}")

    # Every point of N+ is measured, which is stricter than the deck's LU.b: that flags only
    # N+ shapes that no part of the grown tie reaches.
    distance, rest = farthest_distance(nplus, ties, dbu)
    piece = max(rest.each(), key=lambda polygon: (polygon.area(), -polygon.bbox().left, -polygon.bbox().bottom))
    centre = piece.bbox().center()
    return LuB(to_um(distance, dbu), (to_um(centre.x, dbu), to_um(centre.y, dbu)), box_um(piece.bbox(), dbu))


# WIDE-LINE SPACING
def wide_space(metal, rule, dbu):
    # The wide part is the metal opened by half the class width, as in the deck's M1.e, Mn.e and
    # TM2.bR. KLayout takes the run from the facing parts of both edges, so the long search
    # distance does not lengthen it.
    search_um = rule.space_um * SEARCH_FACTOR
    half = round(rule.width_over_um / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return WideSpace(rule, False, None, search_um, None)

    # Check edges, from the metal outline along the wide part, without shielding. The deck's
    # region check misses the space between two wide lines, because each wide edge shields the
    # metal edge it lies on. Without shielding a pair may reach past a nearer shape, which can
    # only lower the figure.
    search = round(search_um / dbu)
    outline = metal.edges().inside_part(wide.sized(1))
    nearby = metal.edges().inside_part(wide.sized(search + 1))
    pairs = outline.separation_check(nearby, search, False, kdb.Edges.Euclidian,
                                     None, round(rule.run_over_um / dbu) + 1, None)
    if pairs.is_empty():
        return WideSpace(rule, True, None, search_um, None)
    pair = min(pairs.each(), key=lambda p: (p.distance(), p.bbox().left, p.bbox().bottom))
    return WideSpace(rule, True, to_um(pair.distance(), dbu), search_um, box_um(pair.bbox(), dbu))


# MEASURE
def measure(path, top=None):
    layout, cell = load(path, top)
    if all(region(layout, cell, name).is_empty() for name in LAYERS):
        raise LayoutError(f"GDS has no shape on any layer of the kit's map: {path}")

    result = Result(os.fspath(path), cell.name, measure_lu_b(layout, cell, path))
    metals = {}
    for rule in WIDE_CLASSES:
        if rule.layer not in metals:
            metals[rule.layer] = region(layout, cell, rule.layer)
        result.wide.append(wide_space(metals[rule.layer], rule, layout.dbu))
    return result


# REPORT
def figure(value):
    text = f"{value:.3f}"
    return text[:-1] if text.endswith("0") else text


def verdict(met):
    return "met" if met else "broken"


def report_lines(result):
    lu_b = result.lu_b
    if lu_b.max_um is None:
        lines = [f"lu_b_max_um = none (no N+ diffusion outside NWell, limit {lu_b.limit_um:g}, met)"]
    else:
        x, y = lu_b.at_um
        lines = [f"lu_b_max_um = {lu_b.max_um:.2f} (limit {lu_b.limit_um:g}, {verdict(lu_b.met)}, "
                 f"at {x:.2f}, {y:.2f} um)"]

    for item in result.wide:
        rule = item.rule
        key = f"wide_space_{rule.layer.lower()}_um"
        if not item.has_wide:
            lines.append(f"{key} = none (class {rule.label}, no line wider than {rule.width_over_um:g} um)")
            continue
        if item.space_um is None:
            lines.append(f"{key} = over {figure(item.search_um)} (class {rule.label}, "
                         f"at least {rule.space_um:g}, met)")
            continue
        left, bottom, right, top = item.box_um
        lines.append(f"{key} = {figure(item.space_um)} (class {rule.label}, at least {rule.space_um:g}, "
                     f"{verdict(item.met)}, at {(left + right) / 2:.2f}, {(bottom + top) / 2:.2f} um)")
    return lines


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m layout.rules",
                                     description="Measure LU.b and the wide-line spaces of a GDS as drawn.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--top", help="cell to measure, by default the only top cell")
    args = parser.parse_args(argv)

    try:
        result = measure(args.gds, args.top)
    except LayoutError as error:
        print(f"layout.rules: {error}", file=sys.stderr)
        return 2

    for line in report_lines(result):
        print(line)
    return 0 if result.met else 1


if __name__ == "__main__":
    sys.exit(main())
