"""Stock gm/ID prediction"""

import dataclasses
import math

import numpy
from scipy.optimize import brentq

from wharf import conditions, inverter
from wharf import corners as corners_module
from wharf import sizes as sizes_module
from wharf.devices import resistor
from wharf.devices.lookup import INDEX, lookup

FOLDER = "build/devices"
FIGURES = ("trip_v", "supply_ua", "gain", "gm_us", "cin_ff", "node_ff", "tau_ns")

# Choices of the one topology the stock method describes
TOPOLOGY = {"topology.header": "each_half", "topology.load_resistor": "none", "load.source": "vdd"}
SINGLE = ("load.nmos", "load.pmos")


class StockError(ValueError):
    """A cell or corner that the stock method can't describe, with the file or corner named."""


@dataclasses.dataclass(frozen=True)
class Bias:
    voltage: float
    resistance: float
    branch_current: float
    header_vsg: float
    header_current: float


@dataclasses.dataclass(frozen=True)
class Point:
    """One device at its stock operating point, every quantity scaled by its fingers."""
    slot: str
    vgs: float
    vds: float
    values: numpy.ndarray

    def __getitem__(self, name):
        return float(self.values[INDEX[name]])

    @property
    def gate(self):
        return self["cgg"] + self["cgdo"] + self["cgso"]

    @property
    def drain(self):
        return self["cdd"] + self["cgdo"] + self["capbd"]

    @property
    def coupling(self):
        return -self["cgd"] + self["cgdo"]


def check_topology(table):
    for slot, wanted in TOPOLOGY.items():
        if table[slot] != wanted:
            raise StockError(f"{table.path}: {slot} = {table[slot]!r}: the stock method models only {wanted!r}")
    for slot in SINGLE:
        if table[slot].stack != 1:
            raise StockError(f"{table.path}: {slot}.stack = {table[slot].stack}: the stock method models only "
                             "single load devices")


def _instance(table, slot, corner, folder):
    size = table[slot]
    return lookup(size.device, corner.process, corner.temperature, folder).instance(size.w, size.l, size.fingers)


def _point(table, slot, corner, folder, vgs, vds):
    return Point(slot, vgs, vds, _instance(table, slot, corner, folder).evaluate(vgs, vds)[0])


def bias(table, corner, folder=FOLDER):
    """Bias voltage from the diode PMOS and resistor alone, and the header as a current source at VSD = VDD/2."""
    size = table["bias.resistor"]
    resistance = resistor.resistance(size.w, size.segment_length, corner.resistance, corner.temperature,
                                     folder) * size.segments
    diode = _instance(table, "bias.pmos", corner, folder)
    vdd = corner.vdd

    # Balance the diode current against V_bias / R
    def excess(voltage):
        return diode.evaluate(vdd - voltage, vdd - voltage)[0, INDEX["id"]] - voltage / resistance

    if excess(vdd) >= 0:
        raise StockError(f"{corner.name}: bias.pmos leaks more than VDD / R at VSG = 0, so the bias branch has "
                         "no operating point")
    voltage = brentq(excess, 0.0, vdd, xtol=1e-12)

    # Read the header at the bias node's VSG
    header = _point(table, "header.pmos", corner, folder, vdd - voltage, vdd / 2)
    return Bias(voltage, resistance, voltage / resistance, vdd - voltage, header["id"])


def carrying(table, slot, corner, current, vds, folder=FOLDER):
    """A device at the VGS where it carries the current, found in its table (the gm/ID lookup)."""
    device = _instance(table, slot, corner, folder)
    fingers = device.fingers
    grid = device.gate_grid

    # Refuse a current outside the table's VGS range rather than clip it
    def excess(vgs):
        return device.evaluate(vgs, vds)[0, INDEX["id"]] - current

    low, high = excess(grid[0]) + current, excess(grid[-1]) + current
    if not low < current < high:
        raise StockError(f"{corner.name}: {slot} ({table[slot].device}, {fingers} fingers) carries "
                         f"{low * 1e6:.4g} to {high * 1e6:.4g} uA over VGS = {grid[0]:g} to {grid[-1]:g} V at "
                         f"VDS = {vds:g} V, so I0 = {current * 1e6:.4g} uA lies outside its table")
    vgs = brentq(excess, grid[0], grid[-1], xtol=1e-12)
    return _point(table, slot, corner, folder, vgs, vds)


def predict(table, corner, c1=None, c2=None, folder=FOLDER):
    """The figures that a stock gm/ID tool gives for the pair at one corner; C1 and C2 default to the
    bench conditions."""
    bench = conditions.load()
    c1 = bench.c1 if c1 is None else c1
    c2 = bench.c2 if c2 is None else c2
    if not isinstance(table, sizes_module.Sizes):
        raise TypeError(f"expected sizes from wharf.sizes.load, got {type(table).__name__}")
    if not isinstance(corner, corners_module.Corner):
        raise TypeError(f"expected a corner from wharf.corners, got {type(corner).__name__}")
    for name, value in (("c1", c1), ("c2", c2)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise StockError(f"{name} = {value!r} is not a capacitance in F")
    check_topology(table)
    half = corner.vdd / 2

    # Hold the header as an ideal source of I0
    found = bias(table, corner, folder)
    current = found.header_current

    # Place both amplifier devices at I0, VDS = VDD/2 and VBS = 0
    nmos = carrying(table, "amplifier.nmos", corner, current, half, folder)
    pmos = carrying(table, "amplifier.pmos", corner, current, half, folder)
    amplifiers = (nmos, pmos)

    # Place the diode loads at VGS = VDS = VDD/2
    loads = (_point(table, "load.nmos", corner, folder, half, half),
             _point(table, "load.pmos", corner, folder, half, half))

    # Combine into the figures
    gm = nmos["gm"] + pmos["gm"]
    gds = nmos["gds"] + pmos["gds"]
    load_gm = sum(device["gm"] for device in loads)
    gain = gm / (load_gm + sum(device["gds"] for device in loads) + gds)
    cin = sum(device.gate + device.coupling * gain for device in amplifiers)

    # Take the amplifier gate-drain coupling off both ends, since gate and drain are one node in phi1
    node = (c1 + c2 + sum(device.gate + device.drain - 2 * device.coupling for device in amplifiers)
            + sum(device.gate + device.drain for device in loads))

    # Settle through every gm and the amplifier gds
    tau = node / (gm + load_gm + gds)
    return {"trip_v": half, "supply_ua": (2 * current + found.branch_current) * 1e6, "gain": gain,
            "gm_us": gm * 1e6, "cin_ff": cin * 1e15, "node_ff": node * 1e15, "tau_ns": tau * 1e9}


def table_rows(sizes_path, corner_names, limits=corners_module.DEFAULT_LIMITS, folder=FOLDER):
    """For each corner, every solver figure beside the stock one (None where the stock method gives none)."""
    if isinstance(corner_names, str):
        corner_names = [corner_names]
    table = sizes_module.load(sizes_path)
    rows = []
    for name in corner_names:
        corner = corners_module.named(name, limits)
        stock = predict(table, corner, folder=folder)
        solved = inverter.evaluate(table, corner, folder=folder, with_mismatch=False, schematic=True).values
        rows.append((name, {figure: (stock.get(figure), solved[figure]) for figure in inverter.FIGURES
                            if figure in solved}))
    return rows
