import math
from dataclasses import dataclass
from numbers import Real

import gdstk

from .template import TEMPLATE

DECIMALS = 3
TOLERANCE = 1e-6
SIDES = ("bottom", "top")


class RouteError(Exception):
    pass


class NetError(RouteError):
    """A net list that no placement can route: a port with no pin, or a net with a single pin."""


@dataclass(frozen=True)
class Pin:
    net: str
    x: float
    side: str
    y: float


@dataclass(frozen=True)
class Channel:
    tracks: tuple[float, ...]
    x_min: float
    x_max: float
    keepout: tuple[tuple[float, float], ...] = ()


@dataclass(frozen=True)
class Trunk:
    net: str
    y: float
    x0: float
    x1: float


@dataclass(frozen=True)
class Branch:
    net: str
    x: float
    y0: float
    y1: float


@dataclass(frozen=True)
class Dimensions:
    grid: float
    via: float
    via_space: float
    landing: float
    trunk_width: float
    trunk_end: float
    trunk_length: float
    trunk_space: float
    branch_width: float
    branch_end: float
    branch_length: float
    branch_space: float

    @property
    def pin_pitch(self):
        return self.branch_width + self.branch_space

    @property
    def via_pitch(self):
        return self.via + self.via_space

    @property
    def keepout_clearance(self):
        return self.branch_space + self.branch_width / 2


@dataclass(frozen=True)
class Bridge:
    """Metal2 across the trunk between branches of one net that stand too close for a Via1 each."""

    net: str
    y: float
    x0: float
    x1: float


@dataclass(frozen=True)
class NetShapes:
    net: str
    pins: tuple
    trunk: Trunk
    branches: tuple
    vias: tuple
    bridges: tuple = ()


@dataclass(frozen=True)
class Routing:
    trunks: tuple
    branches: tuple
    vias: tuple
    track_of: dict
    bridges: tuple = ()

    def draw(self, cell, rules):
        size = dimensions(rules)
        metal1, via1, metal2 = (
            rules.layer(name) for name in ("Metal1.drawing", "Via1.drawing", "Metal2.drawing")
        )
        for trunk in self.trunks:
            add_box(cell, trunk_box(trunk, size), metal1)
        for branch in self.branches:
            add_box(cell, branch_box(branch, size), metal2)
        for bridge in self.bridges:
            add_box(cell, bridge_box(bridge, size), metal2)
        for _, x, y in self.vias:
            add_box(cell, via_box(x, y, size), via1)


def add_box(cell, box, layer):
    x0, y0, x1, y1 = box
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def fixed(value):
    # no negative zero
    return round(value, DECIMALS) + 0.0


def snap(value, grid):
    return fixed(round(value / grid) * grid)


def snap_up(value, grid):
    return fixed(math.ceil(value / grid - TOLERANCE) * grid)


def snap_down(value, grid):
    return fixed(math.floor(value / grid + TOLERANCE) * grid)


def even_width(width, grid):
    # Widths are rounded up to two grid steps so that a shape centred on the
    # grid keeps its edges on the grid.
    return fixed(snap_up(width / 2, grid) * 2)


def dimensions(rules):
    grid = rules.grid
    via = rules("V1.a")
    trunk_width = even_width(max(via + 2 * rules("V1.c"), rules("M1.a")), grid)
    branch_width = even_width(max(via + 2 * rules("Vn.c"), rules("Mn.a")), grid)
    return Dimensions(
        grid=grid,
        via=via,
        via_space=rules("V1.b"),
        landing=fixed(via + 2 * rules("V1.c")),
        trunk_width=trunk_width,
        trunk_end=snap_up(via / 2 + rules("V1.c1"), grid),
        trunk_length=snap_up(rules("M1.d") / trunk_width, grid),
        trunk_space=rules("M1.b"),
        branch_width=branch_width,
        branch_end=snap_up(via / 2 + rules("Vn.c1"), grid),
        branch_length=snap_up(rules("Mn.d") / branch_width, grid),
        branch_space=rules("Mn.b"),
    )


def trunk_box(trunk, size):
    half = size.trunk_width / 2
    return trunk.x0, fixed(trunk.y - half), trunk.x1, fixed(trunk.y + half)


def branch_box(branch, size):
    half = size.branch_width / 2
    return fixed(branch.x - half), branch.y0, fixed(branch.x + half), branch.y1


def bridge_box(bridge, size):
    """As tall as the branch ends around the trunk, so that no notch stays between the joined branches."""
    half_width = size.branch_width / 2
    half_height = max(half_width, size.branch_end)
    return fixed(bridge.x0 - half_width), fixed(bridge.y - half_height), fixed(bridge.x1 + half_width), fixed(bridge.y + half_height)


