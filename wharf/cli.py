"""wharf command line"""

import argparse
import sys
from pathlib import Path

from wharf import budget, cells, conditions, corners, inverter, memory, netlist, sizes, sizing, wiring
from wharf.devices import DEFAULT_FOLDER, KINDS, PROCESSES, TEMPERATURES, DeviceError
from wharf.devices import build as device_build
from wharf.devices.lookup import lookup
from wharf.layout import LayoutError, check, tech

DEFAULT_SIZES = "targets/comparator_1v2.sizes.toml"


class DefaultPathError(ValueError):
    """A default path, which is relative to the project's root, that is missing where wharf runs."""


def _check_defaults(arguments, defaults):
    for option, default, what in defaults:
        if getattr(arguments, option) == default and not Path(default).exists():
            raise DefaultPathError(f"no {what} {default} under {Path.cwd()}; the default of --{option} is relative to "
                                   f"the project's root, so run wharf there or give --{option}")


def _netlist(arguments):
    for path in netlist.write_cells(arguments.sizes, arguments.folder, arguments.cell):
        print(f"wrote {path}")


def _layout(arguments):
    table = sizes.load(arguments.sizes)
    layers = tech.load(arguments.kit)
    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in arguments.cell or cells.names():
        drawn = cells.module(name).layout(table, layers)
        path = folder / f"{name}.gds"
        drawn.layout.write(str(path))
        width, height = drawn.size
        print(f"wrote {path} ({name}, {width:.2f} x {height:.2f} um, layers from {layers.path})")


def _check_layout(arguments):
    result = check.check(arguments.gds, arguments.cell, arguments.kit)
    for line in result.lines():
        print(line)
    return 1 if result.findings else 0


def _tables(arguments):
    device_build.build(arguments.folder, arguments.jobs)


def _capacitance(text):
    """A capacitance such as 1p, 500f or 1e-12, in farads."""
    scale = {"p": 1e-12, "f": 1e-15, "n": 1e-9}
    try:
        if text and text[-1] in scale:
            value = float(text[:-1]) * scale[text[-1]]
        else:
            value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a capacitance such as 1p or 500f") from None
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive capacitance")
    return value


def _amplifier(arguments):
    _check_defaults(arguments, (("sizes", DEFAULT_SIZES, "sizes file"),
                                ("limits", str(corners.DEFAULT_LIMITS), "limits file"),
                                ("tables", str(DEFAULT_FOLDER), "table folder")))
    table = sizes.load(arguments.sizes)
    every = corners.read(arguments.limits)
    chosen = every if arguments.corner == "all" else [corners.named(arguments.corner, arguments.limits)]

    # Cut the committed cell's wiring down to the nodes of other sizes, and say what that leaves out
    drawn = None
    if not arguments.schematic:
        committed = wiring.load(sizing.CELL)
        drawn = sizing.carried_wiring(table, committed)
        dropped = sorted(set(committed.ground) - set(drawn.ground))
        if dropped:
            print(f"wharf amplifier: {arguments.sizes}: the wiring of {committed.path} is cut down to these sizes' "
                  f"nodes, without that of {', '.join(dropped)}", file=sys.stderr, flush=True)
    failed = []
    for number, corner in enumerate(chosen, 1):
        if len(chosen) > 1:
            print(f"# corner {corner.name} ({number}/{len(chosen)})", flush=True)
        try:
            figures = inverter.evaluate(table, corner, arguments.c1, arguments.c2, arguments.tables,
                                        schematic=arguments.schematic, wiring=drawn)
        except inverter.SolveError as error:
            print(f"wharf amplifier: {error}", file=sys.stderr, flush=True)
            failed.append(corner.name)
            continue
        except DeviceError as error:
            print(f"wharf amplifier: {corner.name}: {error}", file=sys.stderr, flush=True)
            failed.append(corner.name)
            continue
        prefix = f"{corner.name}." if len(chosen) > 1 else ""
        for line in figures.lines():
            print(prefix + line, flush=True)
    if failed and len(chosen) > 1:
        print(f"wharf amplifier: {len(failed)} of {len(chosen)} corners failed: {', '.join(failed)}", file=sys.stderr)
    return 1 if failed else 0


def _device(arguments):
    _check_defaults(arguments, (("tables", str(DEFAULT_FOLDER), "table folder"),))
    name = arguments.model.removeprefix("sky130_fd_pr__")
    instance = lookup(name, arguments.corner, arguments.temp, arguments.tables).instance(arguments.w, arguments.l,
                                                                                        arguments.nf)
    point = instance.at(arguments.vgs, arguments.vds, arguments.vbs)
    gate = point["cgg"] + point["cgdo"] + point["cgso"]
    for label, value in (("id_ua", point["id"] * 1e6), ("gm_us", point["gm"] * 1e6), ("gds_us", point["gds"] * 1e6),
                         ("cgg_ff", gate * 1e15)):
        print(f"{label} = {value:.6g}")


