# Latch-up tie distance, wide-metal spacing and paired via cuts of a layout
#
# These rules are measured in KLayout's Python because Magic's Tcl has no
# region operations: it can neither grow the ties by 20 um and subtract them from
# the N+ areas, nor filter spaces by the width and parallel run of the lines,
# nor trace nets to find the cuts that carry them.
#
# Usage: rules.py [--labelled] LAYOUT.gds [TOP]
# With --labelled, every paired net must carry its label, or the cuts can't be judged.
# Exit status 0 when every rule holds, 1 when one is broken, 2 when the file can't be judged.
import math
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "TopMetal2": (134, 0), "MIM": (36, 0), "Vmim": (129, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0), "TopVia2": (133, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# LU.b: most distance from any part of an N+ area outside a well to a substrate tie (um)
TIE_DISTANCE = 20.0

# Wide-metal spacing: rule, layer, width a line must exceed, least space beside it, run it must exceed (um)
WIDE_RULES = [("M1.e", "Metal1", 0.3, 0.22, 1.0), ("M1.f", "Metal1", 10.0, 0.6, 10.0)]
for number in range(2, 6):
    WIDE_RULES += [(f"M{number}.e", f"Metal{number}", 0.39, 0.24, 1.0), (f"M{number}.f", f"Metal{number}", 10.0, 0.6, 10.0)]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))

# Paired cuts: the via levels, and the labelled nets that no single cut may carry
# Every net on a capacitor plate is paired too. The MIM contacts (Vmim) are left out, because the
# kit's generator draws them as one array over each plate, and a 2 um dummy gets a single one.
VIA_LEVELS = [("Via1", "Metal1", "Metal2"), ("Via2", "Metal2", "Metal3"), ("Via3", "Metal3", "Metal4"),
              ("Via4", "Metal4", "Metal5"), ("TopVia1", "Metal5", "TopMetal1"), ("TopVia2", "TopMetal1", "TopMetal2")]
PAIRED_NETS = ("x", "xamp_g", "out", "col", "vdda", "vddl", "vss")


class Unjudged(Exception):
    pass


