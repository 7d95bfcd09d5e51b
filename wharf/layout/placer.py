"""Device groups and their junctions"""

import dataclasses

from wharf.layout import primitives, tech
from wharf.layout.primitives import nm

ISLAND_BREAK = nm(tech.DIFFTAP_3)


@dataclasses.dataclass(frozen=True)
class Device:
    """One MOS of a cell's schematic, with its size slot and nets; a dummy is one finger of its slot."""
    name: str
    slot: str
    drain: str
    gate: str
    source: str
    bulk: str
    dummy: bool = False


@dataclasses.dataclass(frozen=True)
class Stack:
    """Equal devices in series, the top one first, drawn as consecutive fingers of one island."""
    devices: tuple

    @property
    def slot(self):
        return self.devices[0].slot


@dataclasses.dataclass(frozen=True)
class Part:
    """The share of a device's fingers that each half draws, for a device split across the axis."""
    device: Device
    parts: int = 2

    @property
    def slot(self):
        return self.device.slot


@dataclasses.dataclass(frozen=True)
class Junction:
    """Source and drain diffusion of a device, in um2 and um, perimeters with their gate edges."""
    source_area: float
    drain_area: float
    source_perimeter: float
    drain_perimeter: float


@dataclasses.dataclass
class IslandPlan:
    """Stripes and fingers of one island; each end dummy's gate and outer stripe lie on dummy_net.

    inner holds the nets whose stripes join nothing, such as the inner nodes of a stack of single fingers.
    """
    strips: list
    gates: list
    devices: list
    dummy_net: str
    dummy_left: bool = True
    dummy_right: bool = True
    dummy_names: list = dataclasses.field(default_factory=lambda: [None, None])
    inner: frozenset = frozenset()

    @property
    def fingers(self):
        return len(self.gates) + self.dummy_left + self.dummy_right

    @property
    def outer_strips(self):
        """The stripes from end to end, the dummies' outer stripes included."""
        return [self.dummy_net] * self.dummy_left + list(self.strips) + [self.dummy_net] * self.dummy_right

    @property
    def owners(self):
        """The schematic device of each finger, None for a dummy that is not in the schematic."""
        return self.dummy_names[:1] * self.dummy_left + list(self.devices) + self.dummy_names[1:] * self.dummy_right


@dataclasses.dataclass
class Group:
    """The islands of one device side by side."""
    mos: object
    islands: list

    @property
    def width(self):
        widths = [primitives.island_width(plan.fingers, nm(self.mos.l)) for plan in self.islands]
        return sum(widths) + ISLAND_BREAK * (len(widths) - 1)

    @property
    def finger_width(self):
        return nm(self.mos.finger_width)


def single(device, mos, supply):
    """One device in one island, sources and drains alternating, with a dummy at each end on supply.

    A Stack is drawn as one island of its devices in series, and a Part with its share of the fingers.
    """
    if isinstance(device, Stack):
        return stack(device.devices, mos, supply)
    if isinstance(device, Part):
        if mos.fingers % device.parts:
            raise ValueError(f"{device.device.name}: {mos.fingers} fingers don't split into {device.parts} parts")
        mos = dataclasses.replace(mos, w=mos.w / device.parts, fingers=mos.fingers // device.parts)
        device = device.device
    strips = [device.source if k % 2 == 0 else device.drain for k in range(mos.fingers + 1)]
    return Group(mos, [IslandPlan(strips, [device.gate] * mos.fingers, [device.name] * mos.fingers, supply)])


def stack(devices, mos, supply):
    """Devices in series, the top one first, as consecutive fingers of one island with the supply end first.

    Each device has the fingers of mos. The chain runs back and forth once for each finger, so that
    every finger of a device lies between the same two nodes. An inner node of a single chain stays
    inside the island, and one that the chain passes more than once is left to the routing to join.
    """
    chain = [devices[-1].source] + [device.drain for device in reversed(devices)]
    upward = [device.name for device in reversed(devices)]
    strips, owners = [chain[0]], []
    for finger in range(mos.fingers):
        if finger % 2 == 0:
            strips += chain[1:]
            owners += upward
        else:
            strips += chain[-2::-1]
            owners += upward[::-1]
    gates = [devices[0].gate] * len(owners)
    inner = frozenset(net for net in chain[1:-1] if strips.count(net) == 1)
    return Group(mos, [IslandPlan(strips, gates, owners, supply, inner=inner)])


def dummies(group, table):
    """Name the end dummies that touch a net other than their supply, and return them as devices.

    A dummy with both stripes on its supply is shorted and left out of the schematic. One beside a
    signal stripe is an off transistor from that stripe to the supply, so the schematic must hold it.
    """
    found = []
    for plan in group.islands:
        for side, present, inner, neighbour in ((0, plan.dummy_left, plan.strips[0], plan.devices[0]),
                                                 (1, plan.dummy_right, plan.strips[-1], plan.devices[-1])):
            if not present or inner == plan.dummy_net:
                continue
            owner = table[neighbour]
            name = f"{owner.name}_d{len([device for device in found if device.slot == owner.slot]) + 1}"
            plan.dummy_names[side] = name
            found.append(Device(name, owner.slot, inner, plan.dummy_net, plan.dummy_net, owner.bulk, dummy=True))
    return found


def draw_group(canvas, group, x, y, flip, short_nets=()):
    """Draw a group from its left edge x; y is the gate-side diffusion edge."""
    drawn = []
    for plan in group.islands:
        island = primitives.mos_island(canvas, group.finger_width, nm(group.mos.l), plan.strips, plan.gates,
                                       plan.dummy_left, plan.dummy_right, x, y, flip, plan.dummy_net, short_nets,
                                       plan.inner)
        real = iter(plan.devices)
        for channel in island.channels:
            if not channel.dummy:
                channel.device = next(real)
        drawn.append(island)
        x += primitives.island_width(plan.fingers, nm(group.mos.l)) + ISLAND_BREAK
    return drawn


def junctions(group, devices):
    """{device name: Junction} of a group, from the stripes that its islands draw.

    A stripe is shared equally by the schematic fingers beside it. A stripe beside none lies between a
    shorted dummy and the island's edge, on the supply, and is left out.
    """
    width = group.finger_width * primitives.DBU
    totals = {}
    for plan in group.islands:
        owners, strips = plan.owners, plan.outer_strips
        for index, net in enumerate(strips):
            end = index in (0, len(strips) - 1)
            stripe = (primitives.DIFF_END if end else primitives.SD_GAP) * primitives.DBU
            area, perimeter = stripe * width, 2 * (stripe + width)

            # Share the stripe among the schematic fingers beside it
            beside = [gate for gate in (index - 1, index) if 0 <= gate < len(owners) and owners[gate] is not None]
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
