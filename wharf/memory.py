"""Memory error"""

import dataclasses
import functools
import math
import re

import numpy
import scipy.interpolate

from wharf import budget, inverter, netlist
from wharf.cells import amplifier_pair
from wharf.devices import DEFAULT_FOLDER, DEFAULT_KIT, DIFFUSION, DeviceError, kit_root
from wharf.devices import kit as kit_cards

# Clock of one period (s); a switch acts at the middle of its clock's edge
PERIOD = 100e-9
OPPOSITE = -20e-3
EDGE = 0.5e-9
PHI2_END = 95e-9

# Bench drive of each left plate: the input resistor and the switch in series (Ohm)
SOURCE_RESISTANCE = 1.1e3

# Time step of the large-signal part of the reset phase, and the share of a merged node's current
# left to the nonlinearity below which the rest of the phase is propagated in one step. The steps
# go on for FOLLOW time constants of the left plate after every change of its source, because the
# merged node moves only as the plate follows.
STEP = 0.2e-9
LINEAR_ENOUGH = 1e-2
FOLLOW = 5

# Deviations of the merged node at which the nonlinear current is solved, as fractions of the
# largest one reached, and the small deviation that gives the slope at the trip point
CURVE_POINTS = (0.125, 0.25, 0.5, 0.75, 1.0)
SLOPE_DEVIATION = 0.5e-3
CURVE_MARGIN = 1.5
CURVE_GRID = 801
LEAST_RANGE = 5e-3

HALVES = ("a", "b")
PROCESS_DRAW = re.compile(r"\{([^{}]*)\}\s*\+\s*process_mc_factor\s*\*\s*mc_pr_switch\s*\*\s*gauss\([^()]*\)",
                          re.IGNORECASE)

# Junction parameters of the kit's source and drain diodes, by their BSIM4 names, with the
# nominal temperature of the cards (C)
JUNCTION = ("cjs", "cjsws", "cjswgs", "mjs", "mjsws", "mjswgs", "pbs", "pbsws", "pbswgs", "tcj", "tcjsw", "tcjswg",
            "tpb", "tpbsw", "tpbswg", "tnom")

# Passes of the periodic state from a phi1 that ended at the trip point, and Newton passes of a
# large-signal phi2 state; each pass of either leaves under a tenth of the error before it
PERIODIC_PASSES = 3
SETTLE_PASSES = 5
SETTLE_TOLERANCE = 1e-6


class MemoryFigureError(ValueError):
    """An input or a corner from which the memory error can't be predicted, with the field named."""


@dataclasses.dataclass(frozen=True)
class Memory:
    """Input-referred memory error (V) of both cases, and the one that the bench prints."""
    plus: float
    minus: float
    gain: float

    @property
    def worst(self):
        return pick(self.plus, self.minus)


def pick(plus, minus):
    """The error of larger magnitude with its sign; plus where both are equal, as the bench does."""
    return minus if abs(minus) > abs(plus) else plus


