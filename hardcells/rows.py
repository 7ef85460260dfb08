"""Transistor rows on the hc_dh template, placed and wired from each cell's data."""

from dataclasses import dataclass, field
from functools import lru_cache

import klayout.db as db

from hardcells import primitives as pdk
from hardcells import template as t
from hardcells.layout import DBU, Cell, frame, snap

# RULE VALUES (SG13G2 layout rules)
CONT = 0.16
CONT_SPACE = 0.18       # Cnt.b
ACT_CONT = 0.07         # Cnt.c
POLY_CONT = 0.07        # Cnt.d
CONT_GATE = 0.11        # Cnt.f
GATE_L = 0.13
GATE_END = 0.18         # Gat.c
POLY_ACT = 0.07         # Gat.d
POLY_SPACE = 0.18       # Gat.b
POLY_CONT_ACT = 0.14    # Cnt.e
M1_W = 0.16
M1_SPACE = 0.18         # M1.b
M1_END = 0.05           # M1.c1
VIA1 = 0.19
V1_SIDE = 0.01          # V1.c
V1_END = 0.05           # V1.c1
M2_W = 0.20
M2_SPACE = 0.21         # M2.b
ACT_SPACE = 0.21        # Act.b
ACT_EXT = 0.23          # Act.c, diffusion past a gate edge
M1_AREA = 0.09          # M1.d
EDGE_ACT = ACT_SPACE / 2
EDGE_POLY = POLY_SPACE / 2      # GatPoly from a cell side, so that two cells' poly keep Gat.b