def via_box(x, y, size):
    half = size.via / 2
    return fixed(x - half), fixed(y - half), fixed(x + half), fixed(y + half)


def landing_box(pin, size):
    half = size.landing / 2
    return fixed(pin.x - half), fixed(pin.y - half), fixed(pin.x + half), fixed(pin.y + half)


def describe(box):
    return f"{box[0]:.3f},{box[1]:.3f}..{box[2]:.3f},{box[3]:.3f}"


def read_number(value, what):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise RouteError(f"{what} is not a number: {value!r}")
    if not math.isfinite(value):
        raise RouteError(f"{what} is not finite: {value!r}")
    return float(value)


def read_channel(channel, size):
    if not isinstance(channel, Channel):
        raise RouteError(f"the channel must be a Channel, not {channel!r}")
    if isinstance(channel.tracks, (str, bytes)) or not isinstance(channel.tracks, (tuple, list)):
        raise RouteError(f"the channel tracks must be a tuple of y values, not {channel.tracks!r}")
    if not channel.tracks:
        raise RouteError("the channel has no tracks")
    tracks = tuple(snap(read_number(y, f"channel track {index}"), size.grid) for index, y in enumerate(channel.tracks))
    for lower, upper in zip(tracks, tracks[1:]):
        if upper <= lower:
            raise RouteError(f"the channel tracks are not ascending: {lower:.3f} then {upper:.3f}")
    x_min = snap_up(read_number(channel.x_min, "channel x_min"), size.grid)
    x_max = snap_down(read_number(channel.x_max, "channel x_max"), size.grid)
    if x_min >= x_max:
        raise RouteError(f"the channel x_min {channel.x_min} is not below its x_max {channel.x_max}")

    # cell metal2 keepout
    keepout = []
    for entry in channel.keepout:
        if isinstance(entry, (str, bytes)) or not isinstance(entry, (tuple, list)) or len(entry) != 2:
            raise RouteError(f"a keepout must be an (x0, x1) pair, not {entry!r}")
        x0, x1 = (read_number(value, "keepout x") for value in entry)
        if x0 >= x1:
            raise RouteError(f"the keepout {x0}..{x1} is empty or reversed")
        keepout.append((snap_down(x0, size.grid), snap_up(x1, size.grid)))
    return Channel(tracks, x_min, x_max, tuple(sorted(keepout)))


def read_pins(pins, channel, size):
    if isinstance(pins, (str, bytes)):
        raise RouteError(f"the pins must be a collection of Pin, not the string {pins!r}")
    try:
        pins = list(pins)
    except TypeError:
        raise RouteError(f"the pins must be a collection of Pin, not {pins!r}") from None

    result = []
    seen = set()
    for pin in pins:
        if not isinstance(pin, Pin):
            raise RouteError(f"{pin!r} is not a Pin")
        if not isinstance(pin.net, str):
            raise RouteError(f"the net of {pin!r} is not a string")
        if not pin.net.strip():
            raise RouteError(f"{pin!r} has an empty net name")
        if pin.side not in SIDES:
            raise RouteError(f"the side of {pin!r} is neither bottom nor top")
        x = snap(read_number(pin.x, f"x of a pin of net {pin.net}"), size.grid)
        y = snap(read_number(pin.y, f"y of a pin of net {pin.net}"), size.grid)
        snapped = Pin(pin.net, x, pin.side, y)
        if snapped in seen:
            raise RouteError(f"net {pin.net} has the {pin.side} pin at x={x:.3f}, y={y:.3f} twice")
        seen.add(snapped)

        # place in the channel
        if not channel.x_min <= x <= channel.x_max:
            raise RouteError(
                f"the {pin.side} pin of net {pin.net} at x={x:.3f} lies outside the channel "
                f"{channel.x_min:.3f}..{channel.x_max:.3f}"
            )
        if pin.side == "bottom" and y >= channel.tracks[0]:
            raise RouteError(
                f"the bottom pin of net {pin.net} at y={y:.3f} is not below the lowest track {channel.tracks[0]:.3f}"
            )
        if pin.side == "top" and y <= channel.tracks[-1]:
            raise RouteError(
                f"the top pin of net {pin.net} at y={y:.3f} is not above the highest track {channel.tracks[-1]:.3f}"
            )
        for x0, x1 in channel.keepout:
            clearance = size.keepout_clearance
            if x0 - clearance + TOLERANCE < x < x1 + clearance - TOLERANCE:
                raise RouteError(
                    f"the {pin.side} pin of net {pin.net} at x={x:.3f} is closer than {clearance:.3f} "
                    f"(Mn.b and half a branch) to the cell's Metal2 at {x0:.3f}..{x1:.3f}"
                )
        result.append(snapped)
    return sorted(result, key=lambda pin: (pin.x, pin.net, pin.side, pin.y))