def read(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:  # KLayout raises RuntimeError with the reader's message
        raise Unjudged(f"can't read {path}: {str(error).splitlines()[0]}") from None
    if top_name:
        if not layout.has_cell(top_name):
            raise Unjudged(f"{path} has no cell {top_name}")
        return layout, layout.cell(top_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Unjudged(f"{path} has {len(tops)} top cells; name one")
    return layout, tops[0]


def region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    found = db.Region(top.begin_shapes_rec(index))
    found.merged_semantics = True
    return found.merged()


def circle(radius, dbu):
    points = 64
    steps = [2 * math.pi * i / points for i in range(points)]
    return db.Polygon([db.Point(round(radius / dbu * math.cos(a)), round(radius / dbu * math.sin(a))) for a in steps])


def place(box, dbu):
    center = box.center()
    return f"({center.x * dbu:.3f}, {center.y * dbu:.3f})"


def latch_up(layout, top):
    """The farthest that any part of an N+ area outside a well lies from a tie, and where."""
    dbu = layout.dbu
    activ, implant, well = (region(layout, top, name) for name in ("Activ", "pSD", "NWell"))
    n_plus = (activ - implant) - well
    ties = ((activ & implant) - well).interacting(region(layout, top, "Cont"))
    print(f"LU.b: {n_plus.count()} N+ areas outside wells, {ties.count()} contacted substrate ties")
    if n_plus.is_empty():
        return 0.0, None
    if ties.is_empty():
        return math.inf, n_plus.bbox()

    # Bisect on the radius that covers every N+ part; the inscribed polygon keeps the answer on the safe side.
    low, high = 0.0, max(top.bbox().width(), top.bbox().height()) * dbu * 1.5
    far = n_plus - ties.minkowski_sum(circle(high, dbu))
    if not far.is_empty():
        return math.inf, far.bbox()
    spot = n_plus.bbox()
    while high - low > 0.005:
        middle = (low + high) / 2
        left = n_plus - ties.minkowski_sum(circle(middle, dbu))
        if left.is_empty():
            high = middle
        else:
            low, spot = middle, left.bbox()
    return high, spot


def wide_spacing(layout, top, layer, wide, space, run):
    """The least space beside a line wider than wide over a run longer than run, and where."""
    dbu = layout.dbu
    metal = region(layout, top, layer)
    if metal.is_empty():
        return None, None
    half = round(wide / 2 / dbu)
    lines = metal.sized(-half).sized(half) & metal
    if lines.is_empty():
        return None, None
    near = lines.sized(2)

    # Look a little beyond the rule, so that the report gives the closest space that is met too.
    reach = round(max(2 * space, space + 1.0) / dbu)
    pairs = metal.space_check(reach, False, db.Metrics.Projection, None, round(run / dbu) + 1, None)
    least, spot = None, None
    for pair in pairs.each():
        beside = sum(edge.length() for side in (pair.first, pair.second)
                     for edge in db.Edges([side]).inside_part(near).each())
        if beside * dbu <= run:
            continue
        distance = pair.distance() * dbu
        if least is None or distance < least:
            least, spot = distance, pair.bbox()
    return least, spot


def nets(layout, top):
    """Nets of the metal stack, their labels, and the nets that touch a capacitor plate."""
    dbu = layout.dbu
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    found = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        found[name] = extractor.make_layer(layout.layer(number, datatype) if index is None else index, name)
    for name in METALS + ["MIM"]:
        extractor.connect(found[name])
    for via, lower, upper in VIA_LEVELS + [("Vmim", "MIM", "TopMetal1")]:
        extractor.connect(found[via])
        extractor.connect(found[via], found[lower])
        extractor.connect(found[via], found[upper])
    extractor.extract_netlist()

    # Name each net by the labels on its metal
    labels = {}
    numbers = {LAYERS[name][0]: name for name in METALS}
    for index in layout.layer_indexes():
        metal = numbers.get(layout.get_info(index).layer)
        if metal is None:
            continue
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            if shapes.shape().is_text():
                spot = shapes.trans() * shapes.shape().text.trans.disp
                net = extractor.probe_net(found[metal], db.DPoint(spot.x * dbu, spot.y * dbu))
                if net is not None:
                    labels.setdefault(net.cluster_id, set()).add(shapes.shape().text.string)
            shapes.next()

    # A top plate is MIM itself, a bottom plate the Metal5 under it
    plates = set()
    mim = region(layout, top, "MIM")
    for layer, pieces in (("MIM", mim), ("Metal5", region(layout, top, "Metal5") & mim)):
        for piece in pieces.each():
            net = extractor.probe_net(found[layer], inside(piece, dbu))
            if net is not None:
                plates.add(net.cluster_id)
    return extractor, found, labels, plates


def inside(polygon, dbu):
    """A point inside a polygon, in um."""
    box = polygon.decompose_convex()[0].bbox()
    return db.DPoint(box.center().x * dbu, box.center().y * dbu)


def single_cuts(layout, top):
    """Cut counts of each via level, and every cut that alone joins two shapes of a paired net.

    Two cuts are a pair when they lie in one piece of the overlap of the metal below and the metal
    above, so they join the same two shapes side by side."""
    dbu = layout.dbu
    extractor, found, labels, plates = nets(layout, top)
    named = set().union(*labels.values()) if labels else set()
    counts, singles = [], []
    for via, lower, upper in VIA_LEVELS:
        cuts = region(layout, top, via)
        joints = (region(layout, top, lower) & region(layout, top, upper)).merged().interacting(cuts)
        paired = 0
        for joint in joints.each():
            cut = cuts.interacting(db.Region(joint))
            net = extractor.probe_net(found[lower], inside(next(cut.each()), dbu))
            names = labels.get(net.cluster_id, set()) if net is not None else set()
            if not (names & set(PAIRED_NETS) or (net is not None and net.cluster_id in plates)):
                continue
            paired += 1
            if cut.count() == 1:
                where = place(next(cut.each()).bbox(), dbu)
                singles.append((via, where, ", ".join(sorted(names)) or "a capacitor plate's net"))
        counts.append((via, cuts.count(), joints.count(), paired))
    return counts, singles, named


def main(argv):
    labelled = "--labelled" in argv[1:]
    names = [word for word in argv[1:] if word != "--labelled"]
    if len(names) not in (1, 2):
        print("usage: rules.py [--labelled] LAYOUT.gds [TOP]")
        return 2
    try:
        layout, top = read(names[0], names[1] if len(names) == 2 else None)
    except Unjudged as error:
        print(f"rules: FAIL, {error}")
        return 2
    dbu = layout.dbu
    print(f"rules: {names[0]}, cell {top.name}")
    broken = []

    distance, spot = latch_up(layout, top)
    where = f" at {place(spot, dbu)}" if spot else ""
    shown = "no tie" if math.isinf(distance) else f"{distance:.2f} um"
    verdict = "pass" if distance <= TIE_DISTANCE else "FAIL"
    print(f"LU.b: farthest N+ part {shown} from a tie{where}, limit {TIE_DISTANCE:g} um: {verdict}")
    if verdict != "pass":
        broken.append("LU.b")

    for rule, layer, wide, space, run in WIDE_RULES:
        least, spot = wide_spacing(layout, top, layer, wide, space, run)
        if least is None:
            print(f"{rule}: {layer} wider than {wide:g} um, run over {run:g} um: no such space within reach: pass")
            continue
        verdict = "pass" if least >= space - 1e-6 else "FAIL"
        print(f"{rule}: {layer} wider than {wide:g} um, run over {run:g} um: least space {least:.3f} um "
              f"at {place(spot, dbu)}, rule {space:g} um: {verdict}")
        if verdict != "pass":
            broken.append(rule)

    counts, singles, named = single_cuts(layout, top)
    for via, cuts, joints, paired in counts:
        print(f"cuts: {via}: {cuts} cuts in {joints} joints, {paired} of them on paired nets")
    missing = [net for net in PAIRED_NETS if net not in named]
    if missing:
        print(f"cuts: no label of {', '.join(missing)}")
        if labelled:
            print("rules: FAIL, the cuts of unlabelled paired nets can't be judged")
            return 2
    for via, where, net in singles:
        print(f"cuts: single {via} cut at {where} on {net}")
    verdict = "pass" if not singles else "FAIL"
    print(f"cuts: {len(singles)} single cuts on the paired nets and the capacitor plates' nets: {verdict}")
    if singles:
        broken.append("cuts")

    print(f"rules: {'FAIL, broken ' + ' '.join(broken) if broken else 'PASS'}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
