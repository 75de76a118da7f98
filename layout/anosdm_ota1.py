import collections
import pathlib
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / 'build' / 'gds' / 'anosdm_ota1.gds'

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5), MET5: (72, 5)}
METALS = [MET1, MET2, MET3, MET4, MET5]

# RULES
SD = 0.34          # source or drain column between gates
PITCH = 0.8        # met2 tracks and straps
TRUNK = 0.4        # met3 trunk width
TAP_W = 0.41
VIA_CUT = {VIA1: 0.15, VIA2: 0.2, VIA3: 0.2, VIA4: 0.8}
PAD = {MET1: 0.32, MET2: 0.4, MET3: 0.5, MET4: 0.5, MET5: 1.6}
VIA4_LANDING = 1.2  # met4 under via4

lib = gdstk.Library(unit=1e-6, precision=1e-9)
top = lib.new_cell('anosdm_ota1')


# PRIMITIVES

def snap(value):
    return round(value * 200) / 200


def rect(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def hwire(layer, x0, x1, y, width):
    rect(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def vwire(layer, x, y0, y1, width):
    rect(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def label(layer, text, x, y):
    top.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def via_stack(x, y, lower, upper):
    """Cuts and landing pads from one metal up to another."""
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last + 1):
        metal = METALS[level]
        square(metal, x, y, VIA4_LANDING if metal == MET4 and upper == MET5 else PAD[metal])
    for cut in [VIA1, VIA2, VIA3, VIA4][first:last]:
        square(cut, x, y, VIA_CUT[cut])


# MOS FINGER ROW

class Row:
    """Columns and gate groups of one diffusion island."""

    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0, self.x1, self.y1 = x0, y0, x1, y1
        self.columns = []      # (x, net)
        self.groups = []       # (net, x first gate, x last gate, y of the bar's outer edge)

    def xs(self, net):
        return [x for x, name in self.columns if name == net]


def sd_contacts(x, y0, y1):
    """Licon, li, mcon and a met1 stripe over one source or drain column."""
    licons = []
    y = y0 + 0.1
    while y + 0.17 <= y1 - 0.1 + 1e-9:
        licons.append(y)
        y += 0.34
    for y in licons:
        rect(LICON, x - 0.085, y, x + 0.085, y + 0.17)
    li_top = licons[-1] + 0.25
    rect(LI, x - 0.085, y0 + 0.02, x + 0.085, li_top)
    mcons = []
    y = y0 + 0.1
    while y + 0.17 <= li_top + 1e-9:
        mcons.append(y)
        y += 0.36
    for y in mcons:
        rect(MCON, x - 0.085, y, x + 0.085, y + 0.17)
    rect(MET1, x - 0.145, mcons[0] - 0.06, x + 0.145, mcons[-1] + 0.23)


def mos_row(x0, y0, kind, w, l, diffs, gates, lvt=False, flip=False):
    """One island of fingers that share their diffusions; gates are contacted on one side
    (below, or above when flipped) and each run of equal gate nets gets one li and met1 bar."""
    assert len(diffs) == len(gates) + 1
    pitch = l + SD
    x1 = x0 + len(gates) * pitch + SD
    y1 = y0 + w
    row = Row(x0, y0, x1, y1)
    rect(DIFF, x0, y0, x1, y1)
    rect(NSDM if kind == 'n' else PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if lvt:
        rect(LVTN, x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    edge, out = (y1, 1) if flip else (y0, -1)

    def gy(distance):
        return edge + out * distance

    far = (y0 - 0.13) if flip else (y1 + 0.13)
    for k, net in enumerate(diffs):
        x = x0 + k * pitch + SD / 2
        sd_contacts(x, y0, y1)
        row.columns.append((x, net))
    centres = []
    for k, net in enumerate(gates):
        gx0 = x0 + SD + k * pitch
        x = gx0 + l / 2
        centres.append((x, net))
        if l < 0.27:
            rect(POLY, gx0, gy(0.13), gx0 + l, far)
            rect(POLY, x - 0.165, gy(0.13), x + 0.165, gy(0.485))
        else:
            rect(POLY, gx0, gy(0.485), gx0 + l, far)
        rect(LICON, x - 0.085, gy(0.235), x + 0.085, gy(0.405))
        rect(MCON, x - 0.085, gy(0.235), x + 0.085, gy(0.405))
    rect(NPC, x0, gy(0.135), x1, gy(0.505))
    start = 0
    for k in range(1, len(centres) + 1):
        if k == len(centres) or centres[k][1] != centres[start][1]:
            first, last = centres[start][0], centres[k - 1][0]
            rect(LI, first - 0.165, gy(0.235), last + 0.165, gy(0.405))
            rect(MET1, first - 0.145, gy(0.175), last + 0.145, gy(0.465))
            row.groups.append((centres[start][1], first, last, gy(0.465)))
            start = k
    return row


# GUARD RINGS

def tap_strip(x0, y0, x1, y1, kind, metal=True):
    """A straight tap with one row of contacts along its length; p taps tie the substrate,
    n taps the well."""
    rect(TAP, x0, y0, x1, y1)
    rect(PSDM if kind == 'p' else NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    along_x = (x1 - x0) >= (y1 - y0)
    length = (x1 - x0) if along_x else (y1 - y0)
    count = int((length - 0.24 - 0.17) / 0.5) + 1
    start = (length - (count - 1) * 0.5 - 0.17) / 2
    for k in range(count):
        s = start + k * 0.5
        if along_x:
            cy = (y0 + y1) / 2
            rect(LICON, x0 + s, cy - 0.085, x0 + s + 0.17, cy + 0.085)
            if metal:
                rect(MCON, x0 + s, cy - 0.085, x0 + s + 0.17, cy + 0.085)
        else:
            cx = (x0 + x1) / 2
            rect(LICON, cx - 0.085, y0 + s, cx + 0.085, y0 + s + 0.17)
            if metal:
                rect(MCON, cx - 0.085, y0 + s, cx + 0.085, y0 + s + 0.17)
    if along_x:
        cy = (y0 + y1) / 2
        rect(LI, x0 + start - 0.08, cy - 0.085, x1 - start + 0.08, cy + 0.085)
        if metal:
            rect(MET1, x0 + start - 0.06, cy - 0.145, x1 - start + 0.06, cy + 0.145)
    else:
        cx = (x0 + x1) / 2
        rect(LI, cx - 0.085, y0 + start - 0.08, cx + 0.085, y1 - start + 0.08)
        if metal:
            rect(MET1, cx - 0.145, y0 + start - 0.06, cx + 0.145, y1 - start + 0.06)


def guard_ring(x0, y0, x1, y1, kind, metal='lrtb'):
    """Tap ring whose outer edge is the given box; sides not in metal keep li only."""
    tap_strip(x0, y0, x1, y0 + TAP_W, kind, 'b' in metal)
    tap_strip(x0, y1 - TAP_W, x1, y1, kind, 't' in metal)
    tap_strip(x0, y0 + TAP_W, x0 + TAP_W, y1 - TAP_W, kind, 'l' in metal)
    tap_strip(x1 - TAP_W, y0 + TAP_W, x1, y1 - TAP_W, kind, 'r' in metal)


# MIM

def mim(x0, y0, w, l, edges='b'):
    """cap_mim_m3_1: capm over a met3 bottom plate. The top plate is reached by met4 bars on
    via3 along the named edges only, since Magic counts met4 over met3 as wiring even where
    capm lies between; a full met4 sheet adds 4% to the capacitor."""
    x1, y1 = x0 + w, y0 + l
    rect(CAPM, x0, y0, x1, y1)
    rect(MET3, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    inner = 0.45
    bars = {'b': ((x0 + inner, y0 + inner), (x1 - inner, y0 + inner)),
            't': ((x0 + inner, y1 - inner), (x1 - inner, y1 - inner)),
            'l': ((x0 + inner, y0 + inner), (x0 + inner, y1 - inner)),
            'r': ((x1 - inner, y0 + inner), (x1 - inner, y1 - inner))}
    cuts = set()
    for edge in edges:
        (xa, ya), (xb, yb) = bars[edge]
        rect(MET4, xa - 0.25, ya - 0.25, xb + 0.25, yb + 0.25)
        steps = max(1, int(max(xb - xa, yb - ya) / 1.0))
        for k in range(steps + 1):
            cuts.add((snap(xa + k * (xb - xa) / steps), snap(ya + k * (yb - ya) / steps)))
    for x, y in cuts:
        square(VIA3, x, y, 0.2)
    return (x0, y0, x1, y1)


# MATCHED GROUPS
# Each unit is two fingers on one drain between two source columns, so the unit order alone sets
# the centroid. The outer gates are dummies tied to the source.

PAIR_UNITS = ['a1', 'a2', 'a2', 'a1', 'a1', 'a2', 'a2', 'a1']
LOAD_UNITS = ['p1', 'p2', 'p2', 'p1', 'p2', 'p1', 'p1', 'p2']
CMFB_UNITS = ['cd'] * 4 + ['a1', 'a2', 'a2', 'a1', 'a2', 'a1', 'a1', 'a2'] + ['cd'] * 4
CI1_QUAD = {'upper left': 'sump', 'upper right': 'sumn', 'lower left': 'sumn', 'lower right': 'sump'}
CSH_QUAD = {'upper left': 'g9', 'upper right': 'g10', 'lower left': 'g10', 'lower right': 'g9'}


def interdigitated(units, source, gate_of):
    diffs, gates = [source, source], [source]
    for drain in units:
        diffs += [drain, source]
        gates += [gate_of[drain]] * 2
    return diffs + [source], gates + [source]


def finger_places(diffs, gates, x0, length, source):
    """Gate centres of each drain net's fingers in a row that mos_row would draw at x0."""
    places = collections.defaultdict(list)
    for k, gate in enumerate(gates):
        drains = {diffs[k], diffs[k + 1]} - {source}
        if drains:
            places[drains.pop()].append((x0 + SD + k * (length + SD) + length / 2, 0.0))
    return places


QUAD_GAP, QUAD_RING_GAP, QUAD_RING_W = 1.6, 2.4, 2.0


def quad_outer(unit):
    """Half-size of a quad's dummy ring, outer capm edge."""
    return QUAD_GAP / 2 + unit + QUAD_RING_GAP + QUAD_RING_W


def quad_places(quad, xc, yc, unit):
    offset = (unit + QUAD_GAP) / 2
    corners = {'upper left': (-1, 1), 'upper right': (1, 1), 'lower left': (-1, -1), 'lower right': (1, -1)}
    places = collections.defaultdict(list)
    for corner, net in quad.items():
        sx, sy = corners[corner]
        places[net].append((xc + sx * offset, yc + sy * offset))
    return places


def assert_centroid(group, places, centre=None, tolerance=0.005):
    """Stops the script unless every net of a matched group has as many units as the others and
    the same centroid, on the given centre where one is given."""
    centroids = {}
    for net, points in places.items():
        centroids[net] = (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))
    counts = {len(points) for points in places.values()}
    first = centre if centre is not None else next(iter(centroids.values()))
    if len(counts) != 1 or any(abs(c[0] - first[0]) > tolerance or abs(c[1] - first[1]) > tolerance
                               for c in centroids.values()):
        raise SystemExit(f'{group}: not common-centroid, centroids {centroids}')


def row_places(units, source, gate_of, length):
    """Diffusions, gates, left edge and finger places of a centred row of two-finger units."""
    diffs, gates = interdigitated(units, source, gate_of)
    x0 = centred(row_width(gates, length))
    return diffs, gates, x0, finger_places(diffs, gates, x0, length, source)


def matched_row(group, units, source, gate_of, y0, kind, w, length, matched=None):
    """A centred row of two-finger units with tied dummies, drawn once its centroids agree."""
    diffs, gates, x0, places = row_places(units, source, gate_of, length)
    assert_centroid(group, {net: places[net] for net in (matched or set(units))})
    row = mos_row(x0, y0, kind, w, length, diffs, gates, lvt=True)
    tie_dummy(row, 'left')
    tie_dummy(row, 'right')
    return row, places


# BANDS AND WIRING

Band = collections.namedtuple('Band', 'ring tracks y0 top')
taps = collections.defaultdict(list)   # net: (y, x0, x1) of each met2 strap or track


def band(y_ring, tracks, w):
    """Gate tracks above a ring strip, the island bottom and the next ring strip."""
    rows = [y_ring + TAP_W + 0.5 + PITCH * k for k in range(tracks)]
    y0 = rows[-1] + 1.0
    return Band(y_ring, rows, y0, y0 + w + 0.6)


def track(net, y, x0, x1):
    hwire(MET2, x0, x1, y, 0.4)
    taps[net].append((y, min(x0, x1), max(x0, x1)))


def strap(net, row, y, reach=()):
    """Met2 over an island with via1 on each column of the net; reach runs it on to trunks."""
    xs = row.xs(net) + list(reach)
    track(net, y, min(xs), max(xs))
    for x in row.xs(net):
        square(VIA1, x, y, 0.15)


def gate_drop(x, edge, y):
    rect(MET1, x - 0.145, min(edge, y), x + 0.145, max(edge, y))
    square(MET1, x, y, PAD[MET1])
    square(VIA1, x, y, 0.15)


def gate_tracks(row, tracks):
    """Met1 from each gate bar to its net's track, with via1 there."""
    for net, first, last, edge in row.groups:
        if net in tracks:
            gate_drop((first + last) / 2, edge, tracks[net])


def gate_span(row, net):
    firsts = [g[1] for g in row.groups if g[0] == net]
    lasts = [g[2] for g in row.groups if g[0] == net]
    return min(firsts), max(lasts)


def sources_up(row, net, y_ring):
    """Source columns of a supply run on into the ring strip above."""
    for x in row.xs(net):
        rect(MET1, x - 0.145, row.y0 + 0.3, x + 0.145, y_ring + TAP_W / 2)


def tie_dummy(row, end):
    """The outer dummy's gate joins the outer column, so all its terminals are one net."""
    x = row.columns[0][0] if end == 'left' else row.columns[-1][0]
    _, first, _, edge = row.groups[0] if end == 'left' else row.groups[-1]
    rect(MET1, x - 0.145, edge, x + 0.145, row.y0 + 0.3)
    rect(MET1, min(x, first) - 0.145, edge, max(x, first) + 0.145, row.y0 - 0.175)


def diode(row, net):
    """Drain columns of a diode-connected row drop to its gate bar below the island."""
    _, first, last, edge = [g for g in row.groups if g[0] == net][0]
    for x in row.xs(net):
        rect(MET1, x - 0.145, edge, x + 0.145, row.y0 + 0.3)
        rect(MET1, min(x, first) - 0.145, edge, max(x, last) + 0.145, row.y0 - 0.175)


def trunk(net, up_to=None, down_to=None):
    """Vertical met3 at each of the net's trunk positions, with via2 onto every strap and track
    of the net that it crosses. A doubled trunk runs over the same span on both sides."""
    spans = []
    for x in TRUNK_X[net]:
        ys = [y for y, x0, x1 in taps[net] if x0 - 1e-6 <= x <= x1 + 1e-6]
        assert ys, (net, x)
        spans += ys
        for y in ys:
            square(VIA2, x, y, 0.2)
    low = min(spans + ([down_to] if down_to is not None else []))
    high = max(spans + ([up_to] if up_to is not None else []))
    for x in TRUNK_X[net]:
        vwire(MET3, x, low, high, TRUNK)


def centred(width, xc=0.0):
    return xc - width / 2


def row_width(gates, length):
    return len(gates) * (length + SD) + SD


# CAPACITOR QUADS

def quad(group, nets, xc, yc, unit, feed_y):
    """Common-centroid quad of unit MIMs, net A at upper left and lower right and net B on the
    other diagonal, inside a ring of dummy plates shorted top to bottom. A's top plates join in
    met4 and B's in met5 through the centre, and both top feeds rise at xc -+ 1.25 to feed_y.
    Bottom plates are tapped on tabs outside the units: A's on met2 from the upper-left top edge
    and the lower-right side, B's on met1 from the upper-right top edge and the lower-left side.
    The script stops unless the nets of the quad share their centroid. Returns the x of those
    four taps and the ring's outer half-size."""
    half, ring_gap, ring_w = QUAD_GAP / 2, QUAD_RING_GAP, QUAD_RING_W
    places = quad_places(nets, xc, yc, unit)
    assert_centroid(group, places)
    for cx, cy in (point for points in places.values() for point in points):
        mim(cx - unit / 2, cy - unit / 2, unit, unit, 'l' if cx > xc else 'r')
    bar = half + 0.45

    # top plates through the centre
    rect(MET4, xc - bar - 0.25, yc - 0.25, xc - bar + 0.25, yc + half + 0.45)
    hwire(MET4, xc - bar, xc + bar, yc, 0.5)
    rect(MET4, xc + bar - 0.25, yc - half - 0.45, xc + bar + 0.25, yc + 0.25)
    for sx in (1, -1):
        via_stack(xc + sx * bar, yc + sx * 1.25, MET4, MET5)
    vwire(MET5, xc + bar, yc, yc + 1.25, 1.6)
    hwire(MET5, xc - bar, xc + bar, yc, 1.6)
    vwire(MET5, xc - bar, yc - 1.25, yc, 1.6)
    for sx in (-1, 1):
        vwire(MET4, xc + sx * bar, yc + half + unit - 0.45, feed_y, 0.5)

    # dummy ring
    inner = half + unit + ring_gap
    outer = inner + ring_w
    for x0, y0, x1, y1 in ((xc - outer, yc + inner, xc + outer, yc + outer),
                           (xc - outer, yc - outer, xc + outer, yc - inner),
                           (xc - outer, yc - inner + 1.6, xc - inner, yc + inner - 1.6),
                           (xc + inner, yc - inner + 1.6, xc + outer, yc + inner - 1.6)):
        rect(CAPM, x0, y0, x1, y1)
    for x0, y0, x1, y1 in ((-outer, inner, outer, outer), (-outer, -outer, outer, -inner),
                           (-outer, -inner, -inner, inner), (inner, -inner, outer, inner)):
        rect(MET3, xc + x0 - 0.2, yc + y0 - 0.2, xc + x1 + 0.2, yc + y1 + 0.2)
    middle = inner + ring_w / 2
    for sx in (-1, 1):
        for sy in (-1, 1):
            x, y = xc + sx * middle, yc + sy * (inner - 0.8)
            for cut_y in (y - sy * 1.3, y, y + sy * 1.3):
                square(VIA3, x, cut_y, 0.2)
            vwire(MET4, x, y - sy * 1.3, y + sy * 1.3, 0.5)

    # bottom-plate tabs
    taps_x = {}
    reach = half + unit
    for name, x, y, vertical, lower in (('a upper', xc - half - unit / 2, yc + reach, True, MET2),
                                        ('b upper', xc + half + unit / 2, yc + reach, True, MET1),
                                        ('a side', xc + reach, yc - half - unit / 2, False, MET2),
                                        ('b side', xc - reach, yc - half - unit / 2, False, MET1)):
        sign = 1 if (vertical or x > xc) else -1
        if vertical:
            rect(MET3, x - 0.5, y, x + 0.5, y + 1.0)
            via_stack(x, y + 0.6, lower, MET3)
            taps_x[name] = (x, y + 0.6)
        else:
            rect(MET3, x, y - 0.5, x + sign * 1.0, y + 0.5)
            via_stack(x + sign * 0.6, y, lower, MET3)
            taps_x[name] = (x + sign * 0.6, y)
    return taps_x, outer


def quad_bottoms(taps_x, y_a, y_b, a_from, b_from):
    """A's bottom run on met2 at y_a and B's on met1 at y_b, from their feeds to both taps."""
    (ua, ya), (sa, sya) = taps_x['a upper'], taps_x['a side']
    (ub, yb), (sb, syb) = taps_x['b upper'], taps_x['b side']
    vwire(MET2, ua, ya, y_a, 0.4)
    vwire(MET2, sa, sya, y_a, 0.4)
    hwire(MET2, min(ua, a_from), max(sa, a_from), y_a, 0.4)
    vwire(MET1, ub, yb, y_b, 0.4)
    vwire(MET1, sb, syb, y_b, 0.4)
    hwire(MET1, min(sb, b_from), max(ub, b_from), y_b, 0.4)


# FLOORPLAN
# Side 1 (sump input, a1, o1, p1, g9, outn) is on the left; bias trunks are doubled at -+x.
CORE = 34.0
GAP = 0.8
SWITCH_RING = 40.0
NSW_RING_X = 41.5
TRUNK_X = {'tail': [-5.5, 5.5], 'cms': [0.0], 'p1': [-1.6], 'p2': [1.6], 'a1': [-2.4], 'a2': [2.4],
           'o1': [-3.2], 'o2': [3.2], 'outn': [-8.14], 'outp': [8.14], 'g9': [-13.3], 'g10': [13.3],
           'cd': [-16.9, 16.9], 'pd': [-17.7, 17.7], 'pc': [-18.5, 18.5], 'nc2': [-19.3, 19.3],
           'nsk': [-20.1, 20.1], 'ct': [-20.9, 20.9], 'vcl': [-21.7, 21.7], 'pdx': [26.51], 'nskx': [29.11]}
RETURN_X = {'ns': 32.8, 'nc': 32.0, 'nsw': 33.6}

NB = band(0.0, 1, 8)                                # bias mirror and tail
NP = band(NB.top + TAP_W + GAP, 2, 12)              # input pair, on its own ring
NS = band(NP.top + TAP_W + GAP, 1, 19.55)           # cascode-node sinks
NC = band(NS.top + TAP_W + GAP, 2, 11)              # cascodes and second stage
PC = band(NC.top + TAP_W + 1.0, 1, 12.6)            # PMOS cascodes
PL = band(PC.top, 1, 11)                            # PMOS loads
PF = band(PL.top, 2, 4)                             # CMFB pair
SW = band(PF.top, 2, 1)                             # PMOS switches
CHANNEL = [SW.top + TAP_W + 0.5 + PITCH * k for k in range(9)]
NSW_RING = CHANNEL[-1] + 0.7
NSW_Y0 = NSW_RING + TAP_W + 0.6                     # NMOS switches, gates on top
NSW_TRACKS = [NSW_Y0 + 2.0, NSW_Y0 + 2.0 + PITCH]
NSW_TOP = NSW_TRACKS[-1] + 0.7
CAP_Y = NSW_TOP + TAP_W + 2.5
# Met3 that reaches a top plate must stay 1.2 um clear of any bottom plate.
LANDING = CAP_Y - 1.8
CI1_UNIT, CSH_UNIT = 24.56, 15.51
Y_A = -0.8                                          # Ci1's bottom runs, below the core
CI1_Y = Y_A - quad_outer(CI1_UNIT) - 2.65
CSH_Y = CAP_Y + 14.2 + 1.4 + quad_outer(CSH_UNIT) + 0.2
CC_X0, CC_Y0 = -73.5, 30.0


def draw():
    # BIAS MIRROR AND TAIL
    mirror = mos_row(-22.4, NB.y0, 'n', 8, 2, ['pc', 'vss', 'ib', 'vss'] + ['tail', 'vss'] * 7 + ['pd', 'vss'],
                     ['ib'] * 19)
    sources_up(mirror, 'vss', NB.top)
    diode(mirror, 'ib')
    gate_tracks(mirror, {'ib': NB.tracks[0]})
    track('ib', NB.tracks[0], -2.0, 2.0)
    strap('tail', mirror, NB.y0 + 2.0)
    strap('pd', mirror, NB.y0 + 6.0, reach=TRUNK_X['pd'])
    strap('pc', mirror, NB.y0 + 7.0, reach=TRUNK_X['pc'])

    # INPUT PAIR
    # The gate tracks swap sides at the centre, so each summing node runs half its length on the
    # track next to the ring.
    pair, _ = matched_row('input pair', PAIR_UNITS, 'tail', {'a1': 'sump', 'a2': 'sumn'}, NP.y0, 'n', 12, 1)
    near, far = NP.tracks
    for net, first, last, edge in pair.groups:
        if net == 'tail':
            continue
        centre = (first + last) / 2
        if abs(centre) < 1.0:
            gate_drop(centre - 0.67, edge, near if net == 'sump' else far)
            gate_drop(centre + 0.67, edge, far if net == 'sump' else near)
        else:
            left = centre < 0
            gate_drop(centre, edge, near if left == (net == 'sump') else far)
    span = max(abs(gate_span(pair, 'sump')[0]), abs(gate_span(pair, 'sumn')[1]))
    track('sump', near, -14.0, -0.67)
    track('sump', far, 0.67, span)
    track('sumn', far, -span, -1.0)
    track('sumn', near, 1.0, 14.0)
    square(VIA2, -1.0, far, 0.2)
    square(VIA2, 1.0, near, 0.2)
    hwire(MET3, -1.0, 1.0, far, 0.4)
    vwire(MET3, 1.0, near, far, 0.4)
    strap('a1', pair, NP.y0 + 3.0)
    strap('tail', pair, NP.y0 + 6.0)
    strap('a2', pair, NP.y0 + 9.0)

    # CASCODE-NODE SINKS
    ms1 = mos_row(-22.52, NS.y0, 'n', 19.55, 8, ['vss', 'a1', 'vss'], ['nsk'] * 2)
    msd = mos_row(-4.34, NS.y0, 'n', 7.5, 8, ['vss', 'nsk'], ['nsk'])
    ms2 = mos_row(5.5, NS.y0, 'n', 19.55, 8, ['vss', 'a2', 'vss'], ['nsk'] * 2)
    diode(msd, 'nsk')
    for row in (ms1, msd, ms2):
        sources_up(row, 'vss', NS.top)
        gate_tracks(row, {'nsk': NS.tracks[0]})
    track('nsk', NS.tracks[0], *TRUNK_X['nsk'])
    strap('a1', ms1, NS.y0 + 2.0, reach=TRUNK_X['a1'])
    strap('a2', ms2, NS.y0 + 2.0, reach=TRUNK_X['a2'])

    # NMOS CASCODES AND SECOND STAGE
    low, high = NC.tracks
    mcd1 = mos_row(-16.16, NC.y0, 'n', 10, 0.5, ['vss', 'cd', 'vss'], ['cd'] * 2, lvt=True)
    m9 = mos_row(-12.64, NC.y0, 'n', 11, 0.5, ['vss', 'outn'] * 2 + ['vss'], ['g9'] * 4)
    m3 = mos_row(-7.44, NC.y0, 'n', 10, 0.25, ['a1', 'o1'] * 5 + ['a1'], ['nc2'] * 10)
    m4 = mos_row(1.2, NC.y0, 'n', 10, 0.25, ['a2', 'o2'] * 5 + ['a2'], ['nc2'] * 10)
    m10 = mos_row(8.94, NC.y0, 'n', 11, 0.5, ['vss', 'outp'] * 2 + ['vss'], ['g10'] * 4)
    mcd2 = mos_row(14.14, NC.y0, 'n', 10, 0.5, ['vss', 'cd', 'vss'], ['cd'] * 2, lvt=True)
    mn1 = mos_row(-27.0, NC.y0, 'n', 4, 0.5, ['vss', 'nc1', 'vss'], ['nc1'] * 2)
    mn2 = mos_row(-23.9, NC.y0, 'n', 4, 0.25, ['nc1', 'nc2'], ['nc2'])
    for row in (mcd1, mcd2, mn1):
        diode(row, row.columns[1][1])
    diode(mn2, 'nc2')
    for row in (mcd1, mcd2, m9, m10, mn1):
        sources_up(row, 'vss', NC.top)
    for row in (m9, m10, m3, m4, mn2):
        gate_tracks(row, {'g9': low, 'g10': low, 'nc2': high})
    track('g9', low, TRUNK_X['g9'][0], gate_span(m9, 'g9')[1])
    track('g10', low, gate_span(m10, 'g10')[0], TRUNK_X['g10'][0])
    track('nc2', high, gate_span(mn2, 'nc2')[0], TRUNK_X['nc2'][1])
    strap('outn', m9, NC.y0 + 2.0, reach=TRUNK_X['outn'])
    strap('a1', m3, NC.y0 + 2.0)
    strap('a2', m4, NC.y0 + 2.0)
    strap('outp', m10, NC.y0 + 2.0, reach=TRUNK_X['outp'])
    strap('nc1', mn1, NC.y0 + 1.5, reach=mn2.xs('nc1'))
    square(VIA1, mn2.xs('nc1')[0], NC.y0 + 1.5, 0.15)
    strap('o1', m3, NC.y0 + 5.0)
    strap('o2', m4, NC.y0 + 5.0)
    strap('cd', mcd1, NC.y0 + 5.0, reach=TRUNK_X['cd'][:1])
    strap('cd', mcd2, NC.y0 + 5.0, reach=TRUNK_X['cd'][1:])

    # PMOS CASCODES
    m7 = mos_row(-6.58, PC.y0, 'p', 12.6, 0.5, ['p1', 'o1'] * 3 + ['p1'], ['pc'] * 6, lvt=True)
    m8 = mos_row(1.2, PC.y0, 'p', 12.6, 0.5, ['p2', 'o2'] * 3 + ['p2'], ['pc'] * 6, lvt=True)
    mpdc = mos_row(9.5, PC.y0, 'p', 8, 0.5, ['pd', 'pdx'], ['pc'], lvt=True)
    msfc = mos_row(12.0, PC.y0, 'p', 8, 0.5, ['nsk', 'nskx'], ['pc'], lvt=True)
    mpc = mos_row(-12.0, PC.y0, 'p', 2, 2, ['vdd', 'pc'], ['pc'], lvt=True)
    diode(mpc, 'pc')
    sources_up(mpc, 'vdd', PC.top)
    for row in (m7, m8, mpdc, msfc, mpc):
        gate_tracks(row, {'pc': PC.tracks[0]})
    track('pc', PC.tracks[0], *TRUNK_X['pc'])
    strap('pd', mpdc, PC.y0 + 1.0, reach=TRUNK_X['pd'])
    strap('p1', m7, PC.y0 + 3.0)
    strap('p2', m8, PC.y0 + 3.0)
    strap('nsk', msfc, PC.y0 + 5.0, reach=TRUNK_X['nsk'])
    strap('o1', m7, PC.y0 + 7.0)
    strap('o2', m8, PC.y0 + 7.0)
    strap('pdx', mpdc, PC.y0 + 6.0, reach=TRUNK_X['pdx'])
    strap('nskx', msfc, PC.y0 + 7.0, reach=TRUNK_X['nskx'])

    # PMOS LOADS
    loads, _ = matched_row('loads', LOAD_UNITS, 'vdd', {'p1': 'pd', 'p2': 'pd'}, PL.y0, 'p', 7.19, 1)
    m11 = mos_row(-19.43, PL.y0, 'p', 11, 1, ['vdd', 'outn'] * 2 + ['vdd'], ['pd'] * 4, lvt=True)
    m12 = mos_row(13.73, PL.y0, 'p', 11, 1, ['vdd', 'outp'] * 2 + ['vdd'], ['pd'] * 4, lvt=True)
    mct1 = mos_row(-23.95, PL.y0, 'p', 10, 1, ['vdd', 'ct', 'vdd'], ['pd'] * 2, lvt=True)
    mct2 = mos_row(20.93, PL.y0, 'p', 10, 1, ['vdd', 'ct', 'vdd'], ['pd'] * 2, lvt=True)
    mpn = mos_row(-26.5, PL.y0, 'p', 4, 1, ['vdd', 'nc2'], ['pd'], lvt=True)
    mpd = mos_row(25.0, PL.y0, 'p', 8, 1, ['vdd', 'pdx'], ['pd'], lvt=True)
    msf = mos_row(27.6, PL.y0, 'p', 8, 1, ['vdd', 'nskx'], ['pd'], lvt=True)
    for row in (loads, m11, m12, mct1, mct2, mpn, mpd, msf):
        sources_up(row, 'vdd', PL.top)
        gate_tracks(row, {'pd': PL.tracks[0]})
    track('pd', PL.tracks[0], gate_span(mpn, 'pd')[0], gate_span(msf, 'pd')[1])
    strap('p1', loads, PL.y0 + 1.5)
    strap('p2', loads, PL.y0 + 3.5)
    strap('outn', m11, PL.y0 + 5.5, reach=TRUNK_X['outn'])
    strap('outp', m12, PL.y0 + 5.5, reach=TRUNK_X['outp'])
    strap('ct', mct1, PL.y0 + 5.5, reach=TRUNK_X['ct'][:1])
    strap('ct', mct2, PL.y0 + 5.5, reach=TRUNK_X['ct'][1:])
    strap('nc2', mpn, PL.y0 + 2.0, reach=TRUNK_X['nc2'][:1])
    strap('pdx', mpd, PL.y0 + 2.0)
    strap('nskx', msf, PL.y0 + 2.0)

    # CMFB PAIR
    # The sense halves sit at both ends; the injectors into a1 and a2 are interleaved between them.
    cmfb, places = matched_row('CMFB injectors', CMFB_UNITS, 'ct', {'cd': 'cms', 'a1': 'vcl', 'a2': 'vcl'},
                               PF.y0, 'p', 4, 0.5, matched=('a1', 'a2'))
    assert_centroid('CMFB sense', {'cd': places['cd']}, centre=(0.0, 0.0))
    vcl_y, cms_y = PF.tracks
    gate_tracks(cmfb, {'vcl': vcl_y, 'cms': cms_y})
    track('vcl', vcl_y, *TRUNK_X['vcl'])
    track('cms', cms_y, *gate_span(cmfb, 'cms'))
    strap('a1', cmfb, PF.y0 + 0.7)
    strap('a2', cmfb, PF.y0 + 1.5)
    strap('cd', cmfb, PF.y0 + 2.3, reach=TRUNK_X['cd'])
    strap('ct', cmfb, PF.y0 + 3.1, reach=TRUNK_X['ct'])

    # SWITCHES
    # Each transmission gate is a PMOS below the channel and an NMOS above it, with both
    # columns joined in met1 across the channel; every column taps its net's channel row.
    vb01_y, vbn2_y, vcm_y, vcl_row, o_row, g_row, out_row, cms_row, local_row = CHANNEL
    ph2b_y, ph1b_y = SW.tracks
    ph1_y, ph2_y = NSW_TRACKS
    jog = (vcl_row + o_row) / 2
    rows = {'vb01': vb01_y, 'vbn2': vbn2_y, 'vcm': vcm_y, 'vcl': vcl_row, 'o1': o_row, 'o2': o_row,
            'g9': g_row, 'g10': g_row, 'outn': out_row, 'outp': out_row, 'cms': cms_row}
    reached = collections.defaultdict(list)

    def switch(cx, left, right, phase):
        p = mos_row(cx - 0.515, SW.y0, 'p', 1, 0.35, [left, right], [phase + 'b'], lvt=True)
        n = mos_row(cx - 0.415, NSW_Y0, 'n', 1, 0.15, [left, right], [phase], lvt=True, flip=True)
        for (xp, net), (xn, _) in zip(p.columns, n.columns):
            rect(MET1, xp - 0.145, p.y0 + 0.3, xp + 0.145, jog + 0.15)
            rect(MET1, xn - 0.145, jog - 0.15, xn + 0.145, n.y0 + 0.3)
            if net in rows:
                x = xp if rows[net] < jog else xn
                square(VIA1, x, rows[net], 0.15)
                reached[net].append(x)
        gate_tracks(p, {'ph1b': ph1b_y, 'ph2b': ph2b_y})
        gate_tracks(n, {'ph1': ph1_y, 'ph2': ph2_y})
        return n

    def unit(centres, nets):
        """Four gates around one capacitor; the two columns on its top plate and the two on
        its bottom plate are bridged on the local row and lifted to met3."""
        gates = [switch(c, a, b, phase) for c, (a, b, phase) in zip(centres, nets)]
        lifts = {}
        for k in (0, 2):
            xa, xb = gates[k].columns[1][0], gates[k + 1].columns[0][0]
            hwire(MET1, xa, xb, local_row, 0.29)
            via_stack((xa + xb) / 2, local_row, MET1, MET3)
            lifts[gates[k].columns[1][1]] = (xa + xb) / 2
        return lifts

    def mirrored(centres, nets):
        other = {'b1t': 'b2t', 'b1b': 'b2b', 'o1': 'o2', 'g9': 'g10', 'r2t': 'r1t', 'r2b': 'r1b', 'outn': 'outp'}
        return ([-c for c in reversed(centres)],
                [(other.get(b, b), other.get(a, a), phase) for a, b, phase in reversed(nets)])

    cb1 = [-32.5, -30.5, -28.5, -26.5], [('vb01', 'b1t', 'ph1'), ('b1t', 'o1', 'ph2'),
                                         ('vbn2', 'b1b', 'ph1'), ('b1b', 'g9', 'ph2')]
    cr2 = [-20.5, -18.5, -16.5, -14.5], [('vcm', 'r2t', 'ph1'), ('r2t', 'outn', 'ph2'),
                                         ('vcl', 'r2b', 'ph1'), ('r2b', 'cms', 'ph2')]
    lifts = {}
    for centres, nets in (cb1, cr2):
        lifts.update(unit(centres, nets))
        lifts.update(unit(*mirrored(centres, nets)))
    for net in ('vb01', 'vbn2', 'vcm', 'cms'):
        track(net, rows[net], min(reached[net]), max(reached[net]))
    track('vcl', vcl_row, *TRUNK_X['vcl'])
    for net in ('outn', 'outp'):
        track(net, rows[net], TRUNK_X[net][0], reached[net][0])
    gate_x = [x for net in reached for x in reached[net]]
    for net, y in (('ph1b', ph1b_y), ('ph2b', ph2b_y), ('ph1', ph1_y), ('ph2', ph2_y)):
        track(net, y, min(gate_x) - 0.3, max(gate_x) + 0.3)

    # CAPACITOR ROW
    # C_B, the refresh and the sense capacitors have their top plates on the gate side.
    for sign in (-1, 1):
        mim(sign * 30.5 - 7.0, CAP_Y, 14, 14)      # C_B
        mim(sign * 17.5 - 3.5, CAP_Y, 7, 7)        # CMFB refresh
        mim(sign * 6.5 - 5.0, CAP_Y, 10, 10)       # CMFB sense
    hwire(MET4, -6.5, 6.5, CAP_Y + 0.45, 0.5)
    via_stack(0.0, LANDING, MET3, MET4)
    vwire(MET4, 0.0, LANDING, CAP_Y + 0.45, 0.5)

    def to_top_plate(x, y_from):
        vwire(MET3, x, y_from, LANDING, TRUNK)
        via_stack(x, LANDING, MET3, MET4)
        vwire(MET4, x, LANDING, CAP_Y + 1.0, 0.5)

    for top, bottom in (('b1b', 'b1t'), ('b2b', 'b2t'), ('r2b', 'r2t'), ('r1b', 'r1t')):
        to_top_plate(lifts[top], local_row)
        vwire(MET3, lifts[bottom], local_row, CAP_Y + 0.5, TRUNK)

    # LEVEL-SHIFT QUAD AND DAMPING CAPACITORS
    taps_x, outer = quad('C_SH', CSH_QUAD, 0.0, CSH_Y, CSH_UNIT, CSH_Y + quad_outer(CSH_UNIT) + 2.65)
    y_b = CSH_Y + outer + 1.85
    y_a = y_b + 0.8
    quad_bottoms(taps_x, y_a, y_b, -45.0, 45.0)
    damp_y = CSH_Y - 4.25
    for sign, o, g in ((-1, 'o1', 'g9'), (1, 'o2', 'g10')):
        track(o, o_row, TRUNK_X[o][0], sign * 45.0)
        square(VIA2, sign * 45.0, o_row, 0.2)
        track(g, g_row, TRUNK_X[g][0], sign * 50.0)
        square(VIA2, sign * 50.0, g_row, 0.2)
        vwire(MET3, sign * 50.0, g_row, y_a, TRUNK)
        via_stack(sign * 50.0, y_a, MET3, MET4)
        hwire(MET4, sign * 50.0, sign * 1.25, y_a, 0.5)
        if sign < 0:
            vwire(MET3, -45.0, o_row, y_a, TRUNK)
            via_stack(-45.0, y_a, MET2, MET3)
        else:
            vwire(MET3, 45.0, o_row, y_b, TRUNK)
            via_stack(45.0, y_b, MET1, MET3)
        x0 = -39.0 if sign < 0 else 30.5
        mim(x0, damp_y, 8.5, 8.5, 'l' if sign < 0 else 'r')
        bar = x0 + 0.45 if sign < 0 else x0 + 8.05
        via_stack(sign * 45.0, damp_y + 4.25, MET3, MET4)
        hwire(MET4, sign * 45.0, bar, damp_y + 4.25, 0.5)
        via_stack(sign * 40.0, NSW_TOP + TAP_W / 2, MET1, MET3)
        vwire(MET3, sign * 40.0, NSW_TOP + TAP_W / 2, damp_y + 1.0, TRUNK)
        rect(MET3, sign * 39.8, damp_y - 0.2, sign * (outer + 0.1), damp_y + 2.0)

    # INTEGRATING QUAD
    taps_x, outer = quad('Ci1', CI1_QUAD, 0.0, CI1_Y, CI1_UNIT, Y_A)
    quad_bottoms(taps_x, Y_A, Y_A - 0.8, TRUNK_X['outp'][0], TRUNK_X['outn'][0])
    square(VIA2, TRUNK_X['outp'][0], Y_A, 0.2)
    via_stack(TRUNK_X['outn'][0], Y_A - 0.8, MET1, MET3)
    for sign, net in ((-1, 'sump'), (1, 'sumn')):
        via_stack(sign * 14.0, NP.tracks[0], MET2, MET4)
        vwire(MET4, sign * 14.0, NP.tracks[0], Y_A, 0.5)
        hwire(MET4, sign * 14.0, sign * 1.25, Y_A, 0.5)
        label(MET4, net, sign * 14.0, NP.tracks[0])
        via_stack(sign * 24.0, TAP_W / 2, MET1, MET3)
        vwire(MET3, sign * 24.0, TAP_W / 2, CI1_Y + outer, TRUNK)

    # COMPENSATION CAPACITORS
    # Cc's top plate is on the cascode source of its own path, its bottom plate on the output.
    for sign, a, out in ((-1, 'a1', 'outn'), (1, 'a2', 'outp')):
        x0 = CC_X0 if sign < 0 else -CC_X0 - 37.5
        mim(x0, CC_Y0, 37.5, 37.5, 'r' if sign < 0 else 'l')
        bar = x0 + 37.05 if sign < 0 else x0 + 0.45
        via_stack(TRUNK_X[a][0], NS.y0 + 10.0, MET3, MET4)
        hwire(MET4, TRUNK_X[a][0], bar, NS.y0 + 10.0, 0.5)
        stub = sign * 35.2
        via_stack(TRUNK_X[out][0], NS.y0 + 13.0, MET3, MET4)
        hwire(MET4, TRUNK_X[out][0], stub, NS.y0 + 13.0, 0.5)
        via_stack(stub, NS.y0 + 13.0, MET3, MET4)
        hwire(MET3, stub, sign * 35.9, NS.y0 + 13.0, 0.5)

    # TRUNKS
    # The outputs run on down to Ci1's bottom runs and up into the sense capacitors.
    extents = {'outn': {'up_to': CAP_Y + 0.5, 'down_to': Y_A - 0.8}, 'outp': {'up_to': CAP_Y + 0.5, 'down_to': Y_A},
               'cms': {'up_to': LANDING}}
    for net in TRUNK_X:
        trunk(net, **extents.get(net, {}))

    # GUARD RINGS, RETURNS AND WELLS
    # Every NMOS band has its own p+ ring. The pair's ring carries no current and meets the
    # mirror's ring at one point; the sinks, the second stage and the switches return to the
    # vss pin on their own met3.
    guard_ring(-CORE, 0.0, CORE, NB.top + TAP_W, 'p')
    for low_band in (NP, NS, NC):
        guard_ring(-CORE, low_band.ring, CORE, low_band.top + TAP_W, 'p')
    rect(MET1, -0.3, NB.top + TAP_W / 2, 0.3, NP.ring + TAP_W / 2)
    for name, y in (('ns', NS.top + TAP_W / 2), ('nc', NC.top + TAP_W / 2), ('nsw', NSW_TOP + TAP_W / 2)):
        for sign in (-1, 1):
            x = sign * RETURN_X[name]
            via_stack(x, y, MET1, MET3)
            vwire(MET3, x, TAP_W / 2, y, TRUNK)
            via_stack(x, TAP_W / 2, MET1, MET3)
    pc_ring = NC.top + TAP_W + 1.0
    for y_low, y_high in ((pc_ring, PC.top), (PC.top, PL.top), (PL.top, PF.top)):
        guard_ring(-CORE, y_low, CORE, y_high + TAP_W, 'n')
    guard_ring(-SWITCH_RING, PF.top, SWITCH_RING, SW.top + TAP_W, 'n', metal='lrb')
    guard_ring(-NSW_RING_X, NSW_RING, NSW_RING_X, NSW_TOP + TAP_W, 'p', metal='lrt')
    rect(NWELL, -CORE - 0.18, pc_ring - 0.18, CORE + 0.18, PF.top + TAP_W)
    rect(NWELL, -SWITCH_RING - 0.18, PF.top - 0.18, SWITCH_RING + 0.18, SW.top + TAP_W + 0.18)

    # LABELS
    label(MET1, 'vss', 0.0, TAP_W / 2)
    label(MET1, 'vdd', 0.0, PL.top + TAP_W / 2)
    label(MET2, 'ib', 0.0, NB.tracks[0])
    for net, y in (('vb01', vb01_y), ('vbn2', vbn2_y), ('vcm', vcm_y), ('vcl', vcl_row),
                   ('ph1b', ph1b_y), ('ph2b', ph2b_y), ('ph1', ph1_y), ('ph2', ph2_y)):
        label(MET2, net, -10.0, y)
    # internal nets that benches reach by name
    for net, y in (('o1', o_row), ('o2', o_row), ('g9', g_row), ('g10', g_row), ('outn', out_row),
                   ('outp', out_row), ('cms', cms_row)):
        label(MET3, net, TRUNK_X[net][0], y - 0.6)


if __name__ == '__main__':
    draw()
    out = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else OUT
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(out)
