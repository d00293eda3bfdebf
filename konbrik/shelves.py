"""Parts placed in shelves and joined by net through local channels, lanes and side channels."""

import collections
import dataclasses
import math

from . import route, tech
from .canvas import Canvas

GAP = 1.0  # between a local channel and the next part
WIRE = 0.3
CHANNEL = 0.6  # part outline to its first local track
LANE_GAP = 0.8  # shelf top to its first lane, and last lane to the next shelf
PORT = 0.6  # length of a port's pin on its side track
FLOOR = 1.2  # shelf bottom to its parts, for the ring taps' wires below them
SHORTEST = math.ceil(round(tech.RULES["Mn.d"] / route.TRACK_WIRE / tech.GRID, 6)) * tech.GRID  # a track of Mn.d alone


@dataclasses.dataclass(frozen=True)
class Part:
    name: str  # instance name
    cell: object
    nets: tuple  # in the cell's port order
    axis: bool = False  # its shelf is placed with this part's centre on x = 0
    space: tuple = ()  # (net, pitch) for nets whose local tracks keep more than the track pitch to their neighbours

    @property
    def track_order(self) -> list:
        return apart(list(dict.fromkeys(self.nets)), dict(self.space))

    @property
    def net_of(self) -> dict:
        return dict(zip(self.cell.ports, self.nets))


def outline(canvas: Canvas, cell):
    return cell.drawn_in(canvas.layout, canvas.kit).dbbox()


def local_tracks(part: Part, start: float) -> dict:
    return spaced(part.track_order, dict(part.space), start)


def footprint(canvas: Canvas, part: Part) -> float:
    """Width of a part with its local channel and the gap after it."""
    return outline(canvas, part.cell).width() + CHANNEL + max(local_tracks(part, 0.0).values()) + route.TRACK + GAP


def pack(canvas: Canvas, parts: list, width: float) -> list[list]:
    """Parts in order, as shelves no wider than width; a part wider than width stands alone."""
    shelves, current, used = [], [], 0.0
    for part in parts:
        size = footprint(canvas, part)
        if current and used + size > width:
            shelves.append(current)
            current, used = [], 0.0
        current.append(part)
        used += size
    if current:
        shelves.append(current)
    return shelves


def tap(canvas: Canvas, pin, floor: float, x: float) -> tuple:
    """A ring's Metal1 pin down on Metal2 to the floor below its part, then across to x.

    A wire across from the pin itself would run along the ring, over the Metal2 that leaves the ring
    from inside (an HbtPair's bases do).
    """
    xp, yp = (tech.snap(value) for value in pin.centre)
    route.via(canvas, xp, yp, "Metal1", route.ACROSS)
    route.vwire(canvas, route.ACROSS, xp, yp, floor, WIRE)
    route.hwire(canvas, route.ACROSS, xp - WIRE / 2, x, floor, WIRE)
    return tech.snap(x), floor


def pack_around(canvas: Canvas, anchor: Part, left: list, right: list, rest: list, width: float) -> tuple[list, list]:
    """A shelf with anchor on the axis between left and right, filled from rest while it stays within width / 2
    of the axis on both sides; returns the shelf and the parts of rest that did not fit, in their order."""
    half = width / 2
    core = outline(canvas, anchor.cell).width() / 2
    used_left = core + sum(footprint(canvas, part) for part in left)
    used_right = footprint(canvas, anchor) - core + sum(footprint(canvas, part) for part in right)
    left, right, remaining = list(left), list(right), []
    for part in rest:
        size = footprint(canvas, part)
        if used_right + size - GAP <= half:
            right.append(part)
            used_right += size
        elif used_left + size <= half:
            left.insert(0, part)
            used_left += size
        else:
            remaining.append(part)
    return left + [dataclasses.replace(anchor, axis=True)] + right, remaining


def apart(names: list, space: dict) -> list:
    """The names in order, those with a pitch of their own last, the widest pitch at the end."""
    return [name for name in names if name not in space] + sorted((name for name in names if name in space), key=lambda name: space[name])


def spaced(names: list, space: dict, start: float) -> dict:
    """Positions from start, each the larger of the track pitch and both neighbours' own pitch from the one before."""
    found, at, before = {}, start, None
    for name in names:
        if before is not None:
            at += max(route.TRACK, space.get(name, 0.0), space.get(before, 0.0))
        found[name] = tech.snap(at)
        before = name
    return found


