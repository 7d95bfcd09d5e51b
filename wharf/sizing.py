"""Sizing search"""

import dataclasses
import math
import multiprocessing
import re
import subprocess
import time
from pathlib import Path

import numpy
from scipy import optimize

from wharf import budget, conditions, corners, inverter, sizes as sizes_module
from wharf import memory as memory_model
from wharf import wiring as wiring_tables
from wharf.devices import LVT_LENGTHS, WIDTHS, DeviceError

# Topologies of the amplifier pair that the search covers, by name
TOPOLOGIES = {
    f"{header}_{resistor}_{source}": {"topology.header": header, "topology.load_resistor": resistor,
                                      "load.source": source}
    for header in ("each_half", "shared") for resistor in ("none", "series") for source in ("vdd", "header")
}

# Fixed parts of every candidate
BIAS_PMOS = sizes_module.Mos("pfet_01v8_lvt", 2.0, 1.0, 1)
BIAS_RESISTOR_WIDTH = 0.35
LOAD_RESISTOR_WIDTH = 1.41
BIAS_SEGMENT = 40.0
LOAD_SEGMENT = 16.0

# Grid of the search: the amplifier and header keep wide fingers and even counts, the amplifier short
# channels, and the loads stack up to eight devices
MAX_AMPLIFIER_LENGTH = 1.0
MIN_AMPLIFIER_FINGER = 4.0
AMPLIFIER_FINGERS = tuple(range(2, 34, 2))
HEADER_FINGERS = tuple(range(2, 18, 2))
STACKS = tuple(range(1, 9))

# Rows of the amplifier pair that every corner must meet, with the search's own margin on each
AMPLIFIER_ROWS = (
    ("amplifier_gain", "gain", 8.5, "min"),
    ("amplifier_gm", "gm_us", 110.0, "min"),
    ("amplifier_current", "supply_ua", 125.0, "max"),
    ("amplifier_shift", "shift_mv", 25.0, "abs"),
)
MARGIN = 0.05

# Terms held with a wider margin, as multiples of MARGIN: the memory model reads the study bench up to
# 6 % low on the extracted cell
WIDER_MARGINS = {"memory error after an opposite 20 mV period": 3.0}

# Corners where the gain mismatch is worked out; the least overdrive and the largest A are at -40 C and 1.1 V
MISMATCH_CORNERS = ("ss_m40_1v1", "sf_m40_1v1", "tt_m40_1v1", "fs_m40_1v1", "ss_m40_1v1_rc_low")

# Corners where the memory error is worked out; it is largest where phi1 settles slowest, and under
# 0.001 mV at the warm corners of today's cell
MEMORY_CORNERS = ("ss_m40_1v1", "sf_m40_1v1", "ss_m40_1v1_rc_high")

# Corners taken first, because they bind most often; a candidate far off after them skips the rest
FIRST_CORNERS = ("ss_m40_1v1", "sf_m40_1v1", "ss_m40_1v1_rc_high", "ff_125_1v3_rc_high", "fs_125_1v1",
                 "ff_125_1v3_rc_low", "fs_m40_1v3")
SKIP_PENALTY = 1.0

# Differential evolution takes this share of a search's evaluations in populations of POPULATION times
# the variables, and the pattern search the rest, with steps from COARSEST_STEP to FINEST_STEP of a range
GLOBAL_SHARE = 0.6
POPULATION = 4
COARSEST_STEP = 1 / 16
FINEST_STEP = 1 / 256

# Rows whose terms the search reports but does not hold one by one: the noise and current terms are
# held as their totals against the rows' limits, and the area is a stretch row
UNHELD_ROWS = ("noise", "current", "area")
TOTALS = {"noise": 300.0, "current": 200.0}
FAILED_PENALTY = 1e6


class SearchError(ValueError):
    """A search that can't start or can't write its result."""


@dataclasses.dataclass(frozen=True)
class Variable:
    """One search variable over the unit interval: a log-scaled range, or one of a list of values."""
    name: str
    low: float = 0.0
    high: float = 0.0
    choices: tuple = ()

    def value(self, unit):
        unit = min(max(float(unit), 0.0), 1.0)
        if self.choices:
            return self.choices[min(int(unit * len(self.choices)), len(self.choices) - 1)]
        return self.low * (self.high / self.low) ** unit

    def unit(self, value):
        """The middle of the value's share of the interval, or its place on the log range."""
        if self.choices:
            nearest = min(range(len(self.choices)), key=lambda index: abs(self.choices[index] - value))
            return (nearest + 0.5) / len(self.choices)
        return min(max(math.log(value / self.low) / math.log(self.high / self.low), 0.0), 1.0)


