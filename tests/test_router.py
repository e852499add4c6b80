import itertools
import math
import random
from pathlib import Path

import gdstk
import pytest

from wevolt import build
from wevolt.router import (Branch, Channel, NetError, Pin, RouteError, Routing, Trunk, bridge_box, dimensions,
                           net_shapes, port_extent, read_channel, route, shared_conflict)
from wevolt.rules import kit_rules
from wevolt.schematic import read
from wevolt.template import TEMPLATE

CELLS = Path(__file__).resolve().parents[1] / "cells"
UP = "wevolt_upshift_1"
TRACKS = (2.94, 3.36, 3.78, 4.20, 4.62, 5.04)
BOTTOM = 2.2
TOP = 5.9


@pytest.fixture(scope="module")
def rules():
    return kit_rules()


def channel(tracks=TRACKS, x_min=0.09, x_max=12.0, keepout=()):
    return Channel(tracks, x_min, x_max, keepout)


def bottom(net, x, y=BOTTOM):
    return Pin(net, x, "bottom", y)


def top(net, x, y=TOP):
    return Pin(net, x, "top", y)


def pin_pitch(rules):
    return rules("Mn.a") + rules("Mn.b")


def interleaved():
    return [
        top("a", 0.6), bottom("a", 2.4),
        bottom("b", 0.6), top("b", 3.0),
        bottom("c", 3.2), top("c", 7.6),
        bottom("d", 1.5), top("d", 1.5),
        top("e", 4.0), top("e", 5.3), bottom("e", 4.8),
        bottom("f", 6.0), top("f", 4.8),
        top("g", 7.0),
    ]


def gap(first, second):
    return max(first[0] - second[2], second[0] - first[2], first[1] - second[3], second[1] - first[3])


def trunk_boxes(routing, rules):
    half = (rules("V1.a") + 2 * rules("V1.c")) / 2
    return [(trunk.net, (trunk.x0, trunk.y - half, trunk.x1, trunk.y + half)) for trunk in routing.trunks]


def branch_boxes(routing, rules):
    half = max(rules("V1.a") + 2 * rules("Vn.c"), rules("Mn.a")) / 2
    return [(branch.net, (branch.x - half, branch.y0, branch.x + half, branch.y1)) for branch in routing.branches]


def on_grid(value, rules):
    steps = value / rules.grid
    return abs(steps - round(steps)) < 1e-6 and round(value, 3) == value


def test_straight_nets_share_a_track(rules):
    routing = route([bottom("a", 1.0), top("a", 1.0), bottom("b", 3.0), top("b", 3.0)], channel(), rules)
    assert routing.track_of["a"] == routing.track_of["b"]
    assert [branch.net for branch in routing.branches] == ["a", "b"]
    assert len(routing.vias) == 6


def test_vertical_constraints_order_trunks(rules):
    pins = [top("a", 1.0), bottom("a", 5.0), bottom("b", 1.0), top("b", 3.0), bottom("c", 3.0), top("c", 7.0)]
    routing = route(pins, channel(), rules)
    y = {trunk.net: trunk.y for trunk in routing.trunks}
    assert y["a"] > y["b"] > y["c"]
    assert routing.track_of["a"] - routing.track_of["b"] >= 2
    assert routing.track_of["b"] - routing.track_of["c"] >= 2


def test_vertical_constraint_starts_below_pin_pitch(rules):
    pitch = pin_pitch(rules)
    apart = route([top("a", 1.0), bottom("a", 4.0), bottom("b", 1.0 + pitch), top("b", 4.0 + pitch)], channel(), rules)
    assert abs(apart.track_of["a"] - apart.track_of["b"]) == 1

    near = 1.0 + pitch - rules.grid
    close = route([top("a", 1.0), bottom("a", 4.0), bottom("b", near), top("b", 4.0 + pitch)], channel(), rules)
    assert close.track_of["a"] - close.track_of["b"] >= 2


def test_vertical_constraint_distance(rules):
    distance = rules("V1.a") + 2 * rules("Vn.c1") + rules("Mn.b")
    pins = [top("a", 1.0), bottom("a", 4.0), bottom("b", 1.0), top("b", 6.0)]
    routing = route(pins, channel((2.94, 2.94 + distance)), rules)
    assert routing.track_of == {"a": 1, "b": 0}

    with pytest.raises(RouteError, match="channel overflow"):
        route(pins, channel((2.94, 2.94 + distance - rules.grid)), rules)


