"""Device groups and their junctions"""

import dataclasses

from wharf.layout import primitives, tech
from wharf.layout.primitives import nm

ISLAND_BREAK = nm(tech.DIFFTAP_3)


@dataclasses.dataclass(frozen=True)
class Device:
    """One MOS of a cell's schematic, with its size slot and nets."""
    name: str
    slot: str
    drain: str
    gate: str
    source: str
    bulk: str


@dataclasses.dataclass(frozen=True)
class Junction:
    """Source and drain diffusion of a device, in um2 and um, perimeters with their gate edges."""
    source_area: float
    drain_area: float
    source_perimeter: float
    drain_perimeter: float


@dataclasses.dataclass
class IslandPlan:
    strips: list
    gates: list
    devices: list
    dummy_left: bool = False
    dummy_right: bool = False

    @property
    def fingers(self):
        return len(self.gates) + self.dummy_left + self.dummy_right


@dataclasses.dataclass
class Group:
    """Islands of one device, or of an interdigitated pair, side by side."""
    mos: object
    islands: list

    @property
    def width(self):
        widths = [primitives.island_width(plan.fingers, nm(self.mos.l)) for plan in self.islands]
        return sum(widths) + ISLAND_BREAK * (len(widths) - 1)

    @property
    def finger_width(self):
        return nm(self.mos.finger_width)


def single(device, mos):
    """One device in one island: sources and drains alternate, a dummy at each end."""
    strips = [device.source if k % 2 == 0 else device.drain for k in range(mos.fingers + 1)]
    plan = IslandPlan(strips, [device.gate] * mos.fingers, [device.name] * mos.fingers, True, True)
    return Group(mos, [plan])


def _abba(units):
    return ("abba" * units)[: 2 * units]


def interdigitated(pair, mos):
    """Two equal devices in units of two fingers sharing a drain, in ABBA order.

    Units whose outer stripes differ in net get their own island; an odd finger count leaves a
    single-finger unit, which is turned round when that lets it share a stripe.
    """
    devices = dict(zip("ab", pair))
    units = {half: [2] * (mos.fingers // 2) + [1] * (mos.fingers % 2) for half in "ab"}
    islands = []
    for half in _abba(len(units["a"])):
        count = units[half].pop(0)
        device = devices[half]
        strips = [device.source, device.drain, device.source] if count == 2 else [device.source, device.drain]
        if islands and islands[-1].strips[-1] != strips[0] and strips[-1] == islands[-1].strips[-1]:
            strips.reverse()
        unit_gates = [device.gate] * count
        names = [device.name] * count
        if islands and islands[-1].strips[-1] == strips[0]:
            islands[-1].strips.extend(strips[1:])
            islands[-1].gates.extend(unit_gates)
            islands[-1].devices.extend(names)
        else:
            islands.append(IslandPlan(strips, unit_gates, names))
    islands[0].dummy_left = True
    islands[-1].dummy_right = True
    return Group(mos, islands)


def draw_group(canvas, group, x, y, flip):
    """Draw a group from its left edge x; y is the gate-side diffusion edge."""
    drawn = []
    for plan in group.islands:
        island = primitives.mos_island(canvas, group.finger_width, nm(group.mos.l), plan.strips, plan.gates,
                                       plan.dummy_left, plan.dummy_right, x, y, flip)
        real = iter(plan.devices)
        for channel in island.channels:
            if not channel.dummy:
                channel.device = next(real)
        drawn.append(island)
        x += primitives.island_width(plan.fingers, nm(group.mos.l)) + ISLAND_BREAK
    return drawn


def junctions(group, devices):
    """{device name: Junction} of a group, from the stripes that its islands draw.

    A stripe is shared equally by the real fingers beside it. Dummies are not in the schematic, so
    their diffusion, which lies on the net of the island's end stripe, goes to the nearest real finger.
    """
    width = group.finger_width * primitives.DBU
    totals = {}
    for plan in group.islands:
        owners = [None] * plan.dummy_left + list(plan.devices) + [None] * plan.dummy_right
        strips = plan.strips[:1] * plan.dummy_left + list(plan.strips) + plan.strips[-1:] * plan.dummy_right
        real = [k for k, owner in enumerate(owners) if owner is not None]
        for index, net in enumerate(strips):
            end = index in (0, len(strips) - 1)
            stripe = (primitives.DIFF_END if end else primitives.SD_GAP) * primitives.DBU
            area, perimeter = stripe * width, 2 * (stripe + width)

            # Share the stripe among its real neighbours, or give it to the nearest real finger
            beside = [gate for gate in (index - 1, index) if 0 <= gate < len(owners) and owners[gate] is not None]
            if not beside:
                beside = [min(real, key=lambda gate: min(abs(gate - index), abs(gate + 1 - index)))]
            for gate in beside:
                device = devices[owners[gate]]
                if net == device.drain:
                    terminal = "drain"
                elif net == device.source:
                    terminal = "source"
                else:
                    raise ValueError(f"{device.name}: stripe on {net} is neither its drain nor its source")
                found = totals.setdefault(device.name, {"source": [0.0, 0.0], "drain": [0.0, 0.0]})
                found[terminal][0] += area / len(beside)
                found[terminal][1] += perimeter / len(beside)
    return {name: Junction(found["source"][0], found["drain"][0], found["source"][1], found["drain"][1])
            for name, found in totals.items()}
