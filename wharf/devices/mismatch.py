"""Mismatch fits"""

import dataclasses
import math
from pathlib import Path

import numpy

from wharf.devices import DEFAULT_FOLDER, KINDS, DeviceError, build, decks

SIZES = {
    "nfet_01v8_lvt": ((0.5, 0.35), (1.0, 0.35), (2.0, 0.5), (2.0, 1.0), (4.0, 1.0), (8.0, 2.0)),
    "pfet_01v8_lvt": ((0.5, 0.35), (1.0, 0.35), (2.0, 0.5), (2.0, 1.0), (4.0, 1.0), (8.0, 2.0)),
    "nfet_03v3_nvt": ((0.5, 0.5), (1.0, 0.5), (2.0, 0.5), (2.0, 0.9), (4.0, 0.9), (8.0, 0.9)),
}
INSTANCES = 100
SEED = 1
DRAIN = 0.6
GATE_STOP = 1.2
GATE_STEP = 0.005
CURRENT_DENSITY = 1e-7


def gate_sweep(kind):
    return (kind.vgs[0], GATE_STOP, GATE_STEP)


def gate_grid(kind):
    start, stop, step = gate_sweep(kind)
    return numpy.round(numpy.arange(start, stop + step / 2, step), 6)


def _vectors(kind, count):
    return [f"@m.x{index}.m{kind.model}[id]" for index in range(count)]


def _curves(kind, where, count):
    data = build.read_raw(where / "mismatch.raw", _vectors(kind, count))
    if data.shape[0] != len(gate_grid(kind)):
        raise DeviceError(f"{where}/mismatch.raw: {data.shape[0]} gate steps, expected {len(gate_grid(kind))}")
    return data[:, 1:]


def extract(kind, curves, sizes, instances):
    """VT at a constant current density and the current factor in strong inversion of every instance.

    curves is [gate step, instance]; returns a list of (width, length, vt array, beta array)."""
    gates = gate_grid(kind)
    found = []
    for number, (width, length) in enumerate(sizes):
        block = numpy.abs(curves[:, number * instances:(number + 1) * instances])
        target = CURRENT_DENSITY * width / length
        thresholds = numpy.empty(instances)
        for column in range(instances):
            current = block[:, column]
            above = numpy.nonzero(current >= target)[0]
            if not len(above) or above[0] == 0:
                raise DeviceError(f"{kind.name} W/L = {width:g}/{length:g}: instance {column} never crosses "
                                  f"{target:.3g} A inside the gate sweep")
            high = above[0]
            low = high - 1
            fraction = (math.log(target) - math.log(max(current[low], 1e-30))) / (
                math.log(current[high]) - math.log(max(current[low], 1e-30)))
            thresholds[column] = gates[low] + fraction * (gates[high] - gates[low])

        # Current factor from the strong-inversion current with the VT part of its spread taken out
        strong = block[-1]
        mean_curve = block.mean(axis=1)
        slope = (math.log(mean_curve[-1]) - math.log(mean_curve[-2])) / (gates[-1] - gates[-2])
        relative = strong / strong.mean() - 1
        beta = relative + slope * (thresholds - thresholds.mean())
        found.append((width, length, thresholds, beta))
    return found


def fit(points):
    """Pelgrom coefficients A_VT (V um) and A_beta (um) through the origin against 1/sqrt(WL)."""
    x = numpy.array([1 / math.sqrt(width * length) for width, length, _, _ in points])
    vt = numpy.array([numpy.std(thresholds, ddof=1) for _, _, thresholds, _ in points])
    beta = numpy.array([numpy.std(factor, ddof=1) for _, _, _, factor in points])
    a_vt = float(x @ vt / (x @ x))
    a_beta = float(x @ beta / (x @ x))
    return a_vt, a_beta, x, vt, beta