def test_cyclic_constraint_names_nets(rules):
    pins = [top("p", 1.0), bottom("p", 3.0), bottom("q", 1.0), top("q", 3.0), bottom("r", 6.0), top("r", 6.0)]
    with pytest.raises(RouteError, match=r"nets p, q form a cyclic vertical constraint"):
        route(pins, channel(), rules)


def test_channel_overflow(rules):
    def nets(count):
        return [bottom(f"n{i}", 1.0 + 0.5 * i) for i in range(count)] + [top(f"n{i}", 8.0 + 0.5 * i) for i in range(count)]

    assert len(route(nets(6), channel(), rules).trunks) == 6
    with pytest.raises(RouteError, match=r"channel overflow: 1 of 7 nets do not fit on the 6 tracks"):
        route(nets(7), channel(), rules)


@pytest.mark.parametrize(
    "pins, route_channel, ports, message",
    [
        ([Pin("a", 1.0, "left", BOTTOM), top("a", 1.0)], channel(), (), "neither bottom nor top"),
        ([bottom("", 1.0), top("", 1.0)], channel(), (), "empty net name"),
        ([bottom(7, 1.0), top(7, 1.0)], channel(), (), "not a string"),
        ([bottom("a", math.nan), top("a", 1.0)], channel(), (), "not finite"),
        ([bottom("a", 1.0), top("a", 1.0, math.inf)], channel(), (), "not finite"),
        ([bottom("a", "1.0"), top("a", 1.0)], channel(), (), "not a number"),
        ([bottom("a", 1.0), bottom("a", 1.0), top("a", 1.0)], channel(), (), "twice"),
        ([("a", 1.0, "bottom", BOTTOM), top("a", 1.0)], channel(), (), "is not a Pin"),
        ([bottom("a", 1.0), top("a", 1.0)], channel((3.36, 2.94)), (), "not ascending"),
        ([bottom("a", 1.0), top("a", 1.0)], channel((2.94, 2.94)), (), "not ascending"),
        ([bottom("a", 1.0), top("a", 1.0)], channel(()), (), "no tracks"),
        ([bottom("a", 1.0), top("a", 1.0)], channel(x_min=5.0, x_max=5.0), (), "not below its x_max"),
        ([bottom("a", 1.0), top("a", 1.0)], channel(keepout=((3.0, 2.0),)), (), "empty or reversed"),
        ([bottom("a", 1.0)], channel(), (), "single pin and is not a port"),
        ([bottom("a", 1.0), top("a", 1.0)], channel(), ("b",), "port net b has no pin"),
        ([bottom("a", 1.0), top("a", 1.0)], channel(), "a", "not the string"),
        ([bottom("a", 1.0, 3.0), top("a", 1.0)], channel(), (), "not below the lowest track"),
        ([bottom("a", 12.5), top("a", 12.5)], channel(), (), "outside the channel"),
    ],
)
def test_garbled_input(rules, pins, route_channel, ports, message):
    with pytest.raises(RouteError, match=message):
        route(pins, route_channel, rules, ports)


@pytest.mark.parametrize("pins, ports", [([bottom("a", 1.0)], ()), ([bottom("a", 1.0), top("a", 1.0)], ("b",))],
                         ids=["single pin", "port with no pin"])
def test_net_list_that_no_placement_routes_is_a_net_error(rules, pins, ports):
    with pytest.raises(NetError):
        route(pins, channel(), rules, ports)


def test_overflow_is_no_net_error(rules):
    pins = [bottom(net, 1.0 + 0.6 * index) for index, net in enumerate("abcdefg")]
    pins += [top(net, 11.0 - 0.6 * index) for index, net in enumerate("abcdefg")]
    with pytest.raises(RouteError) as raised:
        route(pins, channel(), rules)
    assert not isinstance(raised.value, NetError)


def test_port_net_with_one_pin_covers_two_routing_tracks(rules):
    routing = route([bottom("Y", 3.0)], channel(), rules, ports=("Y",))
    (trunk,) = routing.trunks
    landing = rules("V1.a") / 2 + rules("V1.c1")
    crossings = [
        x for x in (TEMPLATE.m2_track_x(k) for k in range(30))
        if trunk.x0 <= x - landing + 1e-9 and x + landing <= trunk.x1 + 1e-9
    ]
    assert len(crossings) >= 2
    assert trunk.x0 <= 3.0 - landing and trunk.x1 >= 3.0 + landing


