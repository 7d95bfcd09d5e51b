"""Poly resistor table"""

import functools
from pathlib import Path

import numpy

from wharf.devices import DEFAULT_FOLDER, TEMPERATURES, DeviceError, build, decks

WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
LENGTHS = (2.0, 5.0, 10.0, 20.0, 40.0, 80.0)
CORNERS = ("nom", "high", "low")
VOLTAGE = 0.1


def path_of(folder, resistance, temperature):
    return Path(folder) / "res_xhigh_po" / f"{resistance}_{temperature}.npz"


def build_one(resistance, temperature, folder, work, kit="sky130A"):
    """Fit R = end + sheet * L for each width at one resistor corner and temperature."""
    deck = decks.resistor_deck(resistance, temperature, WIDTHS, LENGTHS, kit)
    where = Path(work) / f"res_xhigh_po_{resistance}_{temperature}"
    build.run_ngspice(deck, where)
    currents = build.read_columns(where / "resistor.txt", 1, 1 + len(WIDTHS) * len(LENGTHS))[0, 1:]
    resistances = VOLTAGE / numpy.abs(currents).reshape(len(WIDTHS), len(LENGTHS))
    fits = numpy.array([numpy.polyfit(LENGTHS, row, 1) for row in resistances])
    worst = numpy.max(numpy.abs(numpy.array([numpy.polyval(fit, LENGTHS) for fit in fits]) / resistances - 1))
    if worst > 0.01:
        raise DeviceError(f"{where}: res_xhigh_po is not linear in L within 1 % (worst {worst:.3%})")
    path = path_of(folder, resistance, temperature)
    path.parent.mkdir(parents=True, exist_ok=True)
    numpy.savez(path, fingerprint=build.fingerprint(deck, kit, "tt", resistance), widths=numpy.array(WIDTHS),
                sheet=fits[:, 0], end=fits[:, 1])
    return path


def build_all(folder, work, jobs=1, kit="sky130A", echo=print):
    for resistance in CORNERS:
        for temperature in TEMPERATURES:
            if stale(resistance, temperature, folder, kit):
                echo(f"  res_xhigh_po {resistance} {temperature} C built: {build_one(resistance, temperature, folder, work, kit)}")


def stale(resistance, temperature, folder, kit="sky130A"):
    path = path_of(folder, resistance, temperature)
    if not path.is_file():
        return "missing"
    deck = decks.resistor_deck(resistance, temperature, WIDTHS, LENGTHS, kit)
    found = build.stored_fingerprint(path)
    if found is None:
        return "garbled"
    return None if found == build.fingerprint(deck, kit, "tt", resistance) else "stale"


@functools.lru_cache(maxsize=32)
def _fits(resistance, temperature, folder, kit):
    path = path_of(folder, resistance, temperature)
    name = f"res_xhigh_po {resistance} {temperature} C ({path})"
    if not path.is_file():
        raise DeviceError(f"table {name}: missing; build it with `wharf tables`")
    reason = stale(resistance, temperature, folder, kit)
    if reason:
        raise DeviceError(f"table {name}: {reason}; rebuild it with `wharf tables`")
    with numpy.load(path) as stored:
        widths = tuple(float(width) for width in stored["widths"])
        sheet = stored["sheet"].astype(float)
        end = stored["end"].astype(float)
    if not (numpy.all(numpy.isfinite(sheet)) and numpy.all(numpy.isfinite(end))):
        raise DeviceError(f"table {name}: garbled, a fit is not finite")
    return name, widths, sheet, end


def resistance(width, length, corner, temperature, folder=DEFAULT_FOLDER, kit="sky130A"):
    """Resistance in ohms of a res_xhigh_po of one of the kit's widths and a length in um."""
    name, widths, sheet, end = _fits(corner, temperature, str(folder), kit)
    matches = [index for index, known in enumerate(widths) if abs(known - width) < 1e-6]
    if not matches:
        raise DeviceError(f"table {name}: width {width:g} um is not one of {widths}")
    index = matches[0]
    return float(end[index] + sheet[index] * length)
