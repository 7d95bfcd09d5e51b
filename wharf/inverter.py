"""Amplifier solver"""

import dataclasses
import functools
import math

import numpy

from wharf import conditions, netlist, wiring
from wharf.cells import amplifier_pair
from wharf.devices import DEFAULT_FOLDER, DEFAULT_KIT, KINDS, DeviceError, resistor
from wharf.devices.lookup import INDEX, Bank, lookup

NODE_FREQUENCY = 1e3
MAX_ITERATIONS = 200
MAX_STEP = 0.1
TOLERANCE = 1e-8

# Figures by the names that the benches print; the gain difference is given as its mismatch sigma
FIGURES = ("trip_v", "supply_ua", "gain", "gm_us", "shift_mv", "cin_ff", "node_ff", "tau_ns")
SPREADS = ("gain_difference_pct",)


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


@dataclasses.dataclass
class Resistor:
    """One segment of a poly resistor."""
    name: str
    first: str
    second: str
    width: float
    length: float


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
        devices.append(Mos(device.name, size.device, size.w, size.l, size.fingers, device.drain, device.gate,
                           device.source, device.bulk, half))
    for name, start, end, inner, size in amplifier_pair.resistor_chains(table).values():
        nodes = netlist.resistor_nodes(start, end, inner, size.segments)
        resistors += [Resistor(f"{name}{number}", nodes[number - 1], nodes[number], size.w, size.segment_length)
                      for number in range(1, size.segments + 1)]
    return Circuit(devices, resistors)


class Solver:
    """The circuit at one corner: DC solutions, small-signal and capacitance matrices.

    With a wiring table (drawn), the figures are those of the drawn cell: each node's wiring
    capacitance and coupling from the cell's last extraction is added to the devices' own, and every
    finger takes the kit's threshold shift of a finger, because the extraction lists each one as a
    device of its own."""

    def __init__(self, cell, corner, folder=DEFAULT_FOLDER, kit=DEFAULT_KIT, drawn=None):
        self.cell = cell
        self.corner = corner
        instances = []
        for device in cell.devices:
            if device.kind not in KINDS:
                raise DeviceError(f"{device.name}: no table kind {device.kind!r}")
            # Read a drawn device finger by finger, as its extraction lists it
            table = lookup(device.kind, corner.process, corner.temperature, folder, kit)
            instances.append(table.instance(device.width, device.length, device.fingers, separate=drawn is not None))
        self.bank = Bank(instances, [device.name for device in cell.devices])
        self.polarity = numpy.array([1.0 if KINDS[device.kind].polarity == "n" else -1.0 for device in cell.devices])
        self.resistances = [resistor.resistance(item.width, item.length, corner.resistance, corner.temperature,
                                                folder, kit) for item in cell.resistors]
        self.drawn = drawn
        if drawn is not None:
            known = set(self.nodes(set()))
            named = {node for pair in drawn.coupling for node in pair} | set(drawn.ground)
            strays = sorted(named - known - {"vdd", "vss"})
            if strays:
                raise SolveError(f"{drawn.path}: nodes {', '.join(strays)} are not nodes of this circuit, so the wiring "
                                 "table belongs to another topology; predict the schematic with --schematic")

        # Rise of each threshold magnitude above the kit's nominal, as a mismatch draw moves it
        self.threshold = numpy.zeros(len(cell.devices))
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
        vgs = sign * (gate - low)
        vds = sign * (high - low)
        vbs = sign * (low - bulk)
        values = self.bank.evaluate(vgs, vds, vbs, clip, full, self.threshold)
        current = values[:, INDEX["id"]]
        gm = values[:, INDEX["gm"]]
        gds = values[:, INDEX["gds"]]
        gmbs = values[:, INDEX["gmbs"]]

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
        self._stamp_resistors(conductance, position, rename)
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
            try:
                self._equations(setup, everything, clip=False)
            except DeviceError as error:
                raise SolveError(f"{self.corner.name}: {label}: {error}") from None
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

        self._stamp_resistors(conductance, index, rename)

        # Add the wiring of the drawn cell; a coupling inside one node, as in and out shorted, is none
        if self.drawn is not None:
            for node, value in self.drawn.ground.items():
                node = rename.get(node, node)
                if node in index:
                    capacitance[index[node], index[node]] += value
            for pair, value in self.drawn.coupling.items():
                first, second = (index.get(rename.get(node, node)) for node in pair)
                for row, column in ((first, first), (second, second), (first, second), (second, first)):
                    if row is not None and column is not None:
                        capacitance[row, column] += value if row == column else -value
        return conductance, capacitance

    def _stamp_resistors(self, matrix, position, rename):
        """Add each resistor's conductance to the rows and columns of its ends that the matrix holds."""
        rows, columns = matrix.shape
        for item, value in zip(self.cell.resistors, self.resistances):
            ends = [position.get(rename.get(node, node)) for node in (item.first, item.second)]
            for row, row_sign in zip(ends, (1.0, -1.0)):
                if row is None or row >= rows:
                    continue
                for column, column_sign in zip(ends, (1.0, -1.0)):
                    if column is not None and column < columns:
                        matrix[row, column] += row_sign * column_sign / value