SLOT_GATE = round(CONT / 2 + CONT_GATE + GATE_L / 2, 3)     # 0.255, the least by Cnt.f
# Beside a signal slot a gate stands off far enough for a gate contact on a track to
# clear that slot's Metal1 riser.
SIGNAL_GATE = round(M1_W / 2 + M1_SPACE + CONT / 2 + M1_END, 3)  # 0.39
BREAK = round(2 * (CONT / 2 + ACT_CONT) + ACT_SPACE, 3)     # 0.51, contact to contact
TRACK_W = round(VIA1 + 2 * V1_SIDE, 3)                      # 0.21, a Via1 landing
TRACK_PITCH = round(TRACK_W + M1_SPACE, 3)                  # 0.39
# A track is drawn at the least Metal1 width between its landings, contacts and pin bar,
# which keeps its coupling to the neighbouring tracks down.
WIRE_W = M1_W
PAD = round(CONT + 2 * POLY_CONT, 3)                        # 0.30
LANDING = round(VIA1 + 2 * V1_END, 3)                       # 0.29
VIA_END = round(VIA1 / 2 + V1_END, 3)                       # 0.145, track past a via centre
CONT_END = round(CONT / 2 + M1_END, 3)                      # 0.13, track past a contact centre
# A Via1 landing over a lone contact is a Metal1 island of its own, so it is widened
# to the least Metal1 area.
PAD_LANDING_W = round(-(-M1_AREA // (LANDING * 0.01)) * 0.01, 2)   # 0.32

# The first track clears a Via1 landing on the top contact of the narrowest NMOS (0.30).
MIN_WIDTH = 0.30
TRACK0 = round(t.NMOS_CHANNEL[0] + MIN_WIDTH - ACT_CONT - CONT / 2
               + LANDING / 2 + M1_SPACE + TRACK_W / 2, 3)
TRACKS = 4
TRACK_LAST = round(TRACK0 + (TRACKS - 1) * TRACK_PITCH, 3)

# Diffusion contacts stay out of the channel whatever the device width, so that every
# track can pass over every slot and a Via1 landing on the contact nearest the channel
# still clears the first and the last track.
NMOS_PAD_MAX = round(TRACK0 - TRACK_W / 2 - M1_SPACE - LANDING / 2, 3)        # 0.63
PMOS_PAD_MIN = round(TRACK_LAST + TRACK_W / 2 + M1_SPACE + LANDING / 2, 3)    # 2.66


SUPPLIES = ("VSS", "VDD", None)


# PDKMASTER LAYOUTS

@lru_cache(maxsize=None)
def mosfet(kind, length, width, sd_width):
    prim = pdk.NMOS if kind == "n" else pdk.PMOS
    return pdk.layout_primitive(prim=prim, l=length, w=width, sd_width=sd_width)


@lru_cache(maxsize=None)
def diffusion_contact(kind, count):
    if kind == "p":
        return pdk.layout_primitive(prim=pdk.CONT, bottom=pdk.ACTIV, bottom_implant=pdk.PSD, rows=count)
    return pdk.layout_primitive(prim=pdk.CONT, bottom=pdk.ACTIV, rows=count)


# The default Metal1 of a gate contact is long in y and would stand 0.025 past the track's
# landing toward the next track, so it is drawn long in x inside the landing.
@lru_cache(maxsize=None)
def gate_contact():
    return pdk.layout_primitive(prim=pdk.CONT, bottom=pdk.POLY, top_enclosure="wide")


@dataclass
class Slot:
    n: str = None           # net of the NMOS diffusion here, None where there is none
    p: str = None
    space: float = 0.0      # extra space before this slot
    at: float = None        # least x of this slot

    def supply(self):
        return self.n in SUPPLIES and self.p in SUPPLIES


@dataclass
class Gate:
    n: str = None           # gate net of the NMOS here, None where there is none
    p: str = None
    wn: float = 0.30
    wp: float = 0.70
    names: tuple = ()       # schematic instance names of the NMOS and PMOS
    space: float = 0.0
    length: float = GATE_L  # drawn length of both devices


@dataclass
class Break:
    space: float = 0.0      # extra space on top of the diffusion break


@dataclass
class Row:
    row: int                # 0 lower, 1 upper
    items: list
    tracks: dict            # net -> track index, 0 nearest the NMOS
    pins: dict = field(default_factory=dict)      # net -> (x0, x1) of its pin bar on its track
    # net -> x of the Metal2 column that joins the net across the VDD rail, from a slot of
    # the net at x or else from the net's track, in each row
    rise: dict = field(default_factory=dict)
    # net -> x (or a tuple of x) of a GatPoly column that crosses the VDD rail through an
    # opening of the well tie. In each row it runs into the PMOS gate of the net at x, or else
    # through a gap in the PMOS diffusion to a contact on the net's track.
    poly: dict = field(default_factory=dict)
    # net -> (x0, x1) of a P+ Activ strip that joins the net's PMOS diffusion in both rows
    # across the VDD rail, through an opening of the well tie, at a slot of the net in each row
    bridge: dict = field(default_factory=dict)


class RowError(Exception):
    pass


def poly_columns(spec):
    """Every poly column of a row as (net, x), sorted; a net may cross at several x."""
    found = []
    for net, where in spec.poly.items():
        for x in (where if isinstance(where, (tuple, list)) else (where,)):
            found.append((net, x))
    return sorted(found)


def well_tie_openings(spec):
    """Spans of the well tie to leave open so that the poly columns can pass under the rail."""
    reach = GATE_L / 2 + POLY_ACT
    spans = [(round(x - reach, 3), round(x + reach, 3)) for x in sorted(x for _, x in poly_columns(spec))]
    spans += [(round(x0 - ACT_SPACE, 3), round(x1 + ACT_SPACE, 3)) for x0, x1 in sorted(spec.bridge.values())]
    merged = []
    for x0, x1 in sorted(spans):
        if merged and x0 < merged[-1][1] + t.TIE_PIECE - 1e-9:     # no tie piece under Act.d between them
            merged[-1] = (merged[-1][0], max(merged[-1][1], x1))
        else:
            merged.append((x0, x1))
    return merged


def stubs_apart(first, second):
    """Two poly stubs of one gate column, each (y0, y1), at least Gat.b apart."""
    (a0, a1), (b0, b1) = sorted((first, second))
    return b0 - a1 >= POLY_SPACE - 1e-9


def _y(row, y):
    return y if row == 0 else t.mirror(y)


def _span(row, y0, y1):
    a, b = _y(row, y0), _y(row, y1)
    return (min(a, b), max(a, b))


def track_y(row, index):
    if not 0 <= index < TRACKS:
        raise RowError(f"no track {index}")
    return _y(row, round(TRACK0 + index * TRACK_PITCH, 3))


def overhang(gate):
    """How far a long gate reaches past a gate of the least length on each side."""
    return (gate.length - GATE_L) / 2


def slot_to_gate(slot, gate):
    """Centre distance of a slot and the gate beside it."""
    return max(SLOT_GATE if slot.supply() else SIGNAL_GATE, SLOT_GATE + overhang(gate))


def place(spec):
    """x of every slot and gate of a row, and the row's right edge."""
    xs = []
    x = None
    pending_break = None
    for item in spec.items:
        if isinstance(item, Break):
            pending_break = item
            continue
        if x is None:
            if not isinstance(item, Slot):
                raise RowError(f"row {spec.row} starts with a gate")
            x = EDGE_ACT + CONT / 2 + ACT_CONT + item.space
        elif pending_break is not None:
            if not (isinstance(item, Slot) and isinstance(xs[-1][1], Slot)):
                raise RowError(f"row {spec.row}: a break stands between two slots")
            x += BREAK + pending_break.space + item.space
        elif isinstance(item, type(xs[-1][1])):
            raise RowError(f"row {spec.row}: two {type(item).__name__.lower()}s in a row")
        else:
            slot, gate = (item, xs[-1][1]) if isinstance(item, Slot) else (xs[-1][1], item)
            x += slot_to_gate(slot, gate) + item.space
        if isinstance(item, Gate):
            _check_length(spec, item)
            _check_widths(spec, item)
        if getattr(item, "at", None) is not None:
            if item.at < x - 1e-9:
                raise RowError(f"row {spec.row}: slot wanted at {item.at} cannot come before {x:.3f}")
            x = item.at
        xs.append((snap(x), item))
        pending_break = None
    _check_pitch(spec, xs)
    right = xs[-1][0] + CONT / 2 + ACT_CONT + EDGE_ACT
    return xs, right


def _check_length(spec, gate):
    # Half a length must land on the 0.005 grid, so the length is kept to whole 0.01 um.
    steps = gate.length / (2 * t.GRID)
    if gate.length < GATE_L - 1e-9 or abs(steps - round(steps)) > 1e-6:
        raise RowError(f"row {spec.row}: gate {'/'.join(gate.names) or gate.n or gate.p} has length "
                       f"{gate.length}, under the {GATE_L} of Gat.a or off the {2 * t.GRID} grid")


def _check_widths(spec, gate):
    # PDKMaster centres a device on its width, so a width off the 0.01 grid puts both
    # diffusion edges off the 0.005 grid.
    for kind, width in (("n", gate.wn), ("p", gate.wp)):
        steps = width / (2 * t.GRID)
        if getattr(gate, kind) is not None and abs(steps - round(steps)) > 1e-6:
            raise RowError(f"row {spec.row}: gate {'/'.join(gate.names) or getattr(gate, kind)} has "
                           f"{kind.upper()}MOS width {width}, off the {2 * t.GRID} grid")


def _check_pitch(spec, xs):
    """Neighbours no closer than the contact and diffusion rules allow."""
    first = xs[0][0] - CONT / 2 - ACT_CONT
    if first < EDGE_ACT - 1e-9:
        raise RowError(f"row {spec.row}: the first diffusion starts at {first:.3f}, "
                       f"under the {EDGE_ACT} from the cell edge that Act.b needs across the abutment")
    for (xa, a), (xb, b) in zip(xs, xs[1:]):
        gap = round(xb - xa, 3)
        if isinstance(a, Slot) and isinstance(b, Slot):
            least, rule = BREAK, "Act.b between the two diffusions"
        else:
            gate = a if isinstance(a, Gate) else b
            least, rule = round(SLOT_GATE + overhang(gate), 3), "Cnt.f from the diffusion contact to the gate"
        if gap < least - 1e-9:
            raise RowError(f"row {spec.row}: {type(a).__name__.lower()} at {xa:.3f} and "
                           f"{type(b).__name__.lower()} at {xb:.3f} are {gap:.3f} apart, under the {least} of {rule}")


def _rect_gap(a, b):
    """Edge-to-edge distance of two rectangles, negative where they overlap."""
    dx = max(b[0] - a[1], a[0] - b[1])
    dy = max(b[2] - a[3], a[2] - b[3])
    if dx < 0 and dy < 0:
        return max(dx, dy)
    return max(dx, dy) if min(dx, dy) < 0 else (dx * dx + dy * dy) ** 0.5


def _fmt(rect):
    return "x {:.3f}..{:.3f} y {:.3f}..{:.3f}".format(*rect[:4])


class RowBuilder:
    """Draws one row into a Cell."""

    def __init__(self, cell, spec):
        self.cell = cell
        self.spec = spec
        self.row = spec.row
        self.xs, self.right = place(spec)
        if self.right > cell.width + 1e-9:
            raise RowError(f"row {self.row} needs {self.right:.3f}, wider than the cell's {cell.width}")
        self.m1 = []              # (x0, x1, y0, y1, net) of the channel
        self.held = []            # Metal1 that the contact layouts bring, kept for the spacing checks
        self.rest = None          # Activ of the row that no PDKMaster layout drew
        self.m2 = []
        self.pads = {}            # (index, kind) -> y of the contact nearest the channel
        self.columns = {}         # net -> (index, kind) of the slot contact its Metal2 column lands on
        self.bare = self._bare_nets()
        self.segments = {}
        self.problems = []
        for index, (x, item) in enumerate(self.xs):
            if not isinstance(item, Slot):
                continue
            for kind in ("p", "n"):         # the PMOS contact lies nearer the rail
                net = getattr(item, kind)
                if net not in SUPPLIES and abs(spec.rise.get(net, -1) - x) < 1e-6:
                    self.columns.setdefault(net, (index, kind))

    def _bare_nets(self):
        """Nets found once in the row, in a slot between two gates of their kind, and nowhere
        in the row's tracks, pins or columns: the inner node of a series pair, left as shared
        diffusion with neither contact nor track. A bridge may join two such nodes, one in
        each row, as the inner node of a series pair folded across the rail."""
        places = {}
        for index, (x, item) in enumerate(self.xs):
            for kind in ("n", "p"):
                net = getattr(item, kind)
                if net not in SUPPLIES:
                    places.setdefault(net, []).append((index, kind))
        named = set(self.spec.tracks) | set(self.spec.pins) | set(self.spec.rise) | set(self.spec.poly)
        bare = set()
        for net, found in places.items():
            if len(found) != 1 or net in named:
                continue
            index, kind = found[0]
            if isinstance(self.xs[index][1], Slot) and all(
                    self._side_span(index, kind, step) for step in (-1, 1)):
                bare.add(net)
        return bare

    # DEVICES

    def _device_span(self, kind, width):
        if kind == "n":
            low = t.NMOS_CHANNEL[0]
            return _span(self.row, low, low + width)
        high = t.PMOS_CHANNEL[1]
        return _span(self.row, high - width, high)

    def _side_span(self, index, kind, step):
        """y range of the device beside a slot on one side (step -1 left, +1 right), or None."""
        k = index + step
        if 0 <= k < len(self.xs) and isinstance(self.xs[k][1], Gate):
            gate = self.xs[k][1]
            if getattr(gate, kind) is not None:
                return self._device_span(kind, gate.wn if kind == "n" else gate.wp)
        return None

    def _slot_span(self, index, kind):
        """y range in which the slot's contacts sit: what both sides' devices share."""
        spans = [s for s in (self._side_span(index, kind, -1), self._side_span(index, kind, 1)) if s]
        if not spans:
            raise RowError(f"row {self.row}: slot at {self.xs[index][0]} has no {kind.upper()}MOS beside it")
        return max(s[0] for s in spans), min(s[1] for s in spans)

    def _toward_channel(self, kind):
        """+1 where the channel lies above this kind's band, else -1."""
        return 1 if (kind == "n") == (self.row == 0) else -1

    def _outline(self):
        """The row's diffusion: each device from slot to slot, and each half of a slot at the
        span of the device on that side."""
        outline = db.Region()

        def add(x0, y0, x1, y1):
            outline.insert(db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)).to_itype(DBU))

        for index, (x, item) in enumerate(self.xs):
            if isinstance(item, Gate):
                for kind, width in (("n", item.wn), ("p", item.wp)):
                    if getattr(item, kind) is None:
                        continue
                    y0, y1 = self._device_span(kind, width)
                    reach = item.length / 2 + ACT_EXT
                    add(min(self.xs[index - 1][0], x - reach), y0, max(self.xs[index + 1][0], x + reach), y1)
                continue
            for kind in ("n", "p"):
                if getattr(item, kind) is None:
                    continue
                left = self._side_span(index, kind, -1)
                right = self._side_span(index, kind, 1)
                edge = CONT / 2 + ACT_CONT
                for span, x0, x1 in ((left, x - edge, x), (right, x, x + edge)):
                    span = span or left or right
                    add(x0, span[0], x1, span[1])
        return outline

    def diffusion(self):
        outline = self._outline()
        for index, (x, item) in enumerate(self.xs):
            if isinstance(item, Gate):
                for kind in ("n", "p"):
                    if getattr(item, kind) is not None:
                        self._device(index, kind, outline)
                continue
            for kind in ("n", "p"):
                net = getattr(item, kind)
                if net is None or net in self.bare:
                    continue
                y0, y1 = self._slot_span(index, kind)
                centres = self._contacts(x, kind, y0, y1, net)
                near = centres[-1] if self._toward_channel(kind) > 0 else centres[0]
                self.pads[(index, kind)] = near
                if net in ("VSS", "VDD"):
                    self._strap(x, centres, kind)

        # A device off-centre between its slots cannot always reach its far slot without
        # passing its near one, so the diffusion it leaves is drawn here. Its P+ part gets pSD
        # at the devices' own enclosure, which holds pSD.c beside an empty site too.
        self.rest = outline - self.cell.region("Activ")
        self.cell.insert("Activ", self.rest)
        pmos = self.cell.probe((0, self.cell.width) + t.band("p", self.row, "diff"), 0)
        self.cell.insert("pSD", (self.rest & pmos).sized(round(t.PSD_C / DBU)))

    def _device(self, index, kind, outline):
        """One MOSFET at the widest source and drain that stay inside the row's diffusion, at
        most up to both slot centres and over the outer half of a slot at a row end."""
        x, gate = self.xs[index]
        width = gate.wn if kind == "n" else gate.wp
        y0, y1 = self._device_span(kind, width)
        half = gate.length / 2
        reach, full = [], []
        for step in (-1, 1):
            slot = index + step
            distance = round(abs(self.xs[slot][0] - x) - half, 3)
            reach.append(distance)
            end = self._side_span(slot, kind, step) is None
            full.append(round(distance + (CONT / 2 + ACT_CONT if end else 0.0), 3))

        def inside(sd_width):
            box = (x - half - sd_width, x + half + sd_width, y0, y1)
            return (self.cell.probe(box, 0) - outline).is_empty()

        sd_width = max(full)
        while sd_width > min(reach) and not inside(sd_width):
            sd_width = round(sd_width - t.GRID, 3)
        centre = t.NMOS_CHANNEL[0] + width / 2 if kind == "n" else t.PMOS_CHANNEL[1] - width / 2
        pdk.put(self.cell, mosfet(kind, gate.length, width, sd_width), x, round(centre, 3), self.row)

    def _contacts(self, x, kind, y0, y1, net):
        """A stack of diffusion contacts in the part of the slot that lies outside the channel."""
        low, high = y0 + ACT_CONT, y1 - ACT_CONT
        if self.row == 1:
            low, high = t.mirror(high), t.mirror(low)
        if kind == "n":
            high = min(high, NMOS_PAD_MAX + CONT / 2)
        else:
            low = max(low, PMOS_PAD_MIN - CONT / 2)
        if high - low < CONT - 1e-9:
            raise RowError(f"row {self.row}: slot {net} at x {x} has no room for a contact outside the channel")
        count = int((high - low - CONT) / (CONT + CONT_SPACE) + 1e-6) + 1
        stack = count * CONT + (count - 1) * CONT_SPACE
        middle = snap((low + high) / 2)
        pdk.put(self.cell, diffusion_contact(kind, count), x, middle, self.row)
        centres = sorted(_y(self.row, round(middle - stack / 2 + CONT / 2 + k * (CONT + CONT_SPACE), 3))
                         for k in range(count))
        self.held.append((x - M1_W / 2, x + M1_W / 2, centres[0] - CONT_END, centres[-1] + CONT_END, net))
        return centres

    def _strap(self, x, centres, kind):
        rail = t.VSS_RAILS[self.row] if kind == "n" else t.VDD_RAIL
        y0 = min(centres[0] - CONT_END, rail[0])
        y1 = max(centres[-1] + CONT_END, rail[1])
        self.m1.append((x - M1_W / 2, x + M1_W / 2, y0, y1, "VSS" if kind == "n" else "VDD"))

    # CHANNEL

    def _track(self, net):
        if net not in self.spec.tracks:
            raise RowError(f"row {self.row}: net {net} has no track")
        return track_y(self.row, self.spec.tracks[net])

    def _segments(self):
        ends = {}
        for index, (x, item) in enumerate(self.xs):
            margin = CONT_END if isinstance(item, Gate) else VIA_END
            for kind in ("n", "p"):
                net = getattr(item, kind)
                if net is None or net in ("VSS", "VDD") or net in self.bare:
                    continue
                if isinstance(item, Gate) and self._fed(x, item, kind):
                    continue
                ends.setdefault(net, []).append((x - margin, x + margin))
        for net in self.spec.pins:
            ends.setdefault(net, [])
        for net, x in self.spec.rise.items():
            if net in ends and net not in self.columns:
                ends[net].append((x - VIA_END, x + VIA_END))
        for net, x in poly_columns(self.spec):
            if self.column_gate(net, x) is None:
                pad = self._column_pad(net, x)
                side = M1_SPACE / 2
                ends.setdefault(net, []).append((max(min(x, pad) - CONT_END, side),
                                                 min(max(x, pad) + CONT_END, self.cell.width - side)))
        segments = {}
        for net, spans in ends.items():
            if net not in self.spec.tracks and self._strap_only(net):
                continue
            if net in self.spec.pins:
                spans = spans + [self.spec.pins[net]]
            x0, x1 = min(s[0] for s in spans), max(s[1] for s in spans)
            y = self._track(net)
            segments[net] = (x0, x1, y - WIRE_W / 2, y + WIRE_W / 2, net)
        return segments

    def _bar(self, net):
        """The pin bar of a net: its track at full landing width over the pin's span."""
        p0, p1 = self.spec.pins[net]
        y = self._track(net)
        return (p0, p1, y - TRACK_W / 2, y + TRACK_W / 2, net)

    def _strap_only(self, net):
        """A net found in one slot alone, on both sides, is joined in place without a track."""
        places = [(index, kind) for index, (x, item) in enumerate(self.xs)
                  for kind in ("n", "p") if getattr(item, kind) == net]
        if len(places) != 2 or places[0][0] != places[1][0] or net in self.spec.pins:
            return False
        if not isinstance(self.xs[places[0][0]][1], Slot):
            return False
        return net not in self.spec.rise or net in self.columns

    def _clear(self, rect, shapes, space):
        for other in shapes:
            if other[4] != rect[4] and _rect_gap(rect, other) < space - 1e-9:
                return False
        return True

    def tracks(self):
        """Channel tracks and gate contacts."""
        self.segments = self._segments()
        tracks = list(self.segments.values()) + [self._bar(net) for net in self.spec.pins]
        for k, a in enumerate(tracks):
            for b in tracks[k + 1:]:
                if not self._clear(a, [b], M1_SPACE):
                    self.problems.append(f"row {self.row}: track of {a[4]} {_fmt(a)} runs into {b[4]} {_fmt(b)}")
        self.m1 += tracks
        for x, item in self.xs:
            if isinstance(item, Gate):
                self._gate(x, item)

    def risers(self):
        """Slot contacts to their tracks, and the pin shapes."""
        for index, (x, item) in enumerate(self.xs):
            if isinstance(item, Slot):
                self._risers(index, x, item)
        for net in self.spec.pins:
            p0, p1, y0, y1, _ = self._bar(net)
            if p1 - p0 < t.PIN_MIN_SPAN - 1e-9:
                self.problems.append(f"row {self.row}: pin {net} is {p1 - p0:.3f} long, under {t.PIN_MIN_SPAN}")
            self.cell.pin(net, p0, y0, p1, y1)

    def _risers(self, index, x, item):
        if item.n and item.n == item.p and item.n not in self.segments:
            self._join(x, self.pads[(index, "n")], self.pads[(index, "p")], item.n, ends=("y", "y"))
            return
        for kind in ("n", "p"):
            net = getattr(item, kind)
            if net is None or net in ("VSS", "VDD") or net in self.bare:
                continue
            self._join(x, self.pads[(index, kind)], self._track(net), net)

    def _join(self, x, ya, yb, net, ends=("y", "x")):
        """Metal1 from ya to yb at x where it is clear, else Via1 at both ends and Metal2.

        ends gives the long direction of each Via1 landing: y on a contact strip, x on a track.
        """
        y0, y1 = sorted((ya, yb))
        rect = (x - M1_W / 2, x + M1_W / 2, y0, y1, net)
        if self._clear(rect, self.m1 + self.held, M1_SPACE):
            self.m1.append(rect)
            return
        self._via(x, ya, net, along=ends[0])
        self._via(x, yb, net, along=ends[1])
        self.m2.append((x - M2_W / 2, x + M2_W / 2, y0 - LANDING / 2, y1 + LANDING / 2, net))

    def _via(self, x, y, net, along):
        """Via1 with its Metal1 landing long along x (on a track) or y (on a contact strip)."""
        if along == "x":
            landing = (x - LANDING / 2, x + LANDING / 2, y - TRACK_W / 2, y + TRACK_W / 2, net)
        else:
            landing = (x - PAD_LANDING_W / 2, x + PAD_LANDING_W / 2, y - LANDING / 2, y + LANDING / 2, net)
        if not self._clear(landing, self.m1 + self.held, M1_SPACE):
            self.problems.append(f"row {self.row}: no room for a Via1 of {net} at ({x}, {y})")
        self.cell.box("Via1", x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2)
        self.m1.append(landing)

    def column_point(self, net):
        """Where a Metal2 column lands in this row: on the slot of its net at x, on the contact
        nearest the rail, or else on the net's track."""
        x = self.spec.rise[net]
        if net in self.columns:
            y, along = self.pads[self.columns[net]], "y"
        elif net in self.segments:
            y, along = self._track(net), "x"
        else:
            raise RowError(f"row {self.row}: the column of {net} at x {x} finds neither a slot nor a track of {net}")
        self._via(x, y, net, along)
        return y

    def check_bridge(self, net, x0, x1):
        """A bridge lies inside a PMOS slot of its net and keeps Gat.d from every gate."""
        edge = CONT / 2 + ACT_CONT
        for x, item in self.xs:
            if isinstance(item, Gate) and item.p is not None:
                half = item.length / 2
                if x1 + POLY_ACT > x - half + 1e-9 and x0 - POLY_ACT < x + half - 1e-9:
                    raise RowError(f"row {self.row}: the bridge of {net} at x {x0}..{x1} comes within "
                                   f"{POLY_ACT} of the gate end at x {x} (Gat.d)")
        for x, item in self.xs:
            if isinstance(item, Slot) and item.p == net and x - edge - 1e-9 <= x0 and x1 <= x + edge + 1e-9:
                return
        raise RowError(f"row {self.row}: the bridge of {net} at x {x0}..{x1} finds no PMOS slot of {net} around it")

    def column_gate(self, net, x):
        """The gate of this row that the poly column of a net at x runs into, or None where the
        column lands on the net's track."""
        for gx, item in self.xs:
            if isinstance(item, Gate) and abs(gx - x) < 1e-6:
                if item.p != net:
                    raise RowError(f"row {self.row}: the poly column of {net} at x {x} runs into the PMOS gate of {item.p}")
                return item
        return None

    def _fed(self, x, gate, kind):
        """A gate that takes its net from a poly column alone, with no track of the net in the row."""
        net = getattr(gate, kind)
        if net in self.spec.tracks:
            return False
        if not any(name == net and abs(at - x) < 1e-6 for name, at in poly_columns(self.spec)):
            return False
        return kind == "p" or gate.p == net

    def column_end(self, net, x):
        """y where the poly column of a net at x ends in this row: the rail side of its PMOS gate,
        or its contact on the net's track."""
        gate = self.column_gate(net, x)
        if gate is None:
            return self.poly_contact(net, x)
        return self._device_span("p", gate.wp)[1 if self.row == 0 else 0]

    def _column_pad(self, net, x):
        """x of the contact of a poly column on the net's track, shifted along the track where a
        neighbouring diffusion or the cell side leaves the pad no room on the column's centre."""
        y = self._track(net)
        active = self.cell.region("Activ")
        band = self.cell.probe((x - 1.0, x + 1.0, y - PAD / 2, y + PAD / 2), POLY_ACT)
        left, right = x - 1.0, x + 1.0
        for box in (active & band).each():
            b = box.bbox()
            x0, x1 = b.left * DBU, b.right * DBU
            if x1 <= x:
                left = max(left, x1)
            elif x0 >= x:
                right = min(right, x0)
            else:
                raise RowError(f"row {self.row}: the poly column of {net} at x {x} crosses Activ")
        low = max(left + POLY_CONT_ACT + CONT / 2, left + POLY_ACT + PAD / 2, x + GATE_L / 2 - PAD / 2,
                  EDGE_POLY + PAD / 2)
        high = min(right - POLY_CONT_ACT - CONT / 2, right - POLY_ACT - PAD / 2, x - GATE_L / 2 + PAD / 2,
                   self.cell.width - EDGE_POLY - PAD / 2)
        if low > high + 1e-9:
            raise RowError(f"row {self.row}: no room for the contact of the poly column of {net} at x {x}")
        return snap(min(max(x, low), high))

    def poly_contact(self, net, x):
        """The contact of a poly column on the net's track."""
        y = self._track(net)
        centre = self._column_pad(net, x)
        pdk.put(self.cell, gate_contact(), centre, _y(self.row, y), self.row)
        land = (centre - CONT_END, centre + CONT_END, y - TRACK_W / 2, y + TRACK_W / 2, net)
        if not self._clear(land, self.m1 + self.held, M1_SPACE):
            self.problems.append(f"row {self.row}: contact of the poly column of {net} at x {x} runs into other Metal1")
        self.m1.append(land)
        return y

    def draw(self):
        for rect in self.m1 + self._notch_fill():
            self.cell.rect("Metal1", rect)

    def _notch_fill(self):
        """Metal1 at landing height between two landings of one net on one track that stand
        closer than M1.b, where the narrower wire between them would leave a notch."""
        landings = {}
        for rect in self.m1:
            x0, x1, y0, y1, net = rect
            if abs((y1 - y0) - TRACK_W) < 1e-6:
                landings.setdefault((net, round((y0 + y1) / 2, 3)), []).append(rect)
        fill = []
        for net, y in sorted(landings):
            rects = sorted(landings[(net, y)])
            for a, b in zip(rects, rects[1:]):
                if 1e-6 < b[0] - a[1] < M1_SPACE - 1e-6:
                    fill.append((a[1], b[0], a[2], a[3], net))
        return fill

    # GATES

    def _gate(self, x, gate):
        half = gate.length / 2
        spans = {"n": self._device_span("n", gate.wn) if gate.n else None,
                 "p": self._device_span("p", gate.wp) if gate.p else None}

        def caps(kind):
            low, high = spans[kind]
            return low - GATE_END, high + GATE_END

        if gate.n and gate.p and gate.n == gate.p:
            ends = caps("n") + caps("p")
            self._stub(x, half, (min(ends), max(ends)), (caps("n"), caps("p")))
            if not self._fed(x, gate, "p"):
                self._gate_contact(x, gate.n)
            return
        stubs = []
        for kind in ("n", "p"):
            net = getattr(gate, kind)
            if net is None:
                continue
            if self._fed(x, gate, kind):
                stubs.append(caps(kind))    # the device's own poly stands there all the same
                continue
            y = self._track(net)
            ends = caps(kind) + (y - PAD / 2, y + PAD / 2)
            stubs.append((min(ends), max(ends)))
            self._stub(x, half, stubs[-1], (caps(kind),))
            self._gate_contact(x, net)
        if len(stubs) == 2 and not stubs_apart(*stubs):
            (a0, a1), (b0, b1) = sorted(stubs)
            self.problems.append(f"row {self.row}: the two gate stubs at x {x} come within {b0 - a1:.3f}")

    def _stub(self, x, half, span, devices):
        """GatPoly of a gate from its devices to its contact, where the MOSFETs have none."""
        poly = self.cell.probe((snap(x - half), snap(x + half), snap(span[0]), snap(span[1])), 0)
        for low, high in devices:
            poly -= self.cell.probe((snap(x - half), snap(x + half), snap(low), snap(high)), 0)
        self.cell.insert("GatPoly", poly)

    def _gate_contact(self, x, net):
        y = self._track(net)
        pad = (x - PAD / 2, x + PAD / 2, y - PAD / 2, y + PAD / 2)
        cont = (x - CONT / 2, x + CONT / 2, y - CONT / 2, y + CONT / 2)
        active = self.cell.region("Activ")
        for box, space, rule in ((pad, POLY_ACT, "Gat.d"), (cont, POLY_CONT_ACT, "Cnt.e")):
            if not (active & self.cell.probe(box, space)).is_empty():
                self.problems.append(f"row {self.row}: gate contact of {net} at x {x} is too near Activ ({rule})")
        pdk.put(self.cell, gate_contact(), x, _y(self.row, y), self.row)
        land = (x - CONT_END, x + CONT_END, y - TRACK_W / 2, y + TRACK_W / 2, net)
        if not self._clear(land, self.m1 + self.held, M1_SPACE):
            self.problems.append(f"row {self.row}: gate contact of {net} at x {x} runs into other Metal1")
        self.m1.append(land)