def read_ports(ports):
    if isinstance(ports, (str, bytes)):
        raise RouteError(f"the ports must be a collection of net names, not the string {ports!r}")
    try:
        ports = list(ports)
    except TypeError:
        raise RouteError(f"the ports must be a collection of net names, not {ports!r}") from None
    for port in ports:
        if not isinstance(port, str) or not port.strip():
            raise RouteError(f"the port {port!r} is not a net name")
    return frozenset(ports)


def group_nets(pins, ports):
    nets = {}
    for pin in pins:
        nets.setdefault(pin.net, []).append(pin)
    missing = sorted(ports - set(nets))
    if missing:
        raise NetError(f"port net {', '.join(missing)} has no pin")
    for net, net_pins in nets.items():
        if len(net_pins) < 2 and net not in ports:
            raise NetError(f"net {net} has a single pin and is not a port")
    return {net: tuple(nets[net]) for net in sorted(nets)}


def check_pin_spacing(nets, size):
    for side in SIDES:
        side_pins = sorted(
            (pin for net_pins in nets.values() for pin in net_pins if pin.side == side),
            key=lambda pin: (pin.x, pin.net),
        )
        for index, first in enumerate(side_pins):
            for second in side_pins[index + 1:]:
                if second.x - first.x >= size.pin_pitch - TOLERANCE:
                    break
                if second.net != first.net:
                    raise RouteError(
                        f"the {side} pins of nets {first.net} at x={first.x:.3f} and {second.net} at "
                        f"x={second.x:.3f} are closer than {size.pin_pitch:.3f} (branch width and Mn.b)"
                    )


def trunk_extent(net, net_pins, port, channel, size, template=TEMPLATE):
    xs = [pin.x for pin in net_pins]
    x0 = fixed(min(xs) - size.trunk_end)
    x1 = fixed(max(xs) + size.trunk_end)
    if x0 < channel.x_min - TOLERANCE or x1 > channel.x_max + TOLERANCE:
        raise RouteError(
            f"the trunk of net {net} at {x0:.3f}..{x1:.3f} would leave the channel "
            f"{channel.x_min:.3f}..{channel.x_max:.3f}"
        )

    # minimum area
    shortfall = size.trunk_length - (x1 - x0)
    if shortfall > TOLERANCE:
        grow = snap_up(shortfall / 2, size.grid)
        x0, x1 = fixed(x0 - grow), fixed(x1 + grow)
        if x0 < channel.x_min:
            x0, x1 = channel.x_min, fixed(x1 + channel.x_min - x0)
        if x1 > channel.x_max:
            x0, x1 = fixed(x0 - (x1 - channel.x_max)), channel.x_max
        if x0 < channel.x_min - TOLERANCE:
            raise RouteError(f"the channel is too narrow for the minimum-area trunk of net {net}")

    if port:
        x0, x1 = port_extent(net, x0, x1, channel, size, template.m2_offset, template.site_width)
    return x0, x1


def port_extent(net, x0, x1, channel, size, offset, pitch):
    """The trunk of a port widened, as little as it can be, to offer Via1 landings on two Metal2 tracks."""
    def landing(k):
        centre = offset + k * pitch
        return fixed(centre - size.trunk_end), fixed(centre + size.trunk_end)

    first = math.ceil((channel.x_min + size.trunk_end - offset) / pitch - TOLERANCE)
    last = math.floor((channel.x_max - size.trunk_end - offset) / pitch + TOLERANCE)
    covered = [
        k for k in range(first, last + 1)
        if landing(k)[0] >= x0 - TOLERANCE and landing(k)[1] <= x1 + TOLERANCE
    ]
    if len(covered) >= 2:
        return x0, x1

    # nearest pair of landings
    choices = []
    for k in range(first, last):
        extent = (min(x0, landing(k)[0]), max(x1, landing(k + 1)[1]))
        choices.append((fixed(extent[1] - extent[0]), k, extent))
    if not choices:
        raise RouteError(
            f"the trunk of port net {net} cannot cover two Metal2 routing tracks "
            f"(x = {offset} + {pitch}k) within the channel {channel.x_min:.3f}..{channel.x_max:.3f}"
        )
    return min(choices)[2]


