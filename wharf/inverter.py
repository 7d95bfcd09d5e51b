"""Amplifier solver"""

import dataclasses
import math

import numpy

from wharf.cells import amplifier_pair
from wharf.devices import DEFAULT_FOLDER, KINDS, DeviceError, mismatch, resistor
from wharf.devices.table import INDEX, LOGGED, Group
from wharf.devices.table import load as load_table

STEP = 0.018
INPUT_FREQUENCY = 1e4
NODE_FREQUENCY = 1e3
DEFAULT_C1 = 1e-12
DEFAULT_C2 = 0.5e-12
LATCH_LOAD = 20e-15
MAX_ITERATIONS = 200
MAX_STEP = 0.1
TOLERANCE = 1e-8
FIGURES = ("trip_v", "current_ua", "gain", "gm_us", "shift_mv", "cin_ff", "node_ff", "tau_ns", "gain_mismatch_pct")


class SolveError(ValueError):
    """A cell that can't be solved at a corner; never reported as a figure."""


@dataclasses.dataclass
class Mos:
    name: str
    kind: str
    width: float
    length: float
    fingers: int
    drain: str
    gate: str
    source: str
    bulk: str
    half: str = ""
    group: str = ""


@dataclasses.dataclass
class Resistor:
    name: str
    first: str
    second: str
    width: float
    length: float
    segments: int


@dataclasses.dataclass
class Circuit:
    """Devices of the pair and its bias branch, with the header and load topology of a sizes file."""
    devices: list
    resistors: list


def circuit(table):
    """The pair and its bias branch from a sizes table, with the devices and nets of the cell's netlist."""
    devices, resistors = [], []
    for device in amplifier_pair.devices(table).values():
        size = table[device.slot]
        half = device.name[1] if device.name[:3] in ("xa_", "xb_") else ""
        devices.append(Mos(device.name, size.device, size.w / size.fingers, size.l, size.fingers, device.drain,
                           device.gate, device.source, device.bulk, half, device.slot))
    if table["topology.load_resistor"] == "series":
        size = table["load.resistor"]
        for half in ("a", "b"):
            resistors.append(Resistor(f"x{half}_rl", f"out_{half}", amplifier_pair.load_node(table, half), size.w,
                                      size.l, size.segments))
    size = table["bias.resistor"]
    resistors.append(Resistor("xbias_r", "bias", "vss", size.w, size.l, size.segments))
    return Circuit(devices, resistors)


class Bank:
    """Every device of the circuit at one corner, evaluated together."""

    def __init__(self, devices, corner, folder):
        self.devices = devices
        self.groups = []
        members_of = {}
        tables = {}
        for position, device in enumerate(devices):
            if device.kind not in KINDS:
                raise DeviceError(f"no table kind {device.kind!r}")
            table = load_table(device.kind, corner.process, corner.temperature, str(folder))
            tables[position] = table

            # Put kinds whose grids are equal in one group, so one gather serves them all
            grid = (tuple(table.vgs), tuple(table.vds), tuple(table.vbs))
            members_of.setdefault(grid, []).append(position)
        for grid, members in members_of.items():
            blocks = [tables[position].at(devices[position].length, devices[position].width) for position in members]
            self.groups.append(Group(numpy.array(members), blocks, tables[members[0]]))
        self.fingers = numpy.array([device.fingers for device in devices], dtype=float)

    def evaluate(self, vgs, vds, vbs, clip, full=True):
        """Quantities of every device, scaled by its fingers, as [device, quantity]; without full, only
        the current and conductances."""
        found = numpy.empty((len(self.devices), len(INDEX) if full else LOGGED))
        for group in self.groups:
            found[group.members] = group.evaluate(vgs[group.members], vds[group.members], vbs[group.members], clip, full)
        self.clipped = any(group.clipped for group in self.groups)
        return found * self.fingers[:, None]