def _mos_variables(slot, lengths, widths, counts, count_name):
    return [Variable(f"{slot}.l", choices=lengths), Variable(f"{slot}.finger", choices=widths),
            Variable(f"{slot}.{count_name}", choices=counts)]


def variables(topology):
    """The search variables of a topology: MOS lengths and finger widths on the device tables' own grid,
    where no blend is needed, finger and stack counts, resistor lengths in um, C1 and C2 in pF."""
    short = tuple(length for length in LVT_LENGTHS if length <= MAX_AMPLIFIER_LENGTH)
    wide = tuple(width for width in WIDTHS if width >= MIN_AMPLIFIER_FINGER)
    found = (_mos_variables("amplifier.nmos", short, wide, AMPLIFIER_FINGERS, "fingers")
             + _mos_variables("amplifier.pmos", short, wide, AMPLIFIER_FINGERS, "fingers")
             + _mos_variables("load.nmos", LVT_LENGTHS, WIDTHS, STACKS, "stack")
             + _mos_variables("load.pmos", LVT_LENGTHS, WIDTHS, STACKS, "stack")
             + _mos_variables("header.pmos", LVT_LENGTHS, wide, HEADER_FINGERS, "fingers")
             + [Variable("bias.resistor.l", 10.0, 240.0), Variable("c1", 0.6, 2.0), Variable("c2", 0.25, 1.0)])
    if TOPOLOGIES[topology]["topology.load_resistor"] == "series":
        found.append(Variable("load.resistor.l", 2.0, 60.0))
    return found


def _mos(kind, length, finger, fingers=1, stack=1):
    device = "nfet_01v8_lvt" if kind == "n" else "pfet_01v8_lvt"
    return sizes_module.Mos(device, round(finger * fingers, 3), length, fingers, stack)


def _resistor(length, width, segment, steps=1):
    """A resistor in segments of at most segment um, each a whole number of steps of the grid."""
    segments = max(1, math.ceil(length / segment))
    pitch = steps * sizes_module.GRID
    each = round(round(length / segments / pitch) * pitch, 3)
    return sizes_module.Resistor("res_xhigh_po", width, round(each * segments, 3), segments)


@dataclasses.dataclass
class Candidate:
    """Sizes of one point of the search, with its C1 and C2 in farads."""
    topology: str
    sizes: sizes_module.Sizes
    c1: float
    c2: float


def candidate(topology, values, path="search"):
    """The sizes of a topology from {variable: value}, resistor lengths snapped to the grid."""
    mos = {"bias.pmos": BIAS_PMOS}
    for slot in ("amplifier.nmos", "amplifier.pmos", "header.pmos"):
        mos[slot] = _mos(slot[-4], values[f"{slot}.l"], values[f"{slot}.finger"], int(values[f"{slot}.fingers"]))
    for slot in ("load.nmos", "load.pmos"):
        mos[slot] = _mos(slot[-4], values[f"{slot}.l"], values[f"{slot}.finger"], stack=int(values[f"{slot}.stack"]))
    # Centre the bias resistor's segments on the axis, which takes an even count of grid steps
    resistors = {"bias.resistor": _resistor(values["bias.resistor.l"], BIAS_RESISTOR_WIDTH, BIAS_SEGMENT, 2)}
    if "load.resistor.l" in values:
        resistors["load.resistor"] = _resistor(values["load.resistor.l"], LOAD_RESISTOR_WIDTH, LOAD_SEGMENT)
    table = sizes_module.Sizes(Path(path), mos, resistors, dict(TOPOLOGIES[topology]))
    return Candidate(topology, table, round(values["c1"], 3) * 1e-12, round(values["c2"], 3) * 1e-12)