def _size(arguments):
    for topology in arguments.topology or ():
        if topology not in sizing.TOPOLOGIES:
            raise sizing.SearchError(f"--topology {topology}: not one of {', '.join(sizing.TOPOLOGIES)}")
    _, record = sizing.size(arguments.out, arguments.topology, arguments.seed, arguments.evaluations, arguments.jobs,
                            arguments.rounds, not arguments.no_draw, arguments.screening)
    print(f"wrote {arguments.out} ({record['topology']}, gain ratio {record['gain_ratio_before']:.3f} before and "
          f"{record['gain_ratio']:.3f} after, {record['rounds']} rounds)")


def _budget(arguments):
    _check_defaults(arguments, (("sizes", DEFAULT_SIZES, "sizes file"),))
    table = sizes.load(arguments.sizes)
    bench = conditions.load()
    c1, c2 = table.capacitors.get("c1", bench.c1), table.capacitors.get("c2", bench.c2)
    chosen = corners.read(arguments.limits) if arguments.corner == "all" else [corners.named(arguments.corner,
                                                                                             arguments.limits)]

    # Take every row at the corner where its total lies nearest its limit
    drawn = sizing.carried_wiring(table, wiring.load(sizing.CELL))
    worst = {}
    for corner in chosen:
        figures = inverter.evaluate(table, corner, c1, c2, wiring=drawn)
        found = budget.terms(figures, corner, c1, c2, table=table, memory=memory.memory_error(
            table, corner, c1, c2, wiring=drawn).worst)
        for total in budget.totals(found, arguments.limits):
            room = budget_room(total)
            if total.row not in worst or room < worst[total.row][0]:
                worst[total.row] = (room, corner.name, total)
    for row, (_, corner, total) in worst.items():
        bounds = " ".join(f"{label} {value:g}" for label, value in (("min", total.low), ("max", total.high))
                          if value is not None)
        print(f"{row} at {corner}: {total.value:.4g} {total.unit} ({bounds}, {'met' if total.met else 'unmet'})")
        for term in total.terms:
            limit = "" if term.budget is None else f" of {term.budget:g}"
            print(f"  {term.name} = {term.value:.4g} {term.unit}{limit} ({term.note})")
    return 0 if all(total.met for _, _, total in worst.values()) else 1