class Solver:
    """The circuit at one corner: DC solutions, small-signal and capacitance matrices."""

    def __init__(self, cell, corner, folder=DEFAULT_FOLDER, kit="sky130A"):
        self.cell = cell
        self.corner = corner
        self.folder = folder
        self.bank = Bank(cell.devices, corner, folder)
        self.polarity = numpy.array([1.0 if KINDS[device.kind].polarity == "n" else -1.0 for device in cell.devices])
        self.resistances = [segment_count * resistor.resistance(item.width, item.length / segment_count, corner.resistance,
                                                                corner.temperature, folder, kit)
                            for item in cell.resistors for segment_count in [item.segments]]
        self.vt_shift = numpy.zeros(len(cell.devices))
        self.beta_scale = numpy.ones(len(cell.devices))
        self.setups = {}

    def nodes(self, fixed):
        names = []
        for device in self.cell.devices:
            for node in (device.drain, device.gate, device.source, device.bulk):
                if node not in fixed and node not in names:
                    names.append(node)
        for item in self.cell.resistors:
            for node in (item.first, item.second):
                if node not in fixed and node not in names:
                    names.append(node)
        return names

    def _terminal_voltages(self, voltages, rename):
        device_nodes = [[rename.get(node, node) for node in (d.drain, d.gate, d.source, d.bulk)] for d in self.cell.devices]
        return numpy.array([[voltages[node] for node in terminals] for terminals in device_nodes]), device_nodes

    def currents(self, voltages, rename, clip=True, full=True):
        """Drain-to-source current of every device and its derivatives by the terminal voltages."""
        terminal, names = self._terminal_voltages(voltages, rename)
        return self._currents(terminal, clip, full) + (names,)

    def _currents(self, terminal, clip, full):
        drain, gate, source, bulk = terminal.T
        sign = self.polarity

        # Orient each device so that its drain is the terminal further from its source supply
        forward = sign * (drain - source) >= 0
        high = numpy.where(forward, drain, source)
        low = numpy.where(forward, source, drain)
        vgs = sign * (gate - low) - self.vt_shift
        vds = sign * (high - low)
        vbs = sign * (low - bulk)
        values = self.bank.evaluate(vgs, vds, vbs, clip, full)
        scale = self.beta_scale
        current = values[:, INDEX["id"]] * scale
        gm = values[:, INDEX["gm"]] * scale
        gds = values[:, INDEX["gds"]] * scale
        gmbs = values[:, INDEX["gmbs"]] * scale

        # Current from drain to source and its partial derivatives, then undo the orientation
        direction = numpy.where(forward, 1.0, -1.0) * sign
        flow = direction * current
        by_gate = direction * sign * gm
        by_high = direction * sign * gds
        by_low = -direction * sign * (gm + gds + gmbs)
        by_bulk = direction * sign * gmbs
        by_drain = numpy.where(forward, by_high, by_low)
        by_source = numpy.where(forward, by_low, by_high)
        return flow, numpy.stack([by_drain, by_gate, by_source, by_bulk], axis=1), values, forward

    def _setup(self, fixed, rename):
        """Index arrays that stamp every device and resistor into the equations of the unknown nodes."""
        unknown = self.nodes(set(fixed) | set(rename))
        every = unknown + list(fixed)
        position = {node: number for number, node in enumerate(every)}
        size = len(unknown)
        terminals = numpy.array([[position[rename.get(node, node)] for node in (device.drain, device.gate, device.source,
                                                                                device.bulk)]
                                 for device in self.cell.devices])
        flow_rows, flow_devices, flow_signs = [], [], []
        rows, columns, devices, terms, signs = [], [], [], [], []
        for number, ends in enumerate(terminals):
            for terminal, sign in ((0, 1.0), (2, -1.0)):
                row = ends[terminal]
                if row >= size:
                    continue
                flow_rows.append(row)
                flow_devices.append(number)
                flow_signs.append(sign)
                for term, column in enumerate(ends):
                    if column < size:
                        rows.append(row)
                        columns.append(column)
                        devices.append(number)
                        terms.append(term)
                        signs.append(sign)

        # Resistors are linear, so they stamp one conductance matrix over every node
        conductance = numpy.zeros((size, len(every)))
        for item, value in zip(self.cell.resistors, self.resistances):
            first = position[rename.get(item.first, item.first)]
            second = position[rename.get(item.second, item.second)]
            for node, sign in ((first, 1.0), (second, -1.0)):
                if node < size:
                    conductance[node, first] += sign / value
                    conductance[node, second] -= sign / value
        return Setup(unknown, every, terminals, numpy.array(flow_rows, dtype=int), numpy.array(flow_devices, dtype=int),
                     numpy.array(flow_signs), numpy.array(rows, dtype=int), numpy.array(columns, dtype=int),
                     numpy.array(devices, dtype=int), numpy.array(terms, dtype=int), numpy.array(signs), conductance)

    def _equations(self, setup, everything, clip):
        flow, partial, _, _ = self._currents(everything[setup.terminals], clip, full=False)
        size = len(setup.unknown)
        residual = setup.conductance @ everything
        numpy.add.at(residual, setup.flow_rows, setup.flow_signs * flow[setup.flow_devices])
        jacobian = setup.conductance[:, :size].copy()
        numpy.add.at(jacobian, (setup.rows, setup.columns), setup.signs * partial[setup.devices, setup.terms])
        return residual, jacobian, flow

    def solve(self, fixed, rename=None, start=None, label="operating point"):
        """Node voltages where the currents into every node that is not fixed sum to zero."""
        rename = rename or {}
        key = (tuple(sorted(fixed)), tuple(sorted(rename.items())))
        if key not in self.setups:
            self.setups[key] = self._setup(fixed, rename)
        setup = self.setups[key]
        size = len(setup.unknown)
        vdd = self.corner.vdd
        everything = numpy.array([start.get(node, vdd / 2) if start else _guess(node, vdd) for node in setup.unknown]
                                 + [fixed[node] for node in setup.every[size:]])

        for iteration in range(MAX_ITERATIONS):
            residual, jacobian, flow = self._equations(setup, everything, clip=True)
            try:
                step = numpy.linalg.solve(jacobian, -residual)
            except numpy.linalg.LinAlgError:
                raise SolveError(f"{self.corner.name}: {label}: singular equations at iteration {iteration}") from None
            largest = numpy.max(numpy.abs(step))
            if largest > MAX_STEP:
                step *= MAX_STEP / largest
            everything[:size] += step
            if largest < TOLERANCE:
                break
        else:
            raise SolveError(f"{self.corner.name}: {label}: did not converge in {MAX_ITERATIONS} iterations "
                             f"(last step {largest:.3g} V)")

        # Check the solution against the grids, which the iterations were allowed to leave; the last
        # step was too small to move a point back inside, so an unclipped pass names the point
        if self.bank.clipped:
            self._equations(setup, everything, clip=False)
        scale = max(1e-9, float(numpy.max(numpy.abs(flow))))
        if numpy.max(numpy.abs(residual)) > 1e-6 * scale + 1e-13:
            raise SolveError(f"{self.corner.name}: {label}: currents do not balance "
                             f"({numpy.max(numpy.abs(residual)):.3g} A left)")
        return dict(zip(setup.every, everything))

    def supply_current(self, voltages, rename=None):
        flow, _, _, _, names = self.currents(voltages, rename or {}, clip=False)
        total = 0.0
        for number, terminals in enumerate(names):
            if terminals[0] == "vdd":
                total += flow[number]
            if terminals[2] == "vdd":
                total -= flow[number]
        return total

    def matrices(self, voltages, rename, nodes):
        """Conductance and capacitance matrices over the given nodes at an operating point."""
        flow, partial, values, forward, names = self.currents(voltages, rename, clip=False)
        index = {node: number for number, node in enumerate(nodes)}
        size = len(nodes)
        places = numpy.array([[index.get(node, -1) for node in terminals] for terminals in names])

        # Stamp each device's drain and source currents by its four terminal voltages
        conductance = numpy.zeros((size, size))
        for terminal, sign in ((0, 1.0), (2, -1.0)):
            rows = numpy.repeat(places[:, terminal][:, None], 4, axis=1)
            keep = (rows >= 0) & (places >= 0)
            numpy.add.at(conductance, (rows[keep], places[keep]), sign * partial[keep])

        # Stamp each device's charge derivatives, overlaps and junctions, turned back where it runs reversed
        blocks = _charges(values)
        order = numpy.where(forward[:, None], numpy.array([0, 1, 2, 3]), numpy.array([2, 1, 0, 3]))
        turned = numpy.take_along_axis(places, order, axis=1)
        rows = numpy.repeat(turned[:, :, None], 4, axis=2)
        columns = numpy.repeat(turned[:, None, :], 4, axis=1)
        keep = (rows >= 0) & (columns >= 0)
        capacitance = numpy.zeros((size, size))
        numpy.add.at(capacitance, (rows[keep], columns[keep]), blocks[keep])

        for item, value in zip(self.cell.resistors, self.resistances):
            first, second = rename.get(item.first, item.first), rename.get(item.second, item.second)
            for node, sign in ((first, 1.0), (second, -1.0)):
                for other, other_sign in ((first, 1.0), (second, -1.0)):
                    if node in index and other in index:
                        conductance[index[node], index[other]] += sign * other_sign / value
        return conductance, capacitance