def vertical_constraints(nets, size):
    above = {net: set() for net in nets}
    pins = [pin for net_pins in nets.values() for pin in net_pins]
    for top in pins:
        if top.side != "top":
            continue
        for bottom in pins:
            if bottom.side == "bottom" and bottom.net != top.net and abs(bottom.x - top.x) < size.pin_pitch - TOLERANCE:
                above[bottom.net].add(top.net)
    return above


def check_cycles(above):
    state = {}

    def visit(net, path):
        state[net] = "open"
        path.append(net)
        for upper in sorted(above[net]):
            if state.get(upper) == "open":
                cycle = path[path.index(upper):]
                order = " above ".join(reversed(cycle + [upper]))
                raise RouteError(
                    f"nets {', '.join(sorted(cycle))} form a cyclic vertical constraint ({order}); "
                    f"the router makes no doglegs"
                )
            if upper not in state:
                visit(upper, path)
        path.pop()
        state[net] = "closed"

    for net in sorted(above):
        if net not in state:
            visit(net, [])


def branch_for(pin, y, size):
    y0 = fixed(min(pin.y, y) - size.branch_end)
    y1 = fixed(max(pin.y, y) + size.branch_end)
    shortfall = size.branch_length - (y1 - y0)
    if shortfall > TOLERANCE:
        grow = snap_up(shortfall / 2, size.grid)
        y0, y1 = fixed(y0 - grow), fixed(y1 + grow)
    return Branch(pin.net, pin.x, y0, y1)


def merge_branches(branches):
    merged = []
    for branch in sorted(branches, key=lambda branch: (branch.x, branch.y0, branch.y1)):
        last = merged[-1] if merged else None
        if last and last.x == branch.x and branch.y0 <= last.y1:
            merged[-1] = Branch(last.net, last.x, last.y0, max(last.y1, branch.y1))
        else:
            merged.append(branch)
    return merged


def clusters(xs, size):
    """Runs of branch positions closer than two Via1 may stand on a trunk."""
    groups = []
    for x in sorted(set(xs)):
        if groups and x - groups[-1][-1] < size.via_pitch - TOLERANCE:
            groups[-1].append(x)
        else:
            groups.append([x])
    return groups


def net_shapes(net, net_pins, extent, y, size):
    branches = merge_branches(branch_for(pin, y, size) for pin in net_pins)
    groups = clusters([pin.x for pin in net_pins], size)
    vias = {(group[0], y) for group in groups} | {(pin.x, pin.y) for pin in net_pins}
    bridges = tuple(Bridge(net, y, group[0], group[-1]) for group in groups if len(group) > 1)
    return NetShapes(net, net_pins, Trunk(net, y, *extent), tuple(branches), tuple(sorted(vias)), bridges)


def spacing_conflict(layer, rule, space, first, second, names, same_net=False):
    # most pairs stand far apart, and rounding cannot bring them under the space
    raw = max(first[0] - second[2], second[0] - first[2], first[1] - second[3], second[1] - first[3])
    if raw > space + 0.01:
        return None
    distance = fixed(raw)
    if distance >= space - TOLERANCE or (same_net and distance <= TOLERANCE):
        return None
    return (
        f"{layer} of net {names[0]} at {describe(first)} and of net {names[1]} at {describe(second)} "
        f"are {max(distance, 0.0):.3f} apart, below {rule} {space:.3f}"
    )


def own_conflict(shapes, size):
    names = (shapes.net, shapes.net)
    joined = [(bridge.x0, bridge.x1) for bridge in shapes.bridges]
    for index, first in enumerate(shapes.branches):
        for second in shapes.branches[index + 1:]:
            if any(low <= first.x <= high and low <= second.x <= high for low, high in joined):
                continue
            conflict = spacing_conflict("Metal2", "Mn.b", size.branch_space, branch_box(first, size),
                                        branch_box(second, size), names, same_net=True)
            if conflict:
                return conflict
    vias = [via_box(x, y, size) for x, y in shapes.vias]
    for index, first in enumerate(vias):
        for second in vias[index + 1:]:
            conflict = spacing_conflict("Via1", "V1.b", size.via_space, first, second, names)
            if conflict:
                return conflict
    return None


def shared_conflict(shapes, other, size):
    names = (shapes.net, other.net)
    for layer, rule, space, first, second in shared_pairs(shapes, other, size):
        conflict = spacing_conflict(layer, rule, space, first, second, names)
        if conflict:
            return conflict
    return None