def values_of(table, c1, c2):
    """{variable: value} of a sizes table, the inverse of candidate() for sizes on the search's grid."""
    found = {"c1": c1 * 1e12, "c2": c2 * 1e12}
    for slot in ("amplifier.nmos", "amplifier.pmos", "header.pmos", "load.nmos", "load.pmos"):
        size = table.mos[slot]
        found[f"{slot}.l"] = size.l
        found[f"{slot}.finger"] = size.finger_width
        found[f"{slot}.fingers"] = size.fingers
        found[f"{slot}.stack"] = size.stack
    found["bias.resistor.l"] = table.resistors["bias.resistor"].l
    if "load.resistor" in table.resistors:
        found["load.resistor.l"] = table.resistors["load.resistor"].l
    return found


@dataclasses.dataclass
class Check:
    corner: str
    name: str
    value: float
    limit: float
    sense: str

    @property
    def shortfall(self):
        """How far the value lies past its limit, over the limit; 0 when met, and infinite for a value
        that is not a number."""
        if not math.isfinite(self.value):
            return math.inf
        if self.sense == "min":
            return max(0.0, (self.limit - self.value) / abs(self.limit))
        if self.sense == "abs":
            return max(0.0, (abs(self.value) - self.limit) / abs(self.limit))
        return max(0.0, (self.value - self.limit) / abs(self.limit))


def checks(figures, corner, c1, c2, margin=MARGIN, memory=None):
    """Every row that the search holds at one corner: the amplifier pair's own rows, each budget term
    that has a budget of its own and the noise and current rows' totals. The memory error is held where
    it is given."""
    found = []
    for name, figure, limit, sense in AMPLIFIER_ROWS:
        found.append(_check(corner, name, figures.values[figure], limit, sense, margin))
    terms = budget.terms(figures, corner, c1, c2, memory=memory)
    for term in terms:
        if term.budget is None or term.row in UNHELD_ROWS:
            continue
        sense = "min" if term.kind in ("least", "figure") else "abs"
        found.append(_check(corner, f"{term.row}: {term.name}", term.value, term.budget, sense,
                            margin * WIDER_MARGINS.get(term.name, 1.0)))
    for row, limit in TOTALS.items():
        members = [term.value for term in terms if term.row == row]
        total = math.hypot(*members) if row == "noise" else sum(members)
        found.append(_check(corner, f"{row}: total", total, limit, "max", margin))
    return found


def _check(corner, name, value, limit, sense, margin):
    bound = limit * (1 + margin) if sense == "min" else limit * (1 - margin)
    return Check(corner.name, name, value, bound, sense)


@dataclasses.dataclass
class Assessment:
    objective: float
    penalty: float
    ratio: float
    checks: list
    figures: dict
    failed: str = ""


def assess(candidate, chosen, wiring=None, margin=MARGIN, full=False):
    """Score a candidate over the chosen corners: the largest over the least A, plus the shortfalls and their
    squares, so that a small shortfall costs more than any gain ratio and a large one far more.
    Unless full is set, the corners past FIRST_CORNERS are skipped when the candidate is already far off."""
    found, figures = [], {}
    penalty, spread = 0.0, 0.0
    ordered = sorted(chosen, key=lambda corner: (corner.name not in FIRST_CORNERS,
                                                 FIRST_CORNERS.index(corner.name) if corner.name in FIRST_CORNERS
                                                 else 0))
    drawn = None if wiring is None else carried_wiring(candidate.sizes, wiring)
    for number, corner in enumerate(ordered):
        try:
            result = inverter.evaluate(candidate.sizes, corner, candidate.c1, candidate.c2,
                                       with_mismatch=full or corner.name in MISMATCH_CORNERS,
                                       schematic=drawn is None, wiring=drawn)
        except (inverter.SolveError, DeviceError, budget.BudgetError) as error:
            return Assessment(FAILED_PENALTY, FAILED_PENALTY, math.inf, found, figures, f"{corner.name}: {error}")
        figures[corner.name] = result
        try:
            memory = (memory_model.memory_error(candidate.sizes, corner, candidate.c1, candidate.c2,
                                                schematic=drawn is None, wiring=drawn).worst
                      if full or corner.name in MEMORY_CORNERS else None)
        except memory_model.MemoryFigureError as error:
            return Assessment(FAILED_PENALTY, FAILED_PENALTY, math.inf, found, figures, f"{corner.name}: {error}")

        # Give a corner without its own mismatch the largest sigma of those solved, which lie at -40 C
        if "gain_difference_pct" in result.spreads:
            spread = max(spread, result.spreads["gain_difference_pct"])
        else:
            result = dataclasses.replace(result, spreads={"gain_difference_pct": spread})
        here = checks(result, corner, candidate.c1, candidate.c2, margin, memory)
        found += here
        penalty += sum(check.shortfall + check.shortfall ** 2 for check in here)
        if not full and number + 1 == len(FIRST_CORNERS) and penalty > SKIP_PENALTY:
            skipped = len(ordered) - number - 1
            penalty += SKIP_PENALTY * skipped / len(ordered)
            break
    gains = [result.values["gain"] for result in figures.values()]
    ratio = max(gains) / min(gains)
    if not math.isfinite(penalty):
        bad = next(check for check in found if not math.isfinite(check.value))
        return Assessment(FAILED_PENALTY, FAILED_PENALTY, ratio, found, figures,
                          f"{bad.corner}: {bad.name} is {bad.value!r}")
    return Assessment(ratio + 100.0 * penalty, penalty, ratio, found, figures)