def test_port_landing_limit(rules):
    landing = rules("V1.a") / 2 + rules("V1.c1")
    x_max = TEMPLATE.m2_track_x(2) + landing
    assert route([bottom("Y", 0.3)], channel(x_max=x_max), rules, ports=("Y",)).trunks[0].x1 == x_max
    with pytest.raises(RouteError, match="cannot cover two Metal2 routing tracks"):
        route([bottom("Y", 0.3)], channel(x_max=x_max - rules.grid), rules, ports=("Y",))


@pytest.mark.parametrize("side", [-1, 1])
def test_port_trunk_widens_toward_the_nearer_landing(rules, side):
    size = dimensions(rules)
    pitch = TEMPLATE.site_width
    centre = TEMPLATE.m2_track_x(10)

    # a trunk over one landing, reaching a third of a pitch further on one side
    x0, x1 = round(centre - size.trunk_end, 3), round(centre + size.trunk_end, 3)
    if side > 0:
        x1 = round(x1 + pitch / 3, 3)
    else:
        x0 = round(x0 - pitch / 3, 3)
    extent = port_extent("Y", x0, x1, read_channel(channel(), size), size, TEMPLATE.m2_offset, pitch)
    neighbour = TEMPLATE.m2_track_x(10 + side)
    expected = (x0, round(neighbour + size.trunk_end, 3)) if side > 0 else (round(neighbour - size.trunk_end, 3), x1)
    assert extent == expected


def test_port_trunk_over_two_landings_is_kept(rules):
    size = dimensions(rules)
    x0 = round(TEMPLATE.m2_track_x(3) - size.trunk_end, 3)
    x1 = round(TEMPLATE.m2_track_x(4) + size.trunk_end, 3)
    extent = port_extent("Y", x0, x1, read_channel(channel(), size), size, TEMPLATE.m2_offset, TEMPLATE.site_width)
    assert extent == (x0, x1)


def test_same_side_pins_too_close(rules):
    pitch = pin_pitch(rules)
    route([bottom("a", 1.0), top("a", 1.0), bottom("b", 1.0 + pitch), top("b", 1.0 + pitch)], channel(), rules)
    near = 1.0 + pitch - rules.grid
    with pytest.raises(RouteError, match="bottom pins of nets a at x=1.000 and b at x=1.405 are closer"):
        route([bottom("a", 1.0), top("a", 3.0), bottom("b", near), top("b", 5.0)], channel(), rules)


def test_keepout_hit(rules):
    clearance = rules("Mn.b") + rules("Mn.a") / 2
    keepout = ((2.0, 2.2),)
    for x in (2.0 - clearance, 2.2 + clearance):
        route([bottom("a", x), top("a", x)], channel(keepout=keepout), rules)
    for x in (2.0 - clearance + rules.grid, 2.2 + clearance - rules.grid, 2.1):
        with pytest.raises(RouteError, match="closer than 0.310"):
            route([bottom("a", x), top("a", x)], channel(keepout=keepout), rules)


def test_geometric_self_check(rules):
    routing = route(interleaved(), channel(keepout=((8.4, 8.6),)), rules, ports=("g",))
    assert set(routing.track_of) == set("abcdefg")

    trunks = trunk_boxes(routing, rules)
    branches = branch_boxes(routing, rules)
    for shapes, space in ((trunks, rules("M1.b")), (branches, rules("Mn.b"))):
        for i, (first_net, first) in enumerate(shapes):
            for second_net, second in shapes[i + 1:]:
                if first_net != second_net:
                    assert gap(first, second) >= space - 1e-9, (first_net, second_net)

    for _, box in trunks:
        assert (box[2] - box[0]) * (box[3] - box[1]) >= rules("M1.d") - 1e-9
    for _, box in branches:
        assert (box[2] - box[0]) * (box[3] - box[1]) >= rules("Mn.d") - 1e-9

    half = rules("V1.a") / 2
    for net, x, y in routing.vias:
        assert any(
            name == net and box[0] <= x - half - rules("Vn.c") and x + half + rules("Vn.c") <= box[2]
            and box[1] <= y - half - rules("Vn.c1") and y + half + rules("Vn.c1") <= box[3]
            for name, box in branches
        )

    cell = gdstk.Cell("check")
    routing.draw(cell, rules)
    values = [value for polygon in cell.polygons for point in polygon.points for value in point]
    values += [value for trunk in routing.trunks for value in (trunk.y, trunk.x0, trunk.x1)]
    values += [value for branch in routing.branches for value in (branch.x, branch.y0, branch.y1)]
    assert all(on_grid(float(value), rules) for value in values)


def test_same_input_same_output(rules):
    pins = interleaved()
    first = route(pins, channel(), rules, ports=("g",))
    random.Random(1).shuffle(pins)
    assert route(pins, channel(), rules, ports=["g"]) == first