def operating_point(table, corner, folder=DEFAULT_FOLDER, kit="sky130A"):
    """Node voltages of the pair held at its trip points, and every device's quantities there by name."""
    solver = Solver(circuit(table), corner, folder, kit)
    short = _phi1(solver, corner)
    held = _drive(solver, corner, short["out_a"], short["out_b"], short, "phi2 operating point at the trip points")
    _, _, values, _, _ = solver.currents(held, {}, clip=False)
    devices = {device.name: {name: float(values[number, position]) for name, position in INDEX.items()}
               for number, device in enumerate(solver.cell.devices)}
    return held, devices


def _charges(values):
    """The matrices dQi/dVj over drain, gate, source and bulk of every device, [device, 4, 4], overlaps
    and junctions included."""
    get = {name: values[:, position] for name, position in INDEX.items()}
    matrix = numpy.zeros((len(values), 4, 4))

    # Rows and columns sum to zero, which gives the bulk column and the source row
    for row, entries in ((0, ("cdd", "cdg", "cds")), (1, ("cgd", "cgg", "cgs")), (3, ("cbd", "cbg", "cbs"))):
        for column, name in enumerate(entries):
            matrix[:, row, column] = get[name]
        matrix[:, row, 3] = -(get[entries[0]] + get[entries[1]] + get[entries[2]])
    matrix[:, 2] = -(matrix[:, 0] + matrix[:, 1] + matrix[:, 3])
    for first, second, name in ((1, 0, "cgdo"), (1, 2, "cgso"), (0, 3, "capbd"), (2, 3, "capbs")):
        matrix[:, first, first] += get[name]
        matrix[:, second, second] += get[name]
        matrix[:, first, second] -= get[name]
        matrix[:, second, first] -= get[name]
    return matrix


