from .. import router
from ..rules import kit_rules
from ..template import DERIVED, TEMPLATE
from .frame import CellError, Sketch, check_slots, open_cell, port_trunk, rail_sources


class Family:
    """The plan of a family of cells. The generator draws every family in the same steps and asks the plan
    for its device groups, its search policy, its rings and guard, its devices, its own supplies and the
    ends of its channel."""

    def groups(self):
        raise NotImplementedError

    def placements(self, schematic, rules):
        """Groups of placements to try in turn. The first placement of a group that routes and that the
        family prefers is drawn, or else the first of the group that routes."""
        raise NotImplementedError

    def scope(self, schematic, rules):
        """What the search covered, for its error."""
        raise NotImplementedError

    def prefers(self, pins, ports, rules):
        return True

    def rings_and_guard(self, canvas, placement, rules):
        raise NotImplementedError

    def devices(self, canvas, schematic, placement, rules):
        raise NotImplementedError

    def own_supplies(self, canvas, placed, placement, rules):
        pass

    def channel_ends(self, placement, rules):
        """The least and greatest x of the channel's trunks, and the x ranges they keep out of."""
        raise NotImplementedError

    def build(self, schematic, rules=None):
        r = rules or kit_rules()
        check_slots(schematic, self.groups(), r)
        placement = search(self, schematic, r)
        return draw(self, schematic, placement, r)


def search(family, schematic, r):
    last = None
    for group in family.placements(schematic, r):
        fallback = None
        for placement in group:
            placed = family.devices(Sketch(schematic.name, r), schematic, placement, r)
            pins = channel_pins(schematic, placed)
            preferred = family.prefers(pins, schematic.signals, r)
            if fallback is not None and not preferred:
                continue
            try:
                route(family, schematic, pins, placement, r)
            except router.NetError as error:
                raise CellError(f"{schematic.name}: the channel cannot route its nets: {error}") from None
            except router.RouteError as error:
                last = error
                continue
            if preferred:
                return placement
            fallback = placement
        if fallback is not None:
            return fallback
    raise CellError(f"{schematic.name}: the channel does not route {family.scope(schematic, r)}; "
                    f"the last attempt said: {last}")


def channel_pins(schematic, placed):
    return [router.Pin(term.net, term.x, side, term.y)
            for kind, side in (("nmos", "bottom"), ("pmos", "top"))
            for item in placed[kind] for term in item.terminals if term.net not in schematic.supplies]


def route(family, schematic, pins, placement, r):
    t = TEMPLATE
    x_min, x_max, keepout = family.channel_ends(placement, r)
    channel = router.Channel(tracks=tuple(t.track_y(index) for index in t.channel_tracks), x_min=x_min,
                             x_max=x_max, keepout=keepout)
    return channel, router.route(pins, channel, r, ports=schematic.signals)


def draw(family, schematic, placement, r):
    canvas = open_cell(schematic.name, placement.width, r)
    family.rings_and_guard(canvas, placement, r)
    placed = family.devices(canvas, schematic, placement, r)
    supplies(family, canvas, schematic, placed, placement, r)
    channel(family, canvas, schematic, placed, placement, r)
    return canvas


def supplies(family, canvas, schematic, placed, placement, r):
    t = TEMPLATE
    strip = DERIVED.strip_half

    # sources to rails and rings
    rail_sources(canvas, placed["nmos"], 0, strip, schematic.supplies)
    rail_sources(canvas, placed["pmos"], (t.top_ntap[0] + t.top_ntap[1]) / 2, strip, schematic.supplies)
    family.own_supplies(canvas, placed, placement, r)


def channel(family, canvas, schematic, placed, placement, r):
    pins = channel_pins(schematic, placed)
    channel, routing = route(family, schematic, pins, placement, r)
    routing.draw(canvas.cell, r)

    # pins and labels
    for trunk in routing.trunks:
        if trunk.net in schematic.signals:
            port_trunk(canvas, trunk, TEMPLATE)
    canvas.placement = placement
    canvas.placed = placed
    canvas.pins = pins
    canvas.channel = channel
    canvas.routing = routing
