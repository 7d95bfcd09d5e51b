"""Budget terms"""

import dataclasses
import functools
import math
import re
from pathlib import Path

from wharf import conditions, inverter, phases, tables
from wharf.devices import DEFAULT_FOLDER, DEFAULT_KIT, kit_root
from wharf.devices import kit as kit_cards
from wharf.devices.lookup import lookup

DEFAULT_LIMITS = Path("signoff/offset_comparator.limits.toml")
BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# Clock edges of one period (s)
PHI1E_END = 35e-9
PHI1_END = 45e-9
PHI2_START = 50e-9
DECISION = 92e-9

# Inputs of the decision row's cases (V)
DECIDED = 2e-3
LARGEST_INPUT = 20e-3

# Row units and how each row's terms make its figure
ROWS = {
    "offset": ("mV", "sum"),
    "gain": ("V/V", "figure"),
    "common_mode": ("mV", "sum"),
    "noise": ("uV", "sum"),
    "decision": ("decisions", "count"),
    "current": ("uA", "sum"),
    "area": ("um2", "sum"),
}

# Term kinds: sigma adds in power and counts three times, rms adds in power, mean adds in
# magnitude, figure is the row's own figure, least and most are bounds of their own
KINDS = ("sigma", "rms", "mean", "figure", "least", "most")

FIGURES = ("trip_v", "supply_ua", "gain", "gm_us", "shift_mv", "cin_ff", "node_ff", "tau_ns")
SPREADS = ("gain_difference_pct",)

# Devices of one half whose drain noise reaches its output
NOISY = ("xa_n", "xa_p", "xa_ln", "xa_lp", "xa_h")


class BudgetError(ValueError):
    """A figure, estimate or limit that the budget can't use, with its source and field named."""


@dataclasses.dataclass(frozen=True)
class Estimates:
    """Parts that are not built yet, as sizes and figures to be replaced by their own benches."""

    # Latch: both input pairs, its input-referred noise and the input it resolves in 8 ns
    latch_nmos_w: float = 8.0
    latch_nmos_l: float = 1.0
    latch_pmos_w: float = 16.0
    latch_pmos_l: float = 1.0
    latch_noise: float = 0.5e-3
    latch_resolves: float = 10e-3

    # Reset switch, an nfet_01v8_lvt with its gate boosted above vdd
    switch_w: float = 0.84
    switch_l: float = 0.35
    switch_threshold: float = 0.45
    boost: float = 0.6
    oxide_capacitance: float = 8.3e-3
    overlap_per_width: float = 0.24e-9
    dummy_residue: float = 0.3
    injection_mismatch: float = 0.1
    capacitor_mismatch: float = 1e-3

    # Leakage of one off switch at 125 C, doubling every 10 C, and its spread between the halves
    leakage: float = 5e-12
    leakage_mismatch: float = 0.5

    # Latch, switches, boosters and clock buffers at 10 MHz (uA)
    other_current: float = 25.0

    # Drain noise of one half over 4 k T gm_us, where the tables are not read
    noise_gamma: float = 2.5

    # Capacitor arrays
    unit_capacitor: float = 50e-15
    capacitor_spacing: float = 0.84


ESTIMATES = Estimates()


@dataclasses.dataclass(frozen=True)
class Term:
    row: str
    name: str
    value: float
    budget: float
    unit: str
    note: str
    kind: str = "mean"

    @property
    def within(self):
        if self.budget is None:
            return True
        if self.kind in ("least", "figure"):
            return self.value >= self.budget
        return abs(self.value) <= self.budget


@dataclasses.dataclass(frozen=True)
class Total:
    row: str
    value: float
    low: float
    high: float
    unit: str
    met: bool
    terms: tuple