def _guess(node, vdd):
    if node.startswith("hdr"):
        return vdd - 0.05
    if node == "bias":
        return vdd - 0.55
    if node.startswith("lp"):
        return vdd * 0.75
    if node.startswith("ln"):
        return vdd * 0.25
    return vdd / 2


@dataclasses.dataclass
class Setup:
    unknown: list
    every: list
    terminals: numpy.ndarray
    flow_rows: numpy.ndarray
    flow_devices: numpy.ndarray
    flow_signs: numpy.ndarray
    rows: numpy.ndarray
    columns: numpy.ndarray
    devices: numpy.ndarray
    terms: numpy.ndarray
    signs: numpy.ndarray
    conductance: numpy.ndarray


@dataclasses.dataclass
class Figures:
    corner: str
    values: dict

    def lines(self):
        return [f"{name} = {self.values[name]:.6g}" for name in FIGURES if name in self.values]


def evaluate(table, corner, c1=DEFAULT_C1, c2=DEFAULT_C2, folder=DEFAULT_FOLDER, mismatch_fits=None, kit="sky130A",
             with_mismatch=True):
    """Every figure of the pair at one corner."""
    cell = circuit(table)
    solver = Solver(cell, corner, folder, kit)
    figures = _figures(solver, corner, c1, c2)
    if with_mismatch:
        fits = mismatch_fits or mismatch.load_fits(folder, kit)
        figures.values["gain_mismatch_pct"] = _gain_mismatch(solver, corner, fits)
    return figures


def _phi1(solver, corner):
    fixed = {"vdd": corner.vdd, "vss": 0.0}
    rename = {"in_a": "out_a", "in_b": "out_b"}
    return solver.solve(fixed, rename, label="phi1 operating point (inputs shorted to outputs)")


def _drive(solver, corner, in_a, in_b, start, label):
    fixed = {"vdd": corner.vdd, "vss": 0.0, "in_a": in_a, "in_b": in_b}
    return solver.solve(fixed, start=start, label=label)