def build_rows(cell, lower, upper):
    """Draw both rows and the Metal2 of both; returns the two builders."""
    if lower.rise != upper.rise:
        raise RowError(f"the rows rise at different places: {lower.rise} below, {upper.rise} above")
    if lower.poly != upper.poly:
        raise RowError(f"the rows have different poly columns: {lower.poly} below, {upper.poly} above")
    if lower.bridge != upper.bridge:
        raise RowError(f"the rows have different bridges: {lower.bridge} below, {upper.bridge} above")
    _check_bridges(cell, lower.bridge)
    for net, x in poly_columns(lower):
        if not EDGE_POLY + GATE_L / 2 - 1e-9 <= x <= cell.width - EDGE_POLY - GATE_L / 2 + 1e-9:
            raise RowError(f"the poly column of {net} at x {x} comes within {EDGE_POLY} of a cell side")
    builders = [RowBuilder(cell, lower), RowBuilder(cell, upper)]
    for net, (x0, x1) in sorted(lower.bridge.items()):
        for builder in builders:
            builder.check_bridge(net, x0, x1)
    for builder in builders:
        builder.diffusion()
    for builder in builders:
        builder.tracks()
    for net, x in poly_columns(lower):
        ys = sorted(builder.column_end(net, x) for builder in builders)
        column = (x - GATE_L / 2, x + GATE_L / 2, ys[0], ys[1])
        # The devices that the column runs into are its own; only the rest must keep Gat.d.
        near = cell.probe(column, POLY_ACT - 1e-3)
        for builder in builders:
            gate = builder.column_gate(net, x)
            if gate is not None:
                y0, y1 = builder._device_span("p", gate.wp)
                near -= cell.probe((x - 1.0, x + 1.0, y0, y1), 0)
        if not (cell.region("Activ") & near).is_empty():
            raise RowError(f"the poly column of {net} at x {x} comes within {POLY_ACT} of Activ (Gat.d)")
        cell.rect("GatPoly", column)
    m2 = []
    for net, x in sorted(lower.rise.items()):
        ys = sorted(builder.column_point(net) for builder in builders)
        m2.append((x - M2_W / 2, x + M2_W / 2, ys[0] - LANDING / 2, ys[1] + LANDING / 2, net))
    for builder in builders:
        builder.risers()
        m2 += builder.m2
    problems = [p for b in builders for p in b.problems]
    wires = sorted(set(m2))
    for k, a in enumerate(wires):
        for b in wires[k + 1:]:
            if a[4] != b[4] and _rect_gap(a, b) < M2_SPACE - 1e-9:
                problems.append(f"Metal2 of {a[4]} {_fmt(a)} runs into {b[4]} {_fmt(b)}")
    if problems:
        raise RowError("\n".join(sorted(set(problems))))
    for builder in builders:
        builder.draw()
    for rect in wires:
        cell.rect("Metal2", rect)
    for net, (x0, x1) in sorted(lower.bridge.items()):
        y0, y1 = t.PMOS_CHANNEL[1], t.mirror(t.PMOS_CHANNEL[1])
        cell.box("Activ", x0, y0, x1, y1)
        cell.box("pSD", round(x0 - t.PSD_C, 3), y0, round(x1 + t.PSD_C, 3), y1)
    return builders