def budget_room(total):
    """How far a row's total lies inside its limits, as a fraction of the limit; negative when unmet. A row
    that counts terms outside their budgets is as near its limit as its nearest term."""
    if budget.ROWS[total.row][1] == "count":
        return min((term.budget - abs(term.value)) / term.budget if term.kind not in ("least", "figure")
                   else (term.value - term.budget) / term.budget for term in total.terms if term.budget)
    rooms = []
    if total.low is not None:
        rooms.append((total.value - total.low) / abs(total.low) if total.low else total.value)
    if total.high is not None:
        rooms.append((total.high - total.value) / abs(total.high) if total.high else -total.value)
    return min(rooms)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wharf")
    commands = parser.add_subparsers(dest="command", required=True)

    write = commands.add_parser("netlist", help="write the schematic netlists of a sizes file")
    write.add_argument("sizes", help="sizes file, such as targets/comparator_1v2.sizes.toml")
    write.add_argument("folder", help="folder for the netlists, such as build/cells")
    write.add_argument("--cell", action="append", help="a registered cell (default: every one)")
    write.set_defaults(action=_netlist)

    draw = commands.add_parser("layout", help="draw the layouts of a sizes file")
    draw.add_argument("sizes", help="sizes file, such as targets/comparator_1v2.sizes.toml")
    draw.add_argument("folder", help="folder for the GDS, such as build/gds")
    draw.add_argument("--cell", action="append", help="a registered cell (default: every one)")
    draw.add_argument("--kit", default=tech.DEFAULT_KIT, help="kit under $PDK_ROOT whose layers to use")
    draw.set_defaults(action=_layout)

    inspect = commands.add_parser("check-layout", help="check a drawn cell for mirror symmetry, guard rings, "
                                                       "dummies and crossings of input and output")
    inspect.add_argument("gds", help="GDS file, such as build/gds/amplifier_pair.gds")
    inspect.add_argument("cell", help="a registered cell in that file")
    inspect.add_argument("--kit", default=tech.DEFAULT_KIT, help="kit under $PDK_ROOT whose layers to use")
    inspect.set_defaults(action=_check_layout)

    sweep = commands.add_parser("tables", help="build the device tables that are missing or stale")
    sweep.add_argument("--folder", default=str(DEFAULT_FOLDER), help="table folder (default build/devices)")
    sweep.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, one thread each")
    sweep.set_defaults(action=_tables)

    solve = commands.add_parser("amplifier", help="solve the amplifier pair at its trip point and print its figures")
    solve.add_argument("--corner", required=True, help="a corner of the specification by name, or all")
    solve.add_argument("--c1", type=_capacitance, help="input storage capacitor (default c1 of benches/conditions.spice)")
    solve.add_argument("--c2", type=_capacitance, help="output storage capacitor (default c2 of benches/conditions.spice)")
    solve.add_argument("--schematic", action="store_true", help="predict the schematic, without the wiring of the "
                                                                "cell's last extraction")
    solve.add_argument("--sizes", default=DEFAULT_SIZES, help=f"sizes file (default {DEFAULT_SIZES})")
    solve.add_argument("--limits", default=str(corners.DEFAULT_LIMITS), help="specification with the corners")
    solve.add_argument("--tables", default=str(DEFAULT_FOLDER), help="table folder (default build/devices)")
    solve.set_defaults(action=_amplifier)

    device = commands.add_parser("device", help="look one device up in the tables, as drawn with its fingers")
    device.add_argument("model", help=f"device, one of {', '.join(KINDS)}")
    device.add_argument("--corner", required=True, choices=PROCESSES, help="process corner")
    device.add_argument("--temp", required=True, type=int, choices=TEMPERATURES, help="temperature in C")
    device.add_argument("--w", required=True, type=float, help="total width of all fingers in um")
    device.add_argument("--l", required=True, type=float, help="length in um")
    device.add_argument("--nf", required=True, type=int, help="fingers")
    device.add_argument("--vgs", required=True, type=float, help="VGS of an NMOS or VSG of a PMOS, in V")
    device.add_argument("--vds", required=True, type=float, help="VDS of an NMOS or VSD of a PMOS, in V")
    device.add_argument("--vbs", default=0.0, type=float, help="reverse body bias as a positive number, VSB of an "
                                                               "NMOS or VBS of a PMOS, in V (default 0)")
    device.add_argument("--tables", default=str(DEFAULT_FOLDER), help="table folder (default build/devices)")
    device.set_defaults(action=_device)

    search = commands.add_parser("size", help="search the amplifier pair's sizes, C1 and C2 under every row, then "
                                                "draw, extract and search again until the input capacitance settles")
    search.add_argument("--out", default=DEFAULT_SIZES, help=f"sizes file to write (default {DEFAULT_SIZES})")
    search.add_argument("--topology", action="append", help="a topology to search (default every one: "
                                                            f"{', '.join(sizing.TOPOLOGIES)})")
    search.add_argument("--seed", type=int, default=sizing.SEED, help=f"seed of the search (default {sizing.SEED})")
    search.add_argument("--screening", type=int, default=sizing.SCREENING,
                        help=f"evaluations of the screening search of each topology (default {sizing.SCREENING})")
    search.add_argument("--evaluations", type=int, default=sizing.EVALUATIONS,
                        help=f"evaluations of the search of the chosen topology, and half as many for each later "
                             f"round (default {sizing.EVALUATIONS})")
    search.add_argument("--jobs", type=int, default=1, help="worker processes")
    search.add_argument("--rounds", type=int, default=sizing.MAX_ROUNDS,
                        help=f"most rounds of drawing and extraction (default {sizing.MAX_ROUNDS})")
    search.add_argument("--no-draw", action="store_true", help="write the sizes of the first search without drawing")
    search.set_defaults(action=_size)

    report = commands.add_parser("budget", help="print every budget term of each row at its worst corner")
    report.add_argument("--corner", default="all", help="a corner of the specification by name, or all (default)")
    report.add_argument("--sizes", default=DEFAULT_SIZES, help=f"sizes file (default {DEFAULT_SIZES})")
    report.add_argument("--limits", default=str(corners.DEFAULT_LIMITS), help="specification with the rows and corners")
    report.set_defaults(action=_budget)

    arguments = parser.parse_args(argv)
    try:
        status = arguments.action(arguments)
    except (DefaultPathError, sizes.SizesError, tech.TechError, cells.CellError, netlist.NetlistError, LayoutError,
            check.CheckError, corners.CornerError, DeviceError, inverter.SolveError, conditions.ConditionsError,
            wiring.WiringError, sizing.SearchError, budget.BudgetError, memory.MemoryFigureError) as error:
        print(f"wharf {arguments.command}: {error}", file=sys.stderr)
        return 1
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