def memory_error(table, corner, c1=None, c2=None, schematic=False, wiring=None, input_edge=1e-9,
                 folder=DEFAULT_FOLDER, kit=DEFAULT_KIT):
    """Memory error of the front end after an opposite 20 mV period, as the two-phase bench measures it.

    C1 and C2 default to the bench conditions; the drawn cell's wiring is the committed table unless
    another is given, and schematic drops it."""
    bench = inverter._conditions()
    c1 = bench.c1 if c1 is None else c1
    c2 = bench.c2 if c2 is None else c2
    for name, value in (("c1", c1), ("c2", c2), ("input_edge", input_edge)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MemoryFigureError(f"memory error at {getattr(corner, 'name', corner)}: {name} = {value!r} "
                                    "is not a finite number")
    if c1 <= 0 or c2 <= 0:
        raise MemoryFigureError(f"memory error at {corner.name}: c1 = {c1!r} F and c2 = {c2!r} F must both be "
                                "positive capacitances")
    if not 0 <= input_edge <= budget.PHI1E_END - EDGE:
        raise MemoryFigureError(f"memory error at {corner.name}: input_edge = {input_edge!r} s is outside the reset "
                                f"phase (0 to {(budget.PHI1E_END - EDGE) * 1e9:g} ns)")

    drawn = None if schematic else wiring or inverter._wiring(amplifier_pair.NAME)
    try:
        solver = inverter.Solver(inverter.circuit(table), corner, folder, kit, drawn)
        model = Model(solver, table, corner, c1, c2, bench.latch_load, input_edge, kit)
        return model.memory()
    except (inverter.SolveError, DeviceError) as error:
        raise MemoryFigureError(f"memory error: {error}") from None


class Model:
    """The pair with the bench's capacitors and switches, linearised at its trip point, with the
    large-signal current of a shorted half and the large-signal phi2 states of the previous period."""

    def __init__(self, solver, table, corner, c1, c2, latch_load, input_edge, kit=DEFAULT_KIT):
        self.solver = solver
        self.corner = corner
        self.c1 = c1
        self.c2 = c2
        self.latch_load = latch_load
        self.input_edge = input_edge

        # Trip point of both halves shorted, then every node's matrices there
        self.short = inverter._phi1(solver, corner)
        self.held = dict(self.short, in_a=self.short["out_a"], in_b=self.short["out_b"])
        self.circuit_nodes = solver.nodes({"vdd", "vss"})
        conductance, capacitance = solver.matrices(self.held, {}, self.circuit_nodes)
        self.junctions = junction_correction(solver, table, self.held, self.circuit_nodes, kit)
        capacitance = capacitance + self.junctions
        self.device_capacitance = capacitance

        # Add the plates of C1 and C2 and the sources that drive the left plates
        extra = [f"left_{half}" for half in HALVES] + [f"right_{half}" for half in HALVES] \
            + [f"source_{half}" for half in HALVES]
        self.nodes = self.circuit_nodes + extra
        self.place = {node: number for number, node in enumerate(self.nodes)}
        size = len(self.nodes)
        inner = len(self.circuit_nodes)
        self.capacitance = numpy.zeros((size, size))
        self.capacitance[:inner, :inner] = capacitance
        self.passive = numpy.zeros((size, size))
        for half in HALVES:
            self._couple(self.passive, f"left_{half}", f"in_{half}", c1)
            self._couple(self.passive, f"out_{half}", f"right_{half}", c2)
            self.passive[self.place[f"right_{half}"], self.place[f"right_{half}"]] += latch_load
        self.capacitance += self.passive
        self.conductance = numpy.zeros((size, size))
        self.conductance[:inner, :inner] = conductance
        self.drive = numpy.zeros((size, size))
        for half in HALVES:
            self._couple(self.drive, f"left_{half}", f"source_{half}", 1 / SOURCE_RESISTANCE)
        self.phases = {}
        self.propagators = {}

    def _couple(self, matrix, first, second, value):
        one, two = self.place[first], self.place[second]
        matrix[one, one] += value
        matrix[two, two] += value
        matrix[one, two] -= value
        matrix[two, one] -= value

    # Phases of the period

    def phase(self, reset, left, right):
        """Reduced coordinates of one switch setting: the reset merges input and output, left connects
        the left plates to their sources, right holds the right plates at vcm."""
        key = (reset, left, right)
        if key not in self.phases:
            self.phases[key] = Phase(self, reset, left, right)
        return self.phases[key]

    def propagator(self, phase, duration):
        key = (id(phase), round(duration * 1e15))
        if key not in self.propagators:
            self.propagators[key] = phase.propagator(duration)
        return self.propagators[key]

    # Sources of the left plates, as deviations from the input common mode

    @staticmethod
    def opposite(vid):
        """Sources in phi1: half a samples inm, half b samples inp."""
        return numpy.array([-vid / 2, vid / 2])

    @staticmethod
    def own(vid):
        return numpy.array([vid / 2, -vid / 2])

    def memory(self):
        decided, opposite = budget.DECIDED, OPPOSITE
        cases = ((decided, opposite), (-decided, -opposite))
        self.input_capacitance = self._input_capacitance()
        self.states = {}
        for vid in (decided, opposite):
            self.states[vid] = self.settled(vid)
            self.states[-vid] = self.settled(-vid, self.states[vid][2][::-1])
        self.curve(cases)

        # Periodic state at plus and minus the decided input
        periodic = {}
        for vid, _ in cases:
            periodic[vid] = None
            for _ in range(PERIODIC_PASSES):
                periodic[vid] = self.reset(self.charge(vid, periodic[vid]), vid, vid)

        # The opposite period after the periodic state, then the decided one after it
        after = {}
        for vid, other in cases:
            before = self.reset(self.charge(vid, periodic[vid]), vid, other)
            after[vid] = self.reset(self.charge(other, before), other, vid)

        decisions = {vid: self.decision(periodic[vid], vid) for vid in (decided, -decided)}
        gain = (decisions[decided] - decisions[-decided]) / (2 * decided)
        if not math.isfinite(gain) or gain <= 0:
            raise MemoryFigureError(f"memory error at {self.corner.name}: the periodic decisions give 2A = {gain:.4g}, "
                                    "so no error can be referred to the input")
        errors = [(self.decision(after[vid], vid) - decisions[vid]) / gain for vid in (decided, -decided)]
        if not all(map(math.isfinite, errors)):
            raise MemoryFigureError(f"memory error at {self.corner.name}: the decisions after an opposite period "
                                    f"are not finite ({errors[0]!r}, {errors[1]!r})")
        return Memory(errors[0], errors[1], gain)

    # Previous period

    def _input_capacitance(self):
        """Charge drawn by each input per volt in phi2, Miller part included, the other input held."""
        inner = len(self.circuit_nodes)
        conductance = self.conductance[:inner, :inner]
        inputs = [self.place[f"in_{half}"] for half in HALVES]
        others = [number for number in range(inner) if number not in inputs]
        response = numpy.zeros((inner, 2))
        response[inputs, [0, 1]] = 1.0
        response[others] = -numpy.linalg.solve(conductance[numpy.ix_(others, others)],
                                               conductance[numpy.ix_(others, inputs)])
        charge = self.device_capacitance @ response
        return numpy.array([charge[inputs[0], 0], charge[inputs[1], 1]])

    def settled(self, vid, guess=None):
        """Every node's deviation and charge at the end of phi2 of a period at vid whose phi1 ended
        exactly at the trip point, solved at large signal, and the input deviations of both halves;
        guess starts the input deviations."""
        inner = len(self.circuit_nodes)
        trip = numpy.array([self.held[node] for node in self.circuit_nodes])
        inputs = [self.place[f"in_{half}"] for half in HALVES]
        outputs = [self.place[f"out_{half}"] for half in HALVES]

        # Find the input deviations that keep the charge that phi1 left on each input node
        target = self.c1 * (self.own(vid) - self.opposite(vid))
        entry = self.c1 + self.input_capacitance
        deviation = target / entry if guess is None else numpy.array(guess)
        start = self.held
        for _ in range(SETTLE_PASSES):
            voltages = inverter._drive(self.solver, self.corner, self.held["in_a"] + deviation[0],
                                       self.held["in_b"] + deviation[1], start,
                                       f"phi2 at {vid * 1e3:+g} mV after phi1 at the trip point")
            change = numpy.array([voltages[node] for node in self.circuit_nodes]) - trip
            _, capacitance = self.solver.matrices(voltages, {}, self.circuit_nodes)
            charge = (self.device_capacitance + capacitance + self.junctions) / 2 @ change
            correction = (target - charge[inputs] - self.c1 * deviation) / entry
            start = voltages
            if numpy.max(numpy.abs(correction)) < SETTLE_TOLERANCE:
                break
            deviation = deviation + correction

        # Add the plates: left on the own input, right floating from vcm with the latch load
        state = numpy.zeros(len(self.nodes))
        state[:inner] = change
        for number, half in enumerate(HALVES):
            state[self.place[f"left_{half}"]] = self.own(vid)[number]
            state[self.place[f"source_{half}"]] = self.own(vid)[number]
            state[self.place[f"right_{half}"]] = self.c2 * change[outputs[number]] / (self.c2 + self.latch_load)
        total = self.passive @ state
        total[:inner] += charge
        return state, total, deviation

    def charge(self, vid, ending):
        """Every node's charge as the next reset closes, from the large-signal phi2 state at vid and
        the linear carry of what its phi1 left beyond the trip point (none where ending is None)."""
        _, total, _ = self.states[vid]
        if ending is None:
            return total
        ideal = numpy.zeros(len(self.nodes))
        for number, half in enumerate(HALVES):
            ideal[self.place[f"left_{half}"]] = self.opposite(vid)[number]
            ideal[self.place[f"source_{half}"]] = self.opposite(vid)[number]
        carried = self.run(ending - ideal, self.schedule(0.0, PERIOD + EDGE / 2), zero=True)
        return total + self.capacitance @ carried

    # Reset phase

    def curve(self, cases):
        """Current leaving a merged node beyond the linear model, against its deviation, solved over
        the range that the reset phase reaches."""
        phase = self.phase(True, True, True)
        merged = [self.place[f"out_{half}"] for half in HALVES]
        reach = LEAST_RANGE / CURVE_MARGIN
        for decided, opposite in cases:
            for before, after in ((decided, decided), (decided, opposite), (opposite, decided)):
                forced = numpy.concatenate([self.opposite(before), [0.0, 0.0]])
                _, total, _ = self.states[before]
                state = phase.full(phase.enter(total, forced), forced)
                jump = numpy.abs(self.opposite(after) - self.opposite(before)) * self.c1 / (self.c1 + self.c2)
                reach = max(reach, float(numpy.max(numpy.abs(state[merged]) + jump)))
        reach *= CURVE_MARGIN

        deviations = [SLOPE_DEVIATION] + [reach * share for share in CURVE_POINTS]
        leaving = {0.0: 0.0}
        start = self.short
        rename = {f"in_{half}": f"out_{half}" for half in HALVES}
        for deviation in deviations:
            fixed = {"vdd": self.corner.vdd, "vss": 0.0, "out_a": self.short["out_a"] + deviation,
                     "out_b": self.short["out_b"] - deviation}
            voltages = self.solver.solve(fixed, rename, start,
                                         f"reset phase at {deviation * 1e3:+.3g} mV and {-deviation * 1e3:+.3g} mV")
            currents = self._leaving(voltages, rename)
            leaving[deviation] = currents["out_a"]
            leaving[-deviation] = currents["out_b"]
            start = voltages
        self.slope = (leaving[SLOPE_DEVIATION] - leaving[-SLOPE_DEVIATION]) / (2 * SLOPE_DEVIATION)
        points = sorted(leaving)
        spline = scipy.interpolate.CubicSpline(points, [leaving[point] - self.slope * point for point in points])
        self.grid = numpy.linspace(-reach, reach, CURVE_GRID)
        self.table = spline(self.grid)
        self.reach = reach

    def excess(self, deviation):
        """Current leaving a merged node beyond its linear part (A) at a deviation (V)."""
        return numpy.interp(deviation, self.grid, self.table)

    def _leaving(self, voltages, rename):
        """Current leaving every node through the devices and resistors."""
        flow, _, _, _, names = self.solver.currents(voltages, rename, clip=False)
        leaving = dict.fromkeys(voltages, 0.0)
        for number, terminals in enumerate(names):
            leaving[terminals[0]] += flow[number]
            leaving[terminals[2]] -= flow[number]
        for item, value in zip(self.solver.cell.resistors, self.solver.resistances):
            first, second = (rename.get(node, node) for node in (item.first, item.second))
            current = (voltages[first] - voltages[second]) / value
            leaving[first] += current
            leaving[second] -= current
        return leaving

    def reset(self, charge, before, vid):
        """Every node's deviation as the reset opens, from the charge as it closed; the inputs step
        from the previous period's vid to this one's at the input edge."""
        phase = self.phase(True, True, True)
        first = numpy.concatenate([self.opposite(before), [0.0, 0.0]])
        second = numpy.concatenate([self.opposite(vid), [0.0, 0.0]])
        state = phase.enter(charge, first)
        state = self.settle(phase, state, first, self.input_edge)
        state = self.settle(phase, state, second, budget.PHI1E_END - self.input_edge)
        return phase.full(state, second)

    def settle(self, phase, state, forced, duration):
        """Step the merged nodes with their large-signal current until the linear model holds, then
        propagate the rest of the interval at once."""
        merged = [list(phase.dynamic).index(phase.free.index(f"out_{half}")) for half in HALVES]
        following = FOLLOW * SOURCE_RESISTANCE * self.c1
        elapsed = 0.0
        while duration - elapsed > 1e-15:
            deviation = state[merged]
            if numpy.max(numpy.abs(deviation)) > self.reach:
                raise MemoryFigureError(f"memory error at {self.corner.name}: the reset phase reaches "
                                        f"{numpy.max(numpy.abs(deviation)) * 1e3:.3g} mV, beyond the "
                                        f"{self.reach * 1e3:.3g} mV of the solved current")
            excess = self.excess(deviation)
            if elapsed >= following and numpy.all(numpy.abs(excess) <= LINEAR_ENOUGH * abs(self.slope)
                                                   * numpy.abs(deviation)):
                step, excess = duration - elapsed, numpy.zeros(2)
            else:
                step = min(STEP, duration - elapsed)
            exponential, integral = self.propagator(phase, step)
            state = exponential @ state + integral @ numpy.concatenate([forced, excess])
            elapsed += step
        return state

    # Gap, phi2 and decision

    def schedule(self, vid, end):
        """Switch settings from the reset's opening to end (s after the period starts), each with its
        duration and the sources of the left plates."""
        opening = budget.PHI1E_END + EDGE / 2
        steps = [
            (self.phase(False, True, True), budget.PHI1_END + EDGE / 2, numpy.concatenate([self.opposite(vid),
                                                                                          [0.0, 0.0]])),
            (self.phase(False, False, False), budget.PHI2_START + EDGE / 2, self.own(vid)),
            (self.phase(False, True, False), PHI2_END + EDGE / 2, self.own(vid)),
            (self.phase(False, False, False), PERIOD + EDGE / 2, self.own(vid)),
        ]
        found, time = [], opening
        for phase, stop, forced in steps:
            stop = min(stop, end)
            if stop > time:
                found.append((phase, stop - time, forced))
                time = stop
        return found

    def run(self, state, schedule, zero=False):
        """Every node's deviation after the switch settings of a schedule, from the deviation before it;
        with zero the sources stay at zero."""
        for phase, duration, forced in schedule:
            forced = numpy.zeros_like(forced) if zero else forced
            inside = phase.enter(self.capacitance @ state, forced)
            exponential, integral = self.propagator(phase, duration)
            inside = exponential @ inside + integral @ forced
            state = phase.full(inside, forced)
        return state

    def decision(self, ending, vid):
        """vop - vom at the decision instant from the deviation as the reset opens."""
        state = self.run(ending, self.schedule(vid, budget.DECISION))
        return state[self.place["right_b"]] - state[self.place["right_a"]]


class Phase:
    """One switch setting: the free coordinates, each a node or a merged pair, the forced nodes, and
    the linear system C x' = -G x - B u over the coordinates that hold charge."""

    def __init__(self, model, reset, left, right):
        nodes = model.nodes
        place = model.place
        forced = [f"source_{half}" for half in HALVES]
        if right:
            forced += [f"right_{half}" for half in HALVES]
        merged = {f"in_{half}": f"out_{half}" for half in HALVES} if reset else {}
        free = [node for node in nodes if node not in forced and node not in merged]
        self.free = free
        self.forced = forced

        # Map the coordinates onto the nodes
        self.map = numpy.zeros((len(nodes), len(free)))
        for column, node in enumerate(free):
            self.map[place[node], column] = 1.0
        for node, target in merged.items():
            self.map[place[node], free.index(target)] = 1.0
        self.forcing = numpy.zeros((len(nodes), len(forced)))
        for column, node in enumerate(forced):
            self.forcing[place[node], column] = 1.0

        conductance = model.conductance + (model.drive if left else 0.0)
        capacitance = model.capacitance
        self.reduced_capacitance = self.map.T @ capacitance @ self.map
        self.reduced_conductance = self.map.T @ conductance @ self.map
        self.forced_conductance = self.map.T @ conductance @ self.forcing
        self.forced_capacitance = self.map.T @ capacitance @ self.forcing

        # Split the coordinates that hold charge from those that follow at once (resistor joints)
        diagonal = numpy.diag(self.reduced_capacitance)
        self.dynamic = numpy.flatnonzero(diagonal > 1e-20)
        self.algebraic = numpy.flatnonzero(diagonal <= 1e-20)
        self.injected = [free.index(f"out_{half}") for half in HALVES] if reset else []
        self.modes = None

    def split(self):
        """(A, B) of x_d' = A x_d + B [u; injected currents], with the algebraic coordinates eliminated."""
        d, a = self.dynamic, self.algebraic
        g = self.reduced_conductance
        inputs = numpy.hstack([self.forced_conductance, self._injection()])
        g_dd, g_da, g_ad, g_aa = g[numpy.ix_(d, d)], g[numpy.ix_(d, a)], g[numpy.ix_(a, d)], g[numpy.ix_(a, a)]
        if len(a):
            solve = numpy.linalg.solve(g_aa, numpy.hstack([g_ad, inputs[a]]))
            g_dd = g_dd - g_da @ solve[:, :len(d)]
            inputs_d = inputs[d] - g_da @ solve[:, len(d):]
        else:
            inputs_d = inputs[d]
        inverse = numpy.linalg.inv(self.reduced_capacitance[numpy.ix_(d, d)])
        return -inverse @ g_dd, -inverse @ inputs_d

    def _injection(self):
        """Columns that inject a current leaving each merged node."""
        columns = numpy.zeros((len(self.free), len(self.injected)))
        for column, row in enumerate(self.injected):
            columns[row, column] = 1.0
        return columns

    def propagator(self, duration):
        """(E, F) of x(t + duration) = E x(t) + F u for inputs u held over the interval."""
        if self.modes is None:
            a, b = self.split()
            rates, vectors = numpy.linalg.eig(a)
            self.modes = rates, vectors, numpy.linalg.solve(vectors, numpy.hstack([numpy.eye(len(a)), b]))
        rates, vectors, projected = self.modes
        size = len(rates)

        # Integrate each mode; a floating node's mode has a zero rate and integrates to the duration
        growth = numpy.exp(rates * duration)
        still = numpy.abs(rates) * duration < 1e-12
        integral = numpy.where(still, duration, numpy.expm1(rates * duration) / numpy.where(still, 1.0, rates))
        exponential = (vectors * growth) @ projected[:, :size]
        forced = (vectors * integral) @ projected[:, size:]
        return exponential.real, forced.real

    def full(self, dynamic, forced, injected=None):
        """Voltages of every node from the dynamic coordinates and the forced values."""
        d, a = self.dynamic, self.algebraic
        coordinates = numpy.zeros(len(self.free))
        coordinates[d] = dynamic
        if len(a):
            g = self.reduced_conductance
            currents = self.forced_conductance[a] @ forced
            if injected is not None:
                currents = currents + self._injection()[a] @ injected
            coordinates[a] = -numpy.linalg.solve(g[numpy.ix_(a, a)], g[numpy.ix_(a, d)] @ dynamic + currents)
        return self.map @ coordinates + self.forcing @ forced

    def enter(self, charge, forced):
        """Dynamic coordinates just after the switches settle on this phase, from the charge of every
        node before it; a forced node's charge comes from its source."""
        d = self.dynamic
        held = self.map.T @ charge - self.forced_capacitance @ forced
        return numpy.linalg.solve(self.reduced_capacitance[numpy.ix_(d, d)], held[d])


# Junctions as drawn

def junction_correction(solver, table, voltages, nodes, kit=DEFAULT_KIT):
    """Capacitance matrix over nodes that turns the tables' junctions into those of the netlist.

    The device tables give every finger a source and a drain of its own (DIFFUSION long), where the
    drawn cell and its netlist share the inner stripes between fingers, so the tables read a
    multi-finger device's junctions up to twice too large. Each junction is evaluated both ways with
    the kit's diode model at its bias, and the difference is stamped."""
    geometry = _drawn_junctions(table)
    place = {node: number for number, node in enumerate(nodes)}
    correction = numpy.zeros((len(nodes), len(nodes)))
    temperature = solver.corner.temperature
    for device in solver.cell.devices:
        drawn = geometry.get(device.name)
        if drawn is None:
            raise MemoryFigureError(f"{device.name}: no drawn junctions in the netlist of {amplifier_pair.NAME}")
        parameters = _junction_parameters(device.kind, solver.corner.process, kit)
        sign = 1.0 if device.kind.startswith("n") else -1.0
        finger = device.width / device.fingers
        tabled = (finger * DIFFUSION * device.fingers, 2 * (finger + DIFFUSION) * device.fingers)
        for terminal, area, perimeter in ((device.drain, drawn.drain_area, drawn.drain_perimeter),
                                          (device.source, drawn.source_area, drawn.source_perimeter)):
            reverse = sign * (voltages[terminal] - voltages[device.bulk])
            change = (_junction(parameters, area, perimeter, device.width, reverse, temperature)
                      - _junction(parameters, *tabled, device.width, reverse, temperature))
            ends = [place.get(node) for node in (terminal, device.bulk)]
            for row, row_sign in zip(ends, (1.0, -1.0)):
                for column, column_sign in zip(ends, (1.0, -1.0)):
                    if row is not None and column is not None:
                        correction[row, column] += row_sign * column_sign * change
    return correction


def _drawn_junctions(table):
    """Junction geometry of every device as the cell's netlist gives it."""
    if amplifier_pair.undrawn(table):
        return netlist.alone_junctions(amplifier_pair.devices(table).values(), table.mos)
    return amplifier_pair.junctions(table)


def _junction(parameters, area, perimeter, width, reverse, temperature):
    """Capacitance (F) of one BSIM4 source or drain diode at a reverse bias (V), with the gate edge
    counted in the perimeter (permod = 1); sizes in um."""
    rise = temperature - parameters["tnom"]
    total = 0.0
    for size, suffix in ((area * 1e-12, ""), (max(perimeter - width, 0.0) * 1e-6, "sw"), (width * 1e-6, "swg")):
        unit = parameters[f"cj{suffix}s"] * (1 + parameters[f"tcj{suffix}"] * rise)
        built_in = parameters[f"pb{suffix}s"] - parameters[f"tpb{suffix}"] * rise
        grading = parameters[f"mj{suffix}s"]
        if reverse >= 0:
            total += size * unit * (1 + reverse / built_in) ** -grading
        else:
            total += size * unit * (1 - grading * reverse / built_in)
    return total


@functools.lru_cache(maxsize=None)
def _junction_parameters(kind_name, process, kit):
    """The diode parameters of one device kind from the first bin of its model card."""
    root = kit_root(kit)
    path = root / "continuous" / "models_fet.spice"
    card = kit_cards.cards(kind_name, process, kit, str(root))[0]
    subckt = kit_cards.read_cards(path)[1].get(card.subckt.name)
    model = next((text.split()[5].lower() for _, text in subckt.elements
                  if text[:1].lower() == "m" and len(text.split()) > 5), None)
    for places, text in kit_cards.logical_lines(path):
        words = text.split()
        if len(words) < 2 or words[0].lower() != ".model" or words[1].lower().rsplit(".", 1)[0] != model:
            continue
        found = {}
        for definition in kit_cards.assignments(text, path, places):
            if definition.name in JUNCTION:
                function, names = kit_cards.compile_expression(definition, kind_name, [])
                values = {name: _global(card, name, kind_name) for name in names}
                found[definition.name] = function(kit_cards.GlobalScope(values))
        missing = [name for name in JUNCTION if name not in found]
        if missing:
            raise DeviceError(f"{path} line {places[0][1]}: model {words[1]} of {kind_name} sets no "
                              f"{', '.join(missing)}")
        return found
    raise DeviceError(f"{path}: no model {model} for {kind_name}")


def _global(card, name, kind_name):
    """A global param of the kit at its mean."""
    definition = card.globals.get(name)
    if definition is None:
        raise DeviceError(f"{kind_name}: {name} is defined nowhere in {card.searched}")

    # Drop the process Monte Carlo term that the corner files add, because the benches switch it off
    if definition.problem:
        found = PROCESS_DRAW.fullmatch(definition.text.strip())
        if not found:
            kit_cards.compile_expression(definition, kind_name, [])
        definition = dataclasses.replace(definition, text=found[1], problem="")
    function, names = kit_cards.compile_expression(definition, kind_name, [])
    return function(kit_cards.GlobalScope({other: _global(card, other, kind_name) for other in names}))