def _figures(solver, corner, c1, c2):
    short = _phi1(solver, corner)
    trip_a, trip_b = short["out_a"], short["out_b"]
    values = {"trip_v": trip_a, "current_ua": solver.supply_current(short, {"in_a": "out_a", "in_b": "out_b"}) * 1e6}

    # Small-signal gain and output resistance with the halves driven in opposite directions
    held = dict(short, in_a=trip_a, in_b=trip_b)
    nodes, conductance, capacitance, unknown, response = _differential(solver, held)
    place = {node: number for number, node in enumerate(nodes)}
    inner = [place[node] for node in unknown]
    inputs = [place["in_a"], place["in_b"]]
    drive = numpy.array([1.0, -1.0])
    out_a = unknown.index("out_a")
    out_b = unknown.index("out_b")
    gain = -response[out_a]
    test = numpy.zeros(len(unknown))
    test[out_a], test[out_b] = 1.0, -1.0
    resistance = numpy.linalg.solve(conductance[numpy.ix_(inner, inner)], test)[out_a]
    values["gain"] = gain
    values["gm_us"] = gain / resistance * 1e6

    # Take the swing asymmetry at plus and minus 18 mV, starting Newton from the small-signal response
    start = {node: held[node] + STEP * change for node, change in zip(unknown, response)}
    swung = _drive(solver, corner, trip_a + STEP, trip_b - STEP, start, "phi2 at +18 mV and -18 mV")
    values["shift_mv"] = ((swung["out_a"] - trip_a) + (swung["out_b"] - trip_b)) / 2 * 1e3

    # Input capacitance in phi2, each output loaded by C2 in series with the latch
    load = c2 * LATCH_LOAD / (c2 + LATCH_LOAD)
    omega = 2 * math.pi * INPUT_FREQUENCY
    admittance = conductance + 1j * omega * capacitance
    for node in ("out_a", "out_b"):
        admittance[place[node], place[node]] += 1j * omega * load
    voltages = numpy.zeros(len(nodes), dtype=complex)
    voltages[inputs] = drive
    voltages[inner] = numpy.linalg.solve(admittance[numpy.ix_(inner, inner)],
                                         -admittance[numpy.ix_(inner, inputs)] @ drive)
    current = capacitance[place["in_a"]] @ voltages
    values["cin_ff"] = float(numpy.real(current)) * 1e15

    # Phi1 node: input and output shorted, C1 to ground and C2 to vcm, pushed differentially
    rename = {"in_a": "out_a", "in_b": "out_b"}
    nodes = solver.nodes({"vdd", "vss", "in_a", "in_b"})
    conductance, capacitance = solver.matrices(short, rename, nodes)
    place = {node: number for number, node in enumerate(nodes)}
    omega = 2 * math.pi * NODE_FREQUENCY
    admittance = conductance + 1j * omega * capacitance
    for node in ("out_a", "out_b"):
        admittance[place[node], place[node]] += 1j * omega * (c1 + c2)
    push = numpy.zeros(len(nodes), dtype=complex)
    push[place["out_a"]], push[place["out_b"]] = 1.0, -1.0
    node_admittance = 1.0 / numpy.linalg.solve(admittance, push)[place["out_a"]]
    node_capacitance = node_admittance.imag / omega
    values["node_ff"] = node_capacitance * 1e15
    values["tau_ns"] = node_capacitance / node_admittance.real * 1e9
    return Figures(corner.name, values)


def _differential(solver, held):
    """Matrices at the phi2 operating point, and the response of the other nodes to +1 on in_a and -1 on in_b."""
    nodes = solver.nodes({"vdd", "vss"})
    conductance, capacitance = solver.matrices(held, {}, nodes)
    place = {node: number for number, node in enumerate(nodes)}
    unknown = [node for node in nodes if node not in ("in_a", "in_b")]
    inner = [place[node] for node in unknown]
    inputs = [place["in_a"], place["in_b"]]
    response = numpy.linalg.solve(conductance[numpy.ix_(inner, inner)],
                                  -conductance[numpy.ix_(inner, inputs)] @ numpy.array([1.0, -1.0]))
    return nodes, conductance, capacitance, unknown, response


def _gain_mismatch(solver, corner, fits):
    """Sigma of the gain difference of the halves in percent, from each half-a device's VT and current factor."""
    nominal = _difference(solver, corner)
    cell = solver.cell
    groups = {}
    for position, device in enumerate(cell.devices):
        if device.half == "a":
            groups.setdefault(device.group, []).append(position)
    variance = 0.0
    for members in groups.values():
        device = cell.devices[members[0]]
        area = sum(cell.devices[m].width * cell.devices[m].fingers * cell.devices[m].length for m in members)
        sigma_vt, sigma_beta = fits.sigma(device.kind, area)
        for kind_of_shift, size in (("vt", sigma_vt), ("beta", sigma_beta)):
            if size == 0:
                continue
            if kind_of_shift == "vt":
                solver.vt_shift[members] = size
            else:
                solver.beta_scale[members] = 1.0 + size
            try:
                shifted = _difference(solver, corner)
            finally:
                solver.vt_shift[:] = 0.0
                solver.beta_scale[:] = 1.0
            variance += (shifted - nominal) ** 2

    # Both halves carry independent devices of the same sizes
    return 100 * math.sqrt(2 * variance)


def _difference(solver, corner):
    """Gain of half a minus gain of half b, over their mean."""
    short = _phi1(solver, corner)
    held = dict(short, in_a=short["out_a"], in_b=short["out_b"])
    _, _, _, unknown, response = _differential(solver, held)
    gain_a = -response[unknown.index("out_a")]
    gain_b = response[unknown.index("out_b")]
    return 2 * (gain_a - gain_b) / (gain_a + gain_b)