class Objective:
    """The search's cost of a point of the unit cube, picklable for worker processes."""

    def __init__(self, topology, chosen, wiring, margin):
        self.topology = topology
        self.chosen = chosen
        self.wiring = wiring
        self.margin = margin
        self.space = variables(topology)

    def point(self, unit):
        return {variable.name: variable.value(position) for variable, position in zip(self.space, unit)}

    def __call__(self, unit):
        return assess(candidate(self.topology, self.point(unit)), self.chosen, self.wiring, self.margin).objective


@dataclasses.dataclass
class Result:
    topology: str
    candidate: Candidate
    assessment: Assessment
    evaluations: int
    seconds: float
    seed: int


def search(topology, seed, evaluations, chosen=None, drawn=None, start=None, jobs=1, margin=MARGIN,
           progress=print):
    """Search one topology within a count of evaluations from a fixed seed: differential evolution with
    GLOBAL_SHARE of them, then a pattern search on the grid from its best with the rest. start, a
    candidate, joins the first population."""
    chosen = corners.read() if chosen is None else chosen
    objective = Objective(topology, chosen, drawn, margin)
    space = objective.space
    size = POPULATION * len(space)
    generations = max(1, int(evaluations * GLOBAL_SHARE) // size - 1)
    initial = numpy.random.default_rng(seed).random((size, len(space)))
    if start is not None:
        known = values_of(start.sizes, start.c1, start.c2)
        initial[0] = [variable.unit(known[variable.name]) for variable in space]

    # Report each generation's best
    began = time.monotonic()
    counted = {"generation": 0}

    def report(unit, convergence=None):
        counted["generation"] += 1
        best = objective(unit)
        progress(f"{topology}: generation {counted['generation']} of {generations}, best cost {best:.4f}, "
                 f"{time.monotonic() - began:.0f} s", flush=True)

    # Fork the workers, so that they share the loaded tables and never run the caller's script again
    pool = multiprocessing.get_context("fork").Pool(jobs) if jobs > 1 else None
    mapping = pool.map if pool else map
    try:
        result = optimize.differential_evolution(
            objective, [(0.0, 1.0)] * len(space), init=initial, maxiter=generations, popsize=POPULATION, tol=0.0,
            seed=seed, polish=False, updating="deferred" if pool else "immediate",
            workers=pool.map if pool else 1, callback=report)
        unit, cost, used = refine(objective, result.x, result.fun, evaluations - result.nfev, mapping)
        progress(f"{topology}: pattern search, best cost {cost:.4f} after {used} evaluations, "
                 f"{time.monotonic() - began:.0f} s", flush=True)
    finally:
        if pool:
            pool.close()
            pool.join()
    best = candidate(topology, objective.point(unit))
    final = assess(best, chosen, drawn, margin, full=True)
    return Result(topology, best, final, int(result.nfev) + used, time.monotonic() - began, seed)


def refine(objective, unit, cost, evaluations, mapping=map):
    """Pattern search on the unit cube: each round tries one step up and one down in every variable, all
    at once, and moves to the best trial that lowers the cost. A choice steps to its neighbour; a range
    halves its step when no trial helps, down to FINEST_STEP. Returns the point, its cost and the
    evaluations used."""
    unit = numpy.clip(numpy.asarray(unit, dtype=float), 0.0, 1.0)
    steps = numpy.array([1.0 / len(variable.choices) if variable.choices else COARSEST_STEP
                         for variable in objective.space])
    ranged = numpy.array([not variable.choices for variable in objective.space])
    used = 0
    while True:
        trials = []
        for index in range(len(unit)):
            for sign in (1.0, -1.0):
                trial = unit.copy()
                trial[index] = min(max(unit[index] + sign * steps[index], 0.0), 1.0)
                if objective.point(trial) != objective.point(unit):
                    trials.append(trial)
        if not trials or used + len(trials) > evaluations:
            return unit, cost, used
        costs = list(mapping(objective, trials))
        used += len(trials)
        best = int(numpy.argmin(costs))
        if costs[best] < cost:
            unit, cost = trials[best], costs[best]
        elif numpy.any(ranged & (steps > FINEST_STEP)):
            steps = numpy.where(ranged, steps / 2, steps)
        else:
            return unit, cost, used


def render(table, c1, c2, record):
    """The text of a sizes file: the sizes of every slot, C1 and C2, and the record of the search."""
    lines = ["# Comparator sizes at 1.2 V",
             "# Generated by wharf size, whose record is the [search] table; do not edit by hand.", ""]

    def mos(slot, stacked=False):
        size = table.mos[slot]
        lines.extend([f"[{slot}]", f'device = "{size.device}"', f"w = {size.w:g}", f"l = {size.l:g}",
                      f"fingers = {size.fingers}"] + ([f"stack = {size.stack}"] if stacked else []) + [""])

    def resistor(slot):
        size = table.resistors[slot]
        lines.extend([f"[{slot}]", f'device = "{size.device}"', f"w = {size.w:g}", f"l = {size.l:g}",
                      f"segments = {size.segments}", ""])

    mos("amplifier.nmos")
    mos("amplifier.pmos")
    lines.extend(["[load]", f'source = "{table.choices["load.source"]}"', ""])
    mos("load.nmos", stacked=True)
    mos("load.pmos", stacked=True)
    if "load.resistor" in table.resistors:
        resistor("load.resistor")
    mos("header.pmos")
    mos("bias.pmos")
    resistor("bias.resistor")
    lines.extend(["[topology]", f'header = "{table.choices["topology.header"]}"',
                  f'load_resistor = "{table.choices["topology.load_resistor"]}"', ""])
    lines.extend(["[capacitors]", f"c1_pf = {c1 * 1e12:g}", f"c2_pf = {c2 * 1e12:g}", ""])
    lines.append("[search]")
    for key, value in record.items():
        if isinstance(value, str):
            lines.append(f'{key} = "{value}"')
        elif isinstance(value, list):
            lines.append(f"{key} = [{', '.join(f'{item:.1f}' for item in value)}]")
        elif isinstance(value, float):
            lines.append(f"{key} = {value:.4f}")
        else:
            lines.append(f"{key} = {value}")
    return "\n".join(lines) + "\n"


# Starting points that join the first population where their topology is searched
STARTS = ("targets/comparator_1v2.sizes.toml", "study/amplifier/shared_header.sizes.toml",
          "tests/cases/third_study.sizes.toml")
CELL = "amplifier_pair"
CONFIG = "signoff/offset_comparator.toml"
EXTRACTED = Path("build/extracted") / f"{CELL}.spice"
CELLS_FOLDER = Path("cells")
SEED = 20261225
EVALUATIONS = 1520
SCREENING = 304
SEARCH_GDS = Path("build/gds")
EXTRACTION_LOGS = Path("build/size/extraction")
MAX_ROUNDS = 4
CIN_MOVE = 0.02
PENALTY_TOLERANCE = 1e-6
REFERENCE_CORNER = "tt"


def topology_of(table):
    for name, choices in TOPOLOGIES.items():
        if all(table[slot] == value for slot, value in choices.items()):
            return name
    raise SearchError(f"{table.path}: its topology is not one that the search covers")


def starts(root=Path(".")):
    """The known sizes, as candidates at their own C1 and C2 or the bench conditions', by topology."""
    bench = conditions.load()
    found = {}
    for name in STARTS:
        table = sizes_module.load(root / name)
        c1 = table.capacitors.get("c1", bench.c1)
        c2 = table.capacitors.get("c2", bench.c2)
        found.setdefault(topology_of(table), Candidate(topology_of(table), table, c1, c2))
    return found


def gain_ratio(candidate, chosen, wiring=None):
    """The largest over the least A of a candidate over the chosen corners."""
    drawn = None if wiring is None else carried_wiring(candidate.sizes, wiring)
    gains = [inverter.evaluate(candidate.sizes, corner, candidate.c1, candidate.c2, with_mismatch=False,
                               schematic=drawn is None, wiring=drawn).values["gain"] for corner in chosen]
    return max(gains) / min(gains)


def carried_wiring(table, drawn):
    """The drawn cell's wiring cut down to the nodes of a candidate's circuit."""
    cell = inverter.circuit(table)
    nodes = {node for device in cell.devices for node in (device.drain, device.gate, device.source, device.bulk)}
    nodes |= {node for item in cell.resistors for node in (item.first, item.second)}
    return drawn.carried(nodes)


def draw_and_extract(table, progress=print):
    """Draw the candidate, extract it with signoff and return the wiring table written from the extraction."""
    from wharf import cells, netlist
    from wharf.layout import tech

    SEARCH_GDS.mkdir(parents=True, exist_ok=True)
    drawn = cells.module(CELL).layout(table, tech.load())
    drawn.layout.write(str(SEARCH_GDS / f"{CELL}.gds"))
    # Write the netlist where the sign-off configuration reads it, because the extraction is checked against it
    written = netlist.write_cells(table.path, CELLS_FOLDER, [CELL])
    progress(f"round: drew {SEARCH_GDS / f'{CELL}.gds'} ({drawn.size[0]:.2f} x {drawn.size[1]:.2f} um), "
             f"extracting with signoff", flush=True)
    command = ["signoff", "extract", CONFIG, CELL, "-j", "1", "--out", str(EXTRACTION_LOGS)]
    finished = subprocess.run(command, capture_output=True, text=True)
    if finished.returncode != 0 or not EXTRACTED.exists():
        tail = (finished.stdout + finished.stderr).strip().splitlines()[-5:]
        raise SearchError(f"{' '.join(command)} failed (exit {finished.returncode}): {' | '.join(tail)}")
    wiring_tables.generate(EXTRACTED, CELL, wiring_tables.path_of(CELL), written[0])
    return wiring_tables.load(CELL), drawn.size


def write_conditions(c1, c2, path=conditions.ROOT / conditions.DEFAULT_PATH):
    """Set C1 and C2 in the bench conditions, which the decks and the solver read."""
    text = Path(path).read_text()
    for name, value in (("c1", c1), ("c2", c2)):
        pattern = re.compile(rf"^\.param {name}=\S+$", re.M)
        if len(pattern.findall(text)) != 1:
            raise SearchError(f"{path}: no single line '.param {name}=...' to set")
        text = pattern.sub(f".param {name}={value * 1e12:g}p", text)
    Path(path).write_text(text)


def _record(result, seed, screening, evaluations, rounds, cins, before):
    return {"command": f"wharf size --seed {seed} --screening {screening} --evaluations {evaluations}",
            "topology": result.topology,
            "seed": seed, "evaluations": evaluations, "rounds": rounds, "cin_ff": list(cins),
            "gain_ratio_before": before, "gain_ratio": result.assessment.ratio}


def _summary(result, progress):
    assessment = result.assessment
    worst = {}
    for check in assessment.checks:
        if check.name not in worst or check.shortfall > worst[check.name].shortfall:
            worst[check.name] = check
    missed = [check for check in worst.values() if check.shortfall > 0]
    table = result.candidate.sizes
    progress(f"{result.topology}: gain ratio {assessment.ratio:.3f}, cost {assessment.objective:.4f}, "
             f"{result.evaluations} evaluations in {result.seconds:.0f} s, C1 {result.candidate.c1 * 1e12:g} pF, "
             f"C2 {result.candidate.c2 * 1e12:g} pF", flush=True)
    for slot, size in table.mos.items():
        stack = f" x {size.stack} in series" if size.stack > 1 else ""
        progress(f"  {slot}: {size.fingers} x {size.finger_width:g} / {size.l:g} um{stack}", flush=True)
    for slot, size in table.resistors.items():
        progress(f"  {slot}: {size.w:g} / {size.l:g} um in {size.segments}", flush=True)
    for check in missed:
        progress(f"  missed {check.name} at {check.corner}: {check.value:.4g} against {check.limit:.4g}", flush=True)
    if assessment.failed:
        progress(f"  failed: {assessment.failed}", flush=True)


def size(out, topologies=None, seed=SEED, evaluations=EVALUATIONS, jobs=1, rounds=MAX_ROUNDS, draw=True,
         screening=SCREENING, progress=print):
    """Screen every topology, search the best one that the layout draws, then draw, extract and search
    again from the best sizes with the new wiring and half the evaluations, until the input capacitance at
    tt moves by less than CIN_MOVE and the drawn cell costs no more than the search found. Writes the sizes
    file and the bench conditions' C1 and C2, and returns the final result and the record."""
    from wharf.cells import amplifier_pair

    chosen = corners.read()
    reference = next(corner for corner in chosen if corner.name == REFERENCE_CORNER)
    committed = wiring_tables.load(CELL)
    known = starts()
    target = sizes_module.load(STARTS[0])
    before = gain_ratio(known[topology_of(target)], chosen, committed)
    progress(f"today's sizes: gain ratio {before:.3f} over {len(chosen)} corners, drawn", flush=True)

    # Screen every topology with today's wiring carried over, then search the best one that is drawn in full
    screened = {}
    for topology in topologies or TOPOLOGIES:
        screened[topology] = search(topology, seed, screening, chosen, committed, known.get(topology), jobs,
                                    progress=progress)
        _summary(screened[topology], progress)
    drawable = [result for result in screened.values() if not amplifier_pair.undrawn(result.candidate.sizes)]
    if not drawable:
        raise SearchError(f"none of the searched topologies ({', '.join(screened)}) is one that the layout draws")
    leader = min(drawable, key=lambda result: result.assessment.objective)
    progress(f"chosen: {leader.topology}", flush=True)
    best = search(leader.topology, seed, evaluations, chosen, committed, leader.candidate, jobs, progress=progress)
    _summary(best, progress)

    # Draw, extract and search again until the input capacitance settles; cin_ff records, for each
    # round, Cin at tt with the wiring that its search used, and last with the wiring of its drawing
    drawn, cins = committed, []
    for number in range(1, rounds + 1):
        used = inverter.evaluate(best.candidate.sizes, reference, best.candidate.c1, best.candidate.c2,
                                 with_mismatch=False, wiring=carried_wiring(best.candidate.sizes, drawn))
        cins.append(used.values["cin_ff"])
        record = _record(best, seed, screening, evaluations, number, cins, before)
        Path(out).write_text(render(best.candidate.sizes, best.candidate.c1, best.candidate.c2, record))
        best.candidate.sizes = sizes_module.load(out)
        if not draw:
            break
        drawn, _ = draw_and_extract(best.candidate.sizes, progress)
        after = inverter.evaluate(best.candidate.sizes, reference, best.candidate.c1, best.candidate.c2,
                                  with_mismatch=False, wiring=drawn)
        move = after.values["cin_ff"] / used.values["cin_ff"] - 1
        progress(f"round {number}: Cin at {reference.name} {used.values['cin_ff']:.1f} fF with the wiring searched "
                 f"on, {after.values['cin_ff']:.1f} fF drawn ({move:+.1%})", flush=True)

        # Hold the drawn cell to every term as well, because its wiring can move more than Cin
        redrawn = assess(best.candidate, chosen, drawn, full=True)
        worse = redrawn.penalty > best.assessment.penalty + PENALTY_TOLERANCE
        if worse:
            progress(f"round {number}: the drawn cell costs {redrawn.objective:.4f} against "
                     f"{best.assessment.objective:.4f} searched", flush=True)
        if abs(move) < CIN_MOVE and not worse:
            record = _record(best, seed, screening, evaluations, number, cins + [after.values["cin_ff"]], before)
            Path(out).write_text(render(best.candidate.sizes, best.candidate.c1, best.candidate.c2, record))
            break
        if number == rounds:
            raise SearchError(f"Cin moved {move:+.1%}, or the drawn cell cost more than the search found, after "
                              f"{rounds} rounds of drawing and extraction; {out} holds the last round's sizes")
        best = search(best.topology, seed, evaluations // 2, chosen, drawn, best.candidate, jobs, progress=progress)
        _summary(best, progress)
    write_conditions(best.candidate.c1, best.candidate.c2)
    return best, record