def draw_shelves(canvas: Canvas, shelves: list[list], ports: tuple, left: tuple = (), space: dict | None = None) -> dict:
    """Places the shelves bottom up, each centred on x = 0 or on its axis part, and joins every net; returns the placed parts by name.

    Each part's pins go across on Metal2 to local Metal3 tracks at its right, which rise to Metal2 lanes
    above the shelf. A net whose lanes or pins lie in more than one shelf, or that is a port, takes a
    Metal3 track in a side channel: on the left for the nets in left, on the right for the others.
    A net with one local track in a shelf and no side track takes no lane there, and its track only
    joins its own pins.
    Ports are labelled on their side tracks. The lanes and side tracks of the nets in space keep their own
    pitch to their neighbours, so that sensitive nets couple little to others along their length.
    """
    space = space or {}
    for shelf in shelves:
        for part in shelf:
            if len(part.nets) != len(part.cell.ports):
                raise ValueError(f"part {part.name} gives {len(part.nets)} nets for the ports {' '.join(part.cell.ports)}")
    starts = []
    for shelf in shelves:
        width = sum(footprint(canvas, part) for part in shelf) - GAP
        anchors = [index for index, part in enumerate(shelf) if part.axis]
        if len(anchors) > 1:
            raise ValueError(f"a shelf has {len(anchors)} parts on the axis: {' '.join(shelf[index].name for index in anchors)}")
        if anchors:
            before = sum(footprint(canvas, part) for part in shelf[:anchors[0]])
            start = -before - outline(canvas, shelf[anchors[0]].cell).width() / 2
        else:
            start = -width / 2
        starts.append((tech.snap(start), tech.snap(start + width)))
    half = max(max(-start, end) for start, end in starts)
    shelves_of = collections.Counter(net for shelf in shelves for net in {net for part in shelf for net in part.nets})
    shared = {net for net, count in shelves_of.items() if count > 1}

    placed = {}
    lanes = {}  # net: [(lane y, x of each local track)]
    y = 0.0
    for shelf, (start, _) in zip(shelves, starts):
        x = start
        tracks_here = []  # (net, x, lowest pin y)
        top = y
        for part in shelf:
            item = canvas.place(part.cell, x, tech.snap(y + FLOOR))
            placed[part.name] = item
            top = max(top, item.outline.top)
            xs = local_tracks(part, tech.snap(item.outline.right + CHANNEL))
            lowest = {}
            taps = [pin for pin in item.pins if pin.layer == "Metal1"]
            if len(taps) > 1:
                raise ValueError(f"part {part.name} has {len(taps)} Metal1 pins, and its floor takes one")
            for pin in item.pins:
                net = part.net_of.get(pin.name)
                if net is None:
                    raise ValueError(f"part {part.name} has a pin {pin.name} that is none of its ports")
                if pin.layer == "Metal1":
                    end, level = tap(canvas, pin, tech.snap(y + FLOOR / 2), xs[net])
                else:
                    end, level = route.across(canvas, pin, xs[net])
                route.via(canvas, end, level, route.ACROSS, route.ALONG)
                lowest[net] = min(lowest.get(net, level), level)
                tracks_here.append((net, xs[net], level))
            x = tech.snap(max(xs.values()) + GAP + route.TRACK)
            missing = set(part.net_of.values()) - set(lowest)
            if missing:
                raise ValueError(f"part {part.name} has no pin for {' '.join(sorted(missing))}")

        # lanes
        spans = {}
        for net, xt, level in tracks_here:
            low, high, xs_net = spans.get(net, (level, level, set()))
            spans[net] = (min(low, level), max(high, level), xs_net | {xt})
        alone = [net for net, (_, _, xs_net) in spans.items() if len(xs_net) == 1 and net not in shared and net not in ports]
        # A lone pin's via pad is under Mn.d on its own, so its track keeps a length that meets it.
        for net in alone:
            low, high, xs_net = spans[net]
            route.vwire(canvas, route.ALONG, min(xs_net), low, max(high, tech.snap(low + SHORTEST)), route.TRACK_WIRE)
        order = apart([net for net in spans if net not in alone], space)
        levels = spaced(order, space, tech.snap(top + LANE_GAP))
        for net in order:
            lane = levels[net]
            low, _, xs_net = spans[net]
            for xt in xs_net:
                route.vwire(canvas, route.ALONG, xt, low, lane, route.TRACK_WIRE)
                route.via(canvas, xt, lane, route.ACROSS, route.ALONG)
            lanes.setdefault(net, []).append((lane, sorted(xs_net)))
        y = tech.snap(max(levels.values(), default=top) + LANE_GAP + 1.0)

    # side channels
    sided = [net for net in lanes if net in shared or net in ports]
    for net in ports:
        if net not in lanes:
            raise ValueError(f"port {net} has no pin in any part")
    on_left = [net for net in sided if net in left]
    on_right = [net for net in sided if net not in left]
    edge = route.tracks(half + CHANNEL + 1.0, 1)[0]
    right_x = spaced(apart(on_right, space), space, edge)
    left_x = {net: -x for net, x in spaced(apart(on_left, space), space, edge).items()}
    side_x = right_x | left_x
    for net, found in lanes.items():
        for lane, xs_net in found:
            ends = xs_net + ([side_x[net]] if net in side_x else [])
            if len(ends) > 1:
                route.hwire(canvas, route.ACROSS, min(ends), max(ends), lane, route.TRACK_WIRE)
        if net in side_x:
            levels = [lane for lane, _ in found]
            xt = side_x[net]
            for lane in levels:
                route.via(canvas, xt, lane, route.ACROSS, route.ALONG)
            bottom, top = min(levels), max(levels)
            if top - bottom < PORT:
                top = tech.snap(bottom + PORT)
            route.vwire(canvas, route.ALONG, xt, bottom, top, route.TRACK_WIRE)
            if net in ports:
                route.label(canvas, net, route.ALONG, xt - route.TRACK_WIRE / 2, top - PORT, xt + route.TRACK_WIRE / 2, top)
    return placed