def _check_bridges(cell, bridges):
    """Bridges inside the cell by half the least pSD hole, and apart by all of it."""
    spans = sorted((x0, x1, net) for net, (x0, x1) in bridges.items())
    for x0, x1, net in spans:
        if x1 - x0 < t.ACT_A - 1e-9:
            raise RowError(f"the bridge of {net} is {x1 - x0:.3f} wide, under the {t.ACT_A} of Act.a")
        if x0 < t.BRIDGE_SIDE - 1e-9 or x1 > cell.width - t.BRIDGE_SIDE + 1e-9:
            raise RowError(f"the bridge of {net} at x {x0}..{x1} comes within {t.BRIDGE_SIDE} of a cell side (pSD.l)")
    for (a0, a1, a), (b0, b1, b) in zip(spans, spans[1:]):
        if b0 - a1 < t.BRIDGE_APART - 1e-9:
            raise RowError(f"the bridges of {a} and {b} are {b0 - a1:.3f} apart, under the {t.BRIDGE_APART} that pSD.l needs")


def row_cell(name, width, lower, upper):
    """A double-height cell of two rows, with its well tie opened for every rail crossing."""
    cell = Cell(name, width)
    frame(cell, skip_well_tie=well_tie_openings(lower))
    build_rows(cell, lower, upper)
    return cell