def test_draw_puts_shapes_on_their_layers(rules):
    routing = route([bottom("a", 1.0), top("a", 2.0), bottom("b", 4.0), top("b", 4.0)], channel(), rules)
    cell = gdstk.Cell("routing")
    routing.draw(cell, rules)
    counts = {}
    for polygon in cell.polygons:
        counts[(polygon.layer, polygon.datatype)] = counts.get((polygon.layer, polygon.datatype), 0) + 1
    assert counts == {
        rules.layer("Metal1.drawing"): len(routing.trunks),
        rules.layer("Metal2.drawing"): len(routing.branches),
        rules.layer("Via1.drawing"): len(routing.vias),
    }
    assert (len(routing.trunks), len(routing.branches), len(routing.vias)) == (2, 3, 7)


def test_chain_longer_than_the_tracks_names_the_net_left_over(rules):
    pins = [top("a", 1.0), bottom("a", 0.4), bottom("b", 1.0), top("b", 3.0), bottom("c", 3.0), top("c", 4.0)]
    with pytest.raises(RouteError, match="c has no track left below the nets above it"):
        route(pins, channel(tracks=(TRACKS[0], TRACKS[2])), rules)


# near branches of one net

def test_near_branches_of_one_net_share_a_via_and_a_bridge(rules):
    size = dimensions(rules)
    near = round(1.0 + size.via_pitch - rules.grid, 3)
    routing = route([bottom("a", 1.0), top("a", near), bottom("b", 6.0), top("b", 6.0)], channel(), rules)
    trunk = next(trunk for trunk in routing.trunks if trunk.net == "a")
    assert [x for net, x, y in routing.vias if net == "a" and y == trunk.y] == [1.0]
    assert [(bridge.net, bridge.y, bridge.x0, bridge.x1) for bridge in routing.bridges] == [("a", trunk.y, 1.0, near)]

    cell = gdstk.Cell("bridge")
    routing.draw(cell, rules)
    metal2 = [polygon for polygon in cell.polygons
              if (polygon.layer, polygon.datatype) == rules.layer("Metal2.drawing") and polygon.bounding_box()[1][0] < 5.0]
    assert len(gdstk.boolean(metal2, [], "or")) == 1


def test_branches_a_via_pitch_apart_keep_a_via_each(rules):
    size = dimensions(rules)
    apart = round(1.0 + size.via_pitch, 3)
    routing = route([bottom("a", 1.0), top("a", apart)], channel(), rules)
    trunk = routing.trunks[0]
    assert routing.bridges == ()
    assert sorted(x for net, x, y in routing.vias if y == trunk.y) == [1.0, apart]


def test_bridge_keeps_mn_b_from_another_net(rules):
    size = dimensions(rules)
    near = round(1.0 + size.via_pitch - rules.grid, 3)
    bridged = net_shapes("a", (bottom("a", 1.0), top("a", near)), (0.5, 2.0), TRACKS[2], size)
    reach = bridge_box(bridged.bridges[0], size)[2]
    close = round(reach + size.branch_space + size.branch_width / 2 - rules.grid, 3)
    clear = round(close + rules.grid, 3)
    for x, found in ((close, True), (clear, False)):
        other = net_shapes("b", (top("b", x),), (x - 0.5, x), TRACKS[0], size)
        conflict = shared_conflict(other, bridged, size)
        assert bool(conflict) == found, (x, conflict)


# the up-shifter's own channel

# every net of cells/wevolt_upshift_1.cdl but the supplies
UPSHIFT_NETS = {"A", "A_N", "A_B", "X", "XB", "Y"}
UPSHIFT_SUPPLIES = {"VDD", "VDDH", "VSS"}


@pytest.fixture(scope="module")
def upshift():
    return build.draw(UP, CELLS)


def crowded_trunks(trunks, space):
    """Pairs of trunks of different nets on one track that are closer than space in x."""
    found = []
    for first, second in itertools.combinations(trunks, 2):
        if first.net != second.net and first.y == second.y:
            if max(first.x0 - second.x1, second.x0 - first.x1) < space - 1e-9:
                found.append((first.net, second.net))
    return found


def keepout_entries(routing, keepout, rules):
    """Nets whose trunk overlaps a keep-out column or whose branch comes within Mn.b of one."""
    half = dimensions(rules).branch_width / 2
    found = []
    for x0, x1 in keepout:
        found += [trunk.net for trunk in routing.trunks if trunk.x0 < x1 and x0 < trunk.x1]
        found += [branch.net for branch in routing.branches
                  if max(x0 - (branch.x + half), (branch.x - half) - x1) < rules("Mn.b") - 1e-9]
    return found