def terms(figures, corner, c1, c2, estimates=ESTIMATES, table=None, drawn_area=None, folder=DEFAULT_FOLDER,
          kit=DEFAULT_KIT, memory=None):
    """Every budget term at one corner, from the solver's figures there (solved with the same C1 and C2, in F).

    With a sizes table the amplifier's noise comes from the device tables at its trip point and the memory
    error from wharf.memory, otherwise the noise from the solver's gm_us and estimates.noise_gamma, and the
    memory error is the one given (V, input-referred) or left out. drawn_area (um^2) adds the amplifier pair."""
    values = _figures(figures, corner)
    for name, value in (("c1", c1), ("c2", c2)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise BudgetError(f"budget at {corner.name}: {name} = {value!r} F is not a positive capacitance")
    latch_load = conditions.load().latch_load

    # Amplifier as the budget sees it
    gain = values["gain"]
    cin = values["cin_ff"] * 1e-15
    node = values["node_ff"] * 1e-15
    own = node - c1 - c2
    if own <= 0:
        raise BudgetError(f"figures of {corner.name}: node_ff = {values['node_ff']:.6g} fF is not above C1 + C2 "
                          f"= {(c1 + c2) * 1e15:.6g} fF, so they were solved for other capacitors")
    conductance = values["gm_us"] * 1e-6
    resistance = gain / conductance
    tau = values["tau_ns"] * 1e-9
    input_share = c1 / (c1 + cin)
    output_share = c2 / (c2 + latch_load)
    halves = (gain, gain, c1, c1, cin, cin, c2, c2, latch_load)
    reached = phase2_share(figures.values, c2, latch_load)
    decision = phases.decision_gain(*halves) * reached
    temperature = corner.temperature + KELVIN
    thermal = BOLTZMANN * temperature

    # Fraction of a disturbance at the reset's opening that the output has not stored on C2 when phi1 ends
    unsettled = math.exp(-(PHI1_END - PHI1E_END) / (resistance * (c2 + own)))
    stored = (gain + 1) / gain * unsettled

    # Reset pedestal at the amplifier input, after the half-size dummy
    on = corner.vdd + estimates.boost
    overdrive = max(on - values["trip_v"] - estimates.switch_threshold, 0.0)
    area = estimates.switch_w * estimates.switch_l * 1e-12
    channel = area * estimates.oxide_capacitance * overdrive / 2
    overlap = estimates.overlap_per_width * estimates.switch_w * 1e-6 * on
    pedestal = estimates.dummy_residue * (channel + overlap) / (c1 + cin)

    # Leakage of the reset switch into the input node and of the vcm switch into the latch node
    current = estimates.leakage * 2 ** ((corner.temperature - 125) / 10)
    input_leak = current * (DECISION - PHI1E_END) / (c1 + cin)
    output_leak = current * (DECISION - PHI1_END) / (c2 + latch_load)

    found = []

    # Offset row
    pair = [_threshold_sigma(kind, corner.process, width, length, kit) for kind, width, length in (
        ("nfet_01v8_lvt", estimates.latch_nmos_w, estimates.latch_nmos_l),
        ("pfet_01v8_lvt", estimates.latch_pmos_w, estimates.latch_pmos_l))]
    latch_sigma = math.sqrt(2) * math.hypot(*pair)
    found.append(Term("offset", "latch offset / 2A", abs(phases.residual_offset(latch_sigma, *halves)) * 1e3, 0.5,
                      "mV", f"estimate: latch input pairs of {estimates.latch_nmos_w:g}/{estimates.latch_nmos_l:g} um "
                      f"and {estimates.latch_pmos_w:g}/{estimates.latch_pmos_l:g} um with the kit's threshold "
                      f"mismatch, {latch_sigma * 1e3:.3g} mV sigma", "sigma"))
    found.append(Term("offset", "reset injection and feedthrough mismatch",
                      estimates.injection_mismatch * pedestal * stored / (2 * input_share) * 1e3, 0.4, "mV",
                      f"estimate: switch of {estimates.switch_w:g}/{estimates.switch_l:g} um, pedestal "
                      f"{pedestal * 1e3:.3g} mV, {estimates.injection_mismatch:.0%} mismatch, "
                      f"{unsettled:.2f} of it not stored in the early reset gap", "sigma"))
    found.append(Term("offset", "switch leakage over phi2",
                      estimates.leakage_mismatch * (input_leak / (2 * input_share) + output_leak / decision) * 1e3,
                      0.2, "mV", f"estimate: {current * 1e12:.3g} pA a switch at {corner.temperature} C, "
                      f"{estimates.leakage_mismatch:.0%} of it differing between the halves", "mean"))
    found.append(Term("offset", "capacitor mismatch times pedestal",
                      estimates.capacitor_mismatch * pedestal * input_share * stored / (2 * input_share) * 1e3, 0.05,
                      "mV", f"estimate: {estimates.capacitor_mismatch:.2%} sigma between the C1 of the halves",
                      "sigma"))

    # Gain row
    found.append(Term("gain", "2A at the decision instant", decision, 12.0, "V/V",
                      f"C1 and C2 dividers with equal halves, {reached:.3f} of the swing reached in phi2", "figure"))
    found.append(Term("gain", "2A C1/(C1 + Cin)", 2 * gain * input_share, 14.0, "V/V",
                      "the plan's own budget figure", "least"))
    found.append(Term("gain", "C2 divider loss", (1 - output_share) * 100, 5.0, "%",
                      f"latch input of {latch_load * 1e15:g} fF from the bench conditions", "most"))

    # Common-mode row
    found.append(Term("common_mode", "swing asymmetry", abs(values["shift_mv"]), 25.0, "mV",
                      "the solver's large-signal shift", "mean"))
    spread = 3 * spreads_of(figures, corner)["gain_difference_pct"] / 100
    apart = [abs(phases.common_mode_shift(LARGEST_INPUT, gain * (1 + sign * spread / 2), gain * (1 - sign * spread / 2),
                                          *halves[2:])) for sign in (1, -1)]
    found.append(Term("common_mode", "gain mismatch at 3 sigma", max(apart) * 1e3, 10.0, "mV",
                      f"gains {spread:.2%} apart at vid = {LARGEST_INPUT * 1e3:g} mV", "mean"))
    found.append(Term("common_mode", "reset pedestal left after the early reset gap",
                      output_share * (gain + 1) * pedestal * unsettled * 1e3, 8.0, "mV",
                      f"estimate: {unsettled:.2f} of the amplified pedestal not stored", "mean"))
    found.append(Term("common_mode", "switch leakage in phi2",
                      (gain * output_share * input_leak + output_leak) * 1e3, 4.0, "mV",
                      f"estimate: {current * 1e12:.3g} pA a switch at {corner.temperature} C", "mean"))

    # Noise row, with a source in each half referred through 2A
    found.append(Term("noise", "kT/(2 C1) through the input divider",
                      math.sqrt(thermal / (2 * c1)) / input_share * 1e6, None, "uV",
                      f"{corner.temperature} C", "rms"))
    drain, source = _drain_noise(values, corner, table, estimates, folder, kit)
    sampled = drain / (4 * (node / tau) * node)
    output = c2 * latch_load / (c2 + latch_load) + figures.values.get("out_ff", 0.0) * 1e-15
    settled = 1 - math.exp(-2 * (DECISION - PHI2_START) / (resistance * output))
    integrated = drain * resistance / (4 * output) * settled / gain ** 2
    found.append(Term("noise", "amplifier, sampled in phi1 and integrated in phi2",
                      math.sqrt((sampled + integrated) / 2) / input_share * 1e6, 150.0, "uV",
                      f"thermal drain noise {source}; phi2 on the output node with C2 in series with the latch "
                      "input", "rms"))
    found.append(Term("noise", "kT/C2 through 2A", math.sqrt(2 * thermal / c2) / decision * 1e6, 20.0, "uV",
                      "each half's C2 sample, differential", "rms"))
    found.append(Term("noise", "latch noise / 2A", estimates.latch_noise / decision * 1e6, 60.0, "uV",
                      f"estimate: latch noise {estimates.latch_noise * 1e3:g} mV rms", "rms"))

    # Decision row
    if memory is None and table is not None:
        from wharf import memory as memory_model

        memory = memory_model.memory_error(table, corner, c1, c2, folder=folder, kit=kit).worst
    if memory is not None:
        found.append(Term("decision", "memory error after an opposite 20 mV period", abs(memory) * 1e3, 0.2, "mV",
                          "the large-signal phi1 settling of the shorted halves, as the study bench measures it",
                          "mean"))
    found.append(Term("decision", "latch input at 2 mV", decision * DECIDED * 1e3, estimates.latch_resolves * 1e3,
                      "mV", "estimate: the least input that the latch resolves in 8 ns", "least"))

    # Current row
    found.append(Term("current", "amplifiers and bias branch", values["supply_ua"], 125.0, "uA",
                      "the solver's supply current, 120 uA for the amplifiers and 5 uA for the bias", "mean"))
    found.append(Term("current", "latch, switches, boosters and clock buffers", estimates.other_current, 25.0, "uA",
                      "estimate at 10 MHz", "mean"))

    # Area row
    density = mim_density(kit)
    arrays = _array_area(c1, c2, density, estimates)
    found.append(Term("area", "capacitor arrays", arrays, 2500.0, "um2",
                      f"cap_mim_m3_1 at {density * 1e15:g} fF/um2 from the kit, unit cells of "
                      f"{estimates.unit_capacitor * 1e15:g} fF with a dummy ring", "mean"))
    if drawn_area is not None:
        found.append(Term("area", "amplifier pair", float(drawn_area), None, "um2", "drawn", "mean"))
    return found


def phase2_share(values, c2, latch_load):
    """The share of its final swing that an output reaches at the decision instant, from the output node's
    time constant in phi2 with C2 in series with the latch input."""
    resistance = values["gain"] / (values["gm_us"] * 1e-6)
    output = c2 * latch_load / (c2 + latch_load) + values.get("out_ff", 0.0) * 1e-15
    return 1 - math.exp(-(DECISION - PHI2_START) / (resistance * output))


def _figures(figures, corner):
    """The solver's values, each present and finite."""
    values = getattr(figures, "values", None)
    if not isinstance(values, dict):
        raise BudgetError(f"figures of {corner.name}: no values")
    checked = {}
    for name in FIGURES:
        if name not in values:
            raise BudgetError(f"figures of {corner.name}: values.{name} missing")
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BudgetError(f"figures of {corner.name}: values.{name} = {value!r} is not a finite number")
        checked[name] = float(value)
    for name in ("gain", "gm_us", "cin_ff", "node_ff", "tau_ns", "supply_ua"):
        if checked[name] <= 0:
            raise BudgetError(f"figures of {corner.name}: values.{name} = {checked[name]!r} is not positive")
    return checked


def spreads_of(figures, corner):
    spreads = getattr(figures, "spreads", None)
    if not isinstance(spreads, dict):
        raise BudgetError(f"figures of {corner.name}: no spreads")
    checked = {}
    for name in SPREADS:
        value = spreads.get(name)
        if value is None:
            raise BudgetError(f"figures of {corner.name}: spreads.{name} missing; solve with the gain mismatch")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise BudgetError(f"figures of {corner.name}: spreads.{name} = {value!r} is not a finite sigma")
        checked[name] = float(value)
    return checked


def _drain_noise(values, corner, table, estimates, folder, kit):
    """Thermal drain noise (A^2/Hz) of one half at its output, and where it comes from."""
    if table is None:
        gm = values["gm_us"] * 1e-6
        return 4 * BOLTZMANN * (corner.temperature + KELVIN) * estimates.noise_gamma * gm, \
            f"4 k T gamma gm_us with gamma {estimates.noise_gamma:g}"
    return _table_noise(table, corner, folder, kit), "of the device tables at the trip point"


def _table_noise(table, corner, folder, kit):
    # Take every device's bias at the trip point and read its noise at zero body bias
    held, _ = inverter.operating_point(table, corner, folder, kit)
    total = 0.0
    for device in inverter.circuit(table).devices:
        if device.name not in NOISY:
            continue
        sign = 1.0 if device.kind.startswith("n") else -1.0
        drain, gate, source = (held[node] for node in (device.drain, device.gate, device.source))
        if sign * (drain - source) < 0:
            drain, source = source, drain
        instance = lookup(device.kind, corner.process, corner.temperature, folder, kit).instance(
            device.width, device.length, device.fingers)
        grid = instance.part.table.noise_vds

        # Read a header in triode at the grid's lowest drain voltage, which it sits below at the cold corners
        vds = max(sign * (drain - source), float(grid[0]))
        thermal, _ = instance.noise(sign * (gate - source), vds)
        total += thermal
    return total


@functools.lru_cache(maxsize=64)
def _threshold_sigma(kind, process, width, length, kit):
    return abs(kit_cards.threshold(kind, process, width, length, 1, kit).sigma)


@functools.lru_cache(maxsize=4)
def mim_density(kit=DEFAULT_KIT):
    """Capacitance per area of cap_mim_m3_1 (F/um^2) at the kit's nominal capacitor corner."""
    path = kit_root(kit) / "continuous" / "parameters_cap_nom.spice"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BudgetError(f"{path}: missing, so the MIM density can't be read") from None
    found = re.search(r"^\.param\s+sw_cap_mim_ca\s*=\s*\{?\s*(\d+\.?\d*(?:[eE][-+]?\d+)?)", text, re.M)
    if not found:
        raise BudgetError(f"{path}: sw_cap_mim_ca not found or not a number")
    density = float(found[1])
    if not 0 < density < 1e-13:
        raise BudgetError(f"{path}: sw_cap_mim_ca = {found[1]} is not a capacitance per um^2")
    return density


def _array_area(c1, c2, density, estimates):
    """Both halves' C1 and C2 as one square array of unit cells with a ring of dummies (um^2)."""
    units = 2 * (math.ceil(c1 / estimates.unit_capacitor - 1e-9) + math.ceil(c2 / estimates.unit_capacitor - 1e-9))
    side = math.ceil(math.sqrt(units))
    pitch = math.sqrt(estimates.unit_capacitor / density) + estimates.capacitor_spacing
    return ((side + 2) * pitch) ** 2


def limits(path=DEFAULT_LIMITS):
    """(low, high) of each budget row in the limits file, either None where the row gives none."""
    path = Path(path)
    table = tables.read(path, BudgetError, "limits file")
    rows = table.get("spec")
    if not isinstance(rows, list):
        raise BudgetError(f"{path}: spec: no [[spec]] rows")
    found = {}
    for row, (unit, _) in ROWS.items():
        places = [number for number, entry in enumerate(rows) if isinstance(entry, dict) and entry.get("name") == row]
        if not places:
            raise BudgetError(f"{path}: spec row {row!r} missing")
        number = places[0]
        entry = rows[number]
        if entry.get("unit") != unit:
            raise BudgetError(f"{path}: spec[{number}].unit of row {row!r} is {entry.get('unit')!r}, not {unit!r}")
        bounds = []
        for field in ("min", "max"):
            value = entry.get(field)
            if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))
                                      or not math.isfinite(value)):
                raise BudgetError(f"{path}: spec[{number}].{field} of row {row!r} is {value!r}, not a number")
            bounds.append(None if value is None else float(value))
        if bounds == [None, None]:
            raise BudgetError(f"{path}: spec[{number}] of row {row!r} has neither min nor max")
        found[row] = tuple(bounds)
    return found