def shared_pairs(shapes, other, size):
    """The shapes of two nets to hold apart, in the order in which a conflict is reported.

    The pairs are made one at a time, since the router asks this for every pair of nets on every
    track it tries and most calls end at the first pair.
    """
    trunk = trunk_box(shapes.trunk, size)
    other_trunk = trunk_box(other.trunk, size)
    yield ("Metal1", "M1.b", size.trunk_space, trunk, other_trunk)
    for pin in other.pins:
        yield ("Metal1", "M1.b", size.trunk_space, trunk, landing_box(pin, size))
    for pin in shapes.pins:
        yield ("Metal1", "M1.b", size.trunk_space, landing_box(pin, size), other_trunk)
    metal2 = [branch_box(branch, size) for branch in shapes.branches] + [bridge_box(bridge, size) for bridge in shapes.bridges]
    other_metal2 = [branch_box(branch, size) for branch in other.branches] + [bridge_box(bridge, size) for bridge in other.bridges]
    for first in metal2:
        for second in other_metal2:
            yield ("Metal2", "Mn.b", size.branch_space, first, second)
    other_vias = [via_box(*second, size) for second in other.vias]
    for first in shapes.vias:
        box = via_box(*first, size)
        for second in other_vias:
            yield ("Via1", "V1.b", size.via_space, box, second)


def find_conflict(shapes, placed, size):
    conflict = own_conflict(shapes, size)
    for other in placed.values():
        if conflict:
            break
        if other.net != shapes.net:
            conflict = shared_conflict(shapes, other, size)
    return conflict


def settle(nets, extents, placed, track_of, channel, size):
    # A net with pins on one side only moves toward that side, which shortens
    # its branches and never works against a vertical constraint.
    for net, net_pins in nets.items():
        sides = {pin.side for pin in net_pins}
        if sides == {"bottom"}:
            candidates = range(track_of[net])
        elif sides == {"top"}:
            candidates = range(len(channel.tracks) - 1, track_of[net], -1)
        else:
            continue
        for index in candidates:
            shapes = net_shapes(net, net_pins, extents[net], channel.tracks[index], size)
            if not find_conflict(shapes, placed, size):
                placed[net] = shapes
                track_of[net] = index
                break


def assign_tracks(nets, extents, above, channel, size):
    placed = {}
    track_of = {}
    reasons = {}

    # constrained left edge, top down
    for index in reversed(range(len(channel.tracks))):
        y = channel.tracks[index]
        ready = [net for net in nets if net not in placed and above[net].issubset(placed)]
        ready.sort(key=lambda net: (extents[net][0], net))
        for net in ready:
            shapes = net_shapes(net, nets[net], extents[net], y, size)
            conflict = find_conflict(shapes, placed, size)
            if conflict:
                reasons[net] = f"on track {index} at y={y:.3f}, {conflict}"
                continue
            placed[net] = shapes
            track_of[net] = index

    unplaced = [net for net in nets if net not in placed]
    if unplaced:
        details = []
        for net in unplaced:
            waiting = sorted(upper for upper in above[net] if upper not in placed)
            if waiting:
                details.append(f"{net} needs {', '.join(waiting)} above it")
            else:
                details.append(f"{net} {reasons.get(net, 'has no track left below the nets above it')}")
        raise RouteError(
            f"channel overflow: {len(unplaced)} of {len(nets)} nets do not fit on the "
            f"{len(channel.tracks)} tracks ({'; '.join(details)})"
        )

    settle(nets, extents, placed, track_of, channel, size)
    return placed, track_of


def route(pins, channel, rules, ports=()):
    # read the net list
    size = dimensions(rules)
    channel = read_channel(channel, size)
    pins = read_pins(pins, channel, size)
    ports = read_ports(ports)
    nets = group_nets(pins, ports)
    check_pin_spacing(nets, size)

    # trunks and constraints
    extents = {net: trunk_extent(net, net_pins, net in ports, channel, size) for net, net_pins in nets.items()}
    above = vertical_constraints(nets, size)
    check_cycles(above)
    placed, track_of = assign_tracks(nets, extents, above, channel, size)

    # shapes in x order
    shapes = placed.values()
    trunks = sorted((item.trunk for item in shapes), key=lambda trunk: (trunk.x0, trunk.y, trunk.net))
    branches = sorted(
        (branch for item in shapes for branch in item.branches),
        key=lambda branch: (branch.x, branch.y0, branch.net),
    )
    vias = sorted(((item.net, x, y) for item in shapes for x, y in item.vias), key=lambda via: (via[1], via[2], via[0]))
    bridges = sorted((bridge for item in shapes for bridge in item.bridges), key=lambda bridge: (bridge.x0, bridge.y))
    return Routing(tuple(trunks), tuple(branches), tuple(vias), dict(sorted(track_of.items())), tuple(bridges))
