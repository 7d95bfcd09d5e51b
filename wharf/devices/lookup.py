"""Device lookup"""

import collections
import dataclasses
import functools
import math
from pathlib import Path

import numpy

from wharf.devices import DEFAULT_FOLDER, DEFAULT_KIT, PROCESSES, SAVED, TEMPERATURES, DeviceError, kind, kit
from wharf.devices.table import INDEX, LOGGED, Group
from wharf.devices.table import load as load_table

KEPT_INSTANCES = 32


@dataclasses.dataclass(frozen=True)
class Instance:
    """One device as drawn: total width, length and fingers, at the lookup's corner.

    shift is the rise of its threshold magnitude over that of the table's single fingers, which the
    kit sets from the total width and area, and sigma the kit's mismatch spread of it."""
    kind: str
    width: float
    length: float
    fingers: int
    shift: float
    sigma: float
    part: object = dataclasses.field(repr=False, compare=False)

    @property
    def gate_grid(self):
        return self.part.table.vgs

    def evaluate(self, vgs, vds, vbs=0.0, shift=0.0, clip=False):
        """Every quantity of the whole instance at the points, as [point, quantity] in the order of
        SAVED; voltages are magnitudes and shift raises the threshold magnitude further."""
        return self.part.evaluate(vgs, vds, vbs, clip, numpy.asarray(shift) + self.shift) * self.fingers

    def at(self, vgs, vds, vbs=0.0, shift=0.0):
        """The quantities of the whole instance at one point, by name."""
        values = self.evaluate(vgs, vds, vbs, shift)[0]
        return {name: float(values[position]) for name, position in INDEX.items()}

    def noise(self, vgs, vds):
        """Thermal drain noise and flicker noise at 1 Hz (A^2/Hz) of the whole instance at zero body bias."""
        thermal, flicker = self.part.noise(vgs, vds)
        return thermal * self.fingers, flicker * self.fingers


class Lookup:
    """One device kind at one process and temperature, read from its table and the kit's model cards."""

    def __init__(self, kind_name, process, temperature, folder=DEFAULT_FOLDER, kit_name=DEFAULT_KIT):
        self.kind = kind(kind_name)
        if process not in PROCESSES:
            raise DeviceError(f"process {process!r} is not one of {', '.join(PROCESSES)}")
        if temperature not in TEMPERATURES:
            raise DeviceError(f"temperature {temperature!r} C is not one of the tables' {', '.join(map(str, TEMPERATURES))} C")
        self.process = process
        self.temperature = temperature
        self.kit = kit_name
        self.table = load_table(kind_name, process, temperature, str(folder), kit_name)
        self.name = self.table.name
        self.instances = collections.OrderedDict()

    def instance(self, width, length, fingers, separate=False):
        """A device of total width `width` um in `fingers` fingers of length `length` um; with separate,
        each finger is an instance of its own, as an extraction lists them, and takes its own threshold
        shift and mismatch from the kit."""
        key = (width, length, fingers, separate)
        if key in self.instances:
            self.instances.move_to_end(key)
            return self.instances[key]
        self.instances[key] = self._instance(width, length, fingers, separate)
        while len(self.instances) > KEPT_INSTANCES:
            self.instances.popitem(last=False)
        return self.instances[key]

    def _instance(self, width, length, fingers, separate):
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise DeviceError(f"{self.kind.name}: {fingers!r} fingers is not a whole number of 1 or more")
        if not width > 0 or not length > 0:
            raise DeviceError(f"{self.kind.name}: W = {width!r} um, L = {length!r} um is not a size")
        part = self.table.at(length, width / fingers)
        if separate:
            drawn = kit.threshold(self.kind.name, self.process, width / fingers, length, 1, self.kit)
            sigma = abs(drawn.sigma) / math.sqrt(fingers)
        else:
            drawn = kit.threshold(self.kind.name, self.process, width, length, fingers, self.kit)
            sigma = abs(drawn.sigma)

        # Turn the kit's delvto into a rise of the threshold magnitude, which is -delvto for a PMOS
        shift = self.kind.sign * (drawn.nominal - part.delvto)
        return Instance(self.kind.name, width, length, fingers, shift, sigma, part)


@functools.lru_cache(maxsize=64)
def _cached(kind_name, process, temperature, folder, kit_name):
    return Lookup(kind_name, process, temperature, Path(folder), kit_name)


def lookup(kind_name, process, temperature, folder=DEFAULT_FOLDER, kit_name=DEFAULT_KIT):
    """The lookup of one kind at one process and temperature, made once per process."""
    return _cached(kind_name, process, temperature, str(folder), kit_name)


class Bank:
    """Many instances evaluated together, grouped so that instances whose tables share a grid are one gather."""

    def __init__(self, instances, names=None):
        self.instances = list(instances)
        self.names = list(names) if names else [f"device {number}" for number in range(len(self.instances))]
        self.groups = []
        members_of = {}
        for position, instance in enumerate(self.instances):
            table = instance.part.table
            members_of.setdefault((tuple(table.vgs), tuple(table.vds), tuple(table.vbs)), []).append(position)
        for members in members_of.values():
            parts = [self.instances[position].part for position in members]
            self.groups.append(Group(numpy.array(members), parts, parts[0].table))
        self.fingers = numpy.array([instance.fingers for instance in self.instances], dtype=float)
        self.shift = numpy.array([instance.shift for instance in self.instances])
        self.sigma = numpy.array([instance.sigma for instance in self.instances])
        self.clipped = False

    def evaluate(self, vgs, vds, vbs, clip, full=True, shift=None):
        """Quantities of every instance as [instance, quantity]; without full, only the current and
        conductances. shift raises each threshold magnitude further (V), as a mismatch draw would."""
        total = self.shift if shift is None else self.shift + shift
        found = numpy.empty((len(self.instances), len(SAVED) if full else LOGGED))
        for group in self.groups:
            members = group.members
            try:
                found[members] = group.evaluate(vgs[members], vds[members], vbs[members], total[members], clip, full)
            except DeviceError as error:
                raise DeviceError(f"{self.names[members[group.failed]]}: {error}") from None
        self.clipped = any(group.clipped for group in self.groups)
        return found * self.fingers[:, None]