def test_crowded_trunks_check_keeps_m1b(rules):
    space = rules("M1.b")
    clear = [Trunk("a", 2.94, 0.5, 1.0), Trunk("b", 2.94, round(1.0 + space, 3), 2.0)]
    crowded = [Trunk("a", 2.94, 0.5, 1.0), Trunk("b", 2.94, round(1.0 + space - rules.grid, 3), 2.0)]
    assert crowded_trunks(clear, space) == []
    assert crowded_trunks(list(reversed(clear)), space) == []
    assert crowded_trunks(crowded, space) == [("a", "b")]
    assert crowded_trunks(list(reversed(crowded)), space) == [("b", "a")]
    assert crowded_trunks([Trunk("a", 2.94, 0.5, 1.0), Trunk("b", 3.36, 0.5, 1.0)], space) == []


def test_keepout_check_keeps_mnb(rules):
    half = dimensions(rules).branch_width / 2
    keepout = ((4.0, 4.2),)

    def branches(*xs):
        return Routing((), tuple(Branch("a", x, 1.0, 6.0) for x in xs), (), {})

    left, right = round(4.0 - rules("Mn.b") - half, 3), round(4.2 + rules("Mn.b") + half, 3)
    assert keepout_entries(branches(left, right), keepout, rules) == []
    assert keepout_entries(branches(round(left + rules.grid, 3)), keepout, rules) == ["a"]
    assert keepout_entries(branches(round(right - rules.grid, 3)), keepout, rules) == ["a"]
    assert keepout_entries(Routing((Trunk("a", 2.94, 3.0, 4.0),), (), (), {}), keepout, rules) == []
    assert keepout_entries(Routing((Trunk("a", 2.94, 3.0, 4.005),), (), (), {}), keepout, rules) == ["a"]


def test_upshift_channel_routes_the_schematic_nets(upshift):
    schematic = read(CELLS / f"{UP}.cdl")
    assert schematic.nets - UPSHIFT_SUPPLIES == UPSHIFT_NETS
    assert {pin.net for pin in upshift.pins} == UPSHIFT_NETS
    assert set(upshift.routing.track_of) == UPSHIFT_NETS


def test_upshift_channel_routes_without_overflow(upshift, rules):
    assert route(upshift.pins, upshift.channel, rules, ports=("A", "Y")) == upshift.routing


def test_upshift_nets_have_trunks_on_the_channel_tracks(upshift):
    routing, channel = upshift.routing, upshift.channel
    assert sorted(trunk.net for trunk in routing.trunks) == sorted(UPSHIFT_NETS)

    # a pin on each side, or more than one pin
    for net in UPSHIFT_NETS:
        pins = [pin for pin in upshift.pins if pin.net == net]
        assert len(pins) > 1, net
        (trunk,) = [trunk for trunk in routing.trunks if trunk.net == net]
        assert trunk.y in channel.tracks, net
        assert trunk.y == channel.tracks[routing.track_of[net]], net
        assert trunk.x0 < min(pin.x for pin in pins) and max(pin.x for pin in pins) < trunk.x1, net
        assert channel.x_min <= trunk.x0 and trunk.x1 <= channel.x_max, net


def test_upshift_pins_reach_their_trunks(upshift):
    trunk_y = {trunk.net: trunk.y for trunk in upshift.routing.trunks}
    for pin in upshift.pins:
        assert any(branch.net == pin.net and branch.x == pin.x
                   and branch.y0 < min(pin.y, trunk_y[pin.net]) and max(pin.y, trunk_y[pin.net]) < branch.y1
                   for branch in upshift.routing.branches), pin


def test_upshift_trunks_keep_m1b_on_each_track(upshift, rules):
    assert crowded_trunks(upshift.routing.trunks, rules("M1.b")) == []


def test_upshift_uses_at_most_the_channel_tracks(upshift):
    assert len(upshift.channel.tracks) == len(TEMPLATE.channel_tracks) == 6
    used = {trunk.y for trunk in upshift.routing.trunks}
    assert len(used) <= len(upshift.channel.tracks)
    assert set(upshift.routing.track_of.values()) <= set(range(len(upshift.channel.tracks)))


def test_upshift_routing_clears_the_keepout(upshift, rules):
    assert upshift.channel.keepout
    assert keepout_entries(upshift.routing, upshift.channel.keepout, rules) == []