def operating_point(table, corner, folder=DEFAULT_FOLDER, kit=DEFAULT_KIT):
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
    spreads: dict = dataclasses.field(default_factory=dict)

    def lines(self):
        found = [f"{name} = {self.values[name]:.6g}" for name in FIGURES if name in self.values]
        return found + [f"{name}.sigma = {self.spreads[name]:.6g}" for name in SPREADS if name in self.spreads]


def evaluate(table, corner, c1=None, c2=None, folder=DEFAULT_FOLDER, kit=DEFAULT_KIT, with_mismatch=True,
             schematic=False, wiring=None):
    """Every figure of the pair at one corner, of the drawn cell unless schematic is set; C1 and C2
    default to the bench conditions. The drawn cell's wiring is the committed table unless another
    is given."""
    bench = _conditions()
    cell = circuit(table)
    drawn = None if schematic else wiring or _wiring(amplifier_pair.NAME)
    solver = Solver(cell, corner, folder, kit, drawn)
    figures = _figures(solver, corner, bench, bench.c1 if c1 is None else c1, bench.c2 if c2 is None else c2)
    if with_mismatch:
        figures.spreads["gain_difference_pct"] = _gain_mismatch(solver, corner)
    return figures


def _conditions():
    """The bench conditions, read again only when their file changes."""
    path = conditions.ROOT / conditions.DEFAULT_PATH
    try:
        stamp = path.stat().st_mtime_ns
    except FileNotFoundError:
        stamp = None
    return _read_conditions(stamp)


@functools.lru_cache(maxsize=4)
def _read_conditions(stamp):
    return conditions.load()


def _wiring(cell):
    """The cell's wiring table, read again only when its file changes."""
    path = wiring.path_of(cell)
    try:
        stamp = path.stat().st_mtime_ns
    except FileNotFoundError:
        stamp = None
    return _read_wiring(cell, stamp)


@functools.lru_cache(maxsize=8)
def _read_wiring(cell, stamp):
    return wiring.load(cell)


def _phi1(solver, corner):
    fixed = {"vdd": corner.vdd, "vss": 0.0}
    rename = {"in_a": "out_a", "in_b": "out_b"}
    return solver.solve(fixed, rename, label="phi1 operating point (inputs shorted to outputs)")


def _drive(solver, corner, in_a, in_b, start, label):
    fixed = {"vdd": corner.vdd, "vss": 0.0, "in_a": in_a, "in_b": in_b}
    return solver.solve(fixed, start=start, label=label)


def _figures(solver, corner, bench, c1, c2):
    short = _phi1(solver, corner)
    trip_a, trip_b = short["out_a"], short["out_b"]
    values = {"trip_v": trip_a, "supply_ua": solver.supply_current(short, {"in_a": "out_a", "in_b": "out_b"}) * 1e6}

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

    # Keep the output node's own capacitance for the noise budget; no bench prints it
    values["out_ff"] = capacitance[place["out_a"], place["out_a"]] * 1e15

    # Take the swing asymmetry at plus and minus the bench's step, starting Newton from the small-signal response
    step = bench.shift_step
    start = {node: held[node] + step * change for node, change in zip(unknown, response)}
    swung = _drive(solver, corner, trip_a + step, trip_b - step, start,
                   f"phi2 at +{step * 1e3:g} mV and -{step * 1e3:g} mV")
    values["shift_mv"] = ((swung["out_a"] - trip_a) + (swung["out_b"] - trip_b)) / 2 * 1e3

    # Input capacitance in phi2, each output loaded by C2 in series with the latch
    load = c2 * bench.latch_load / (c2 + bench.latch_load)
    omega = 2 * math.pi * bench.input_frequency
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


def _gain_mismatch(solver, corner):
    """Sigma of the gain difference of the halves in percent, from the kit's threshold mismatch of
    each device of half a, each moved by its own sigma in turn."""
    nominal = _difference(solver, corner)
    variance = 0.0
    for position, device in enumerate(solver.cell.devices):
        if device.half != "a":
            continue
        solver.threshold[position] = solver.bank.sigma[position]
        try:
            shifted = _difference(solver, corner)
        finally:
            solver.threshold[position] = 0.0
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