def totals(found, path=DEFAULT_LIMITS):
    """Each row's figure from its terms, against the row's limits."""
    bounds = limits(path)
    results = []
    for row, (unit, rule) in ROWS.items():
        members = tuple(term for term in found if term.row == row)
        if not members:
            raise BudgetError(f"budget: no terms of row {row!r}")
        for term in members:
            if term.kind not in KINDS:
                raise BudgetError(f"budget: term {term.name!r} of row {row!r} has kind {term.kind!r}")
            if not math.isfinite(term.value):
                raise BudgetError(f"budget: term {term.name!r} of row {row!r} is {term.value!r}")
        low, high = bounds[row]
        if rule == "figure":
            figures = [term.value for term in members if term.kind == "figure"]
            if not figures:
                raise BudgetError(f"budget: row {row!r} has no figure term")
            value = min(figures) if low is not None else max(figures)
            met = (low is None or value >= low) and (high is None or value <= high)
        elif rule == "count":
            value = float(sum(not term.within for term in members if term.budget is not None))
            met = (low is None or value >= low) and (high is None or value <= high)
        else:
            sigma = math.sqrt(sum(term.value ** 2 for term in members if term.kind == "sigma"))
            rms = math.sqrt(sum(term.value ** 2 for term in members if term.kind == "rms"))
            mean = sum(abs(term.value) for term in members if term.kind == "mean")
            value = 3 * sigma + rms + mean
            met = (high is None or value <= high) and (low is None or -value >= low)
        results.append(Total(row, value, low, high, unit, met, members))
    return results