def build_fit(kind_name, folder, work, kit="sky130A", echo=print):
    kind = KINDS[kind_name]
    sizes = SIZES[kind_name]
    deck = decks.mismatch_deck(kind, sizes, INSTANCES, SEED, DRAIN, gate_sweep(kind), kit)
    where = Path(work) / f"mismatch_{kind_name}"
    build.run_ngspice(deck, where)
    data = _curves(kind, where, len(sizes) * INSTANCES)
    points = extract(kind, data, sizes, INSTANCES)
    a_vt, a_beta, x, vt, beta = fit(points)
    path = Path(folder) / "mismatch" / f"{kind_name}.npz"
    path.parent.mkdir(parents=True, exist_ok=True)
    numpy.savez(path, fingerprint=build.fingerprint(deck, kit), a_vt=a_vt, a_beta=a_beta, x=x, sigma_vt=vt,
                sigma_beta=beta, sizes=numpy.array(sizes))
    echo(f"  mismatch {kind_name}: A_VT = {a_vt * 1e3:.2f} mV um, A_beta = {a_beta * 100:.3f} % um "
         f"from {INSTANCES} instances of {len(sizes)} sizes")
    return path


def stale(kind_name, folder, kit="sky130A"):
    path = Path(folder) / "mismatch" / f"{kind_name}.npz"
    if not path.is_file():
        return "missing"
    kind = KINDS[kind_name]
    deck = decks.mismatch_deck(kind, SIZES[kind_name], INSTANCES, SEED, DRAIN, gate_sweep(kind), kit)
    found = build.stored_fingerprint(path)
    if found is None:
        return "garbled"
    return None if found == build.fingerprint(deck, kit) else "stale"


def build_all(folder, work, kit="sky130A", echo=print):
    for kind_name in KINDS:
        if stale(kind_name, folder, kit):
            build_fit(kind_name, folder, work, kit, echo)


@dataclasses.dataclass
class Fits:
    coefficients: dict

    def sigma(self, kind_name, area):
        """Sigma of VT (V) and of the current factor (fraction) of a device of gate area WL in um^2."""
        if kind_name not in self.coefficients:
            raise DeviceError(f"no mismatch fit for {kind_name}")
        if not area > 0:
            raise DeviceError(f"{kind_name}: gate area {area!r} um^2 is not positive")
        a_vt, a_beta = self.coefficients[kind_name]
        return a_vt / math.sqrt(area), a_beta / math.sqrt(area)


def load_fits(folder=DEFAULT_FOLDER, kit="sky130A"):
    coefficients = {}
    for kind_name in KINDS:
        path = Path(folder) / "mismatch" / f"{kind_name}.npz"
        reason = stale(kind_name, folder, kit)
        if reason:
            raise DeviceError(f"table mismatch {kind_name} ({path}): {reason}; build it with `wharf tables`")
        with numpy.load(path) as stored:
            a_vt, a_beta = float(stored["a_vt"]), float(stored["a_beta"])
        if not (math.isfinite(a_vt) and math.isfinite(a_beta) and a_vt > 0 and a_beta >= 0):
            raise DeviceError(f"table mismatch {kind_name} ({path}): garbled coefficients {a_vt!r}, {a_beta!r}")
        coefficients[kind_name] = (a_vt, a_beta)
    return Fits(coefficients)


def sample_run(kind_name, width, length, samples, work, first_seed=1, kit="sky130A"):
    """Sigma of VT and of the current factor from separate ngspice runs of one instance, one seed each."""
    kind = KINDS[kind_name]
    curves = []
    for seed in range(first_seed, first_seed + samples):
        deck = decks.mismatch_deck(kind, ((width, length),), 1, seed, DRAIN, gate_sweep(kind), kit)
        where = Path(work) / f"sample_{kind_name}_{seed}"
        build.run_ngspice(deck, where)
        curves.append(_curves(kind, where, 1)[:, 0])
    points = extract(kind, numpy.array(curves).T, ((width, length),), samples)
    _, _, thresholds, beta = points[0]
    return float(numpy.std(thresholds, ddof=1)), float(numpy.std(beta, ddof=1))
