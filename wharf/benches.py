"""Schematic bench runner"""

import concurrent.futures
import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from wharf import tables

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|Unable to open|"
                   r"^Warning from checkvalid|RHS .* invalid|failed!?\s*$", re.M)
KIT_LINE = re.compile(r"^\s*\.lib\s+\S*sky130\.lib\.spice\s+\w+\s*$", re.I | re.M)
CELL_INCLUDE = re.compile(r"^\s*\.include\s+\S*cells/\S+\s*$", re.I | re.M)


class BenchError(RuntimeError):
    """A bench run that gave no usable figures."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def corners(limits_path):
    """The corners of a limits file."""
    path = Path(limits_path)
    table = tables.read(path, BenchError, "limits file")
    found = []
    for index, entry in enumerate(table.get("corner", [])):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                entry.get("res", "typ"), entry.get("cap", "typ")))
        except KeyError as error:
            raise BenchError(f"{path}: corner[{index}].{error.args[0]}: missing") from None
    if not found:
        raise BenchError(f"{path}: corner: no corners")
    return found


def _section(path, name):
    text = path.read_text()
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise BenchError(f"{path}: no section {name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def models(corner):
    """Model cards of a corner, with the passives moved to the corner's own."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    if not library.exists():
        raise BenchError(f"{library}: model library missing (is PDK_ROOT set?)")
    text = "\n".join(_section(library, corner.process))

    # Swap in the passive corner, which the kit pairs with tt only
    if corner.res != "typ":
        text = text.replace("res_nom", f"res_{corner.res}").replace("cap_nom", f"cap_{corner.cap}")
        text = text.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}")
    return text


def deck(bench_path, netlist_path, corner):
    """A bench deck set up for one corner, with the given cell netlist."""
    bench_path = Path(bench_path)
    text = bench_path.read_text()
    if not KIT_LINE.search(text):
        raise BenchError(f"{bench_path}: no .lib line of the kit's models to replace")
    text = KIT_LINE.sub(lambda match: models(corner), text, count=1)
    text = CELL_INCLUDE.sub(f".include {Path(netlist_path).resolve()}", text)

    # Put the corner after the deck's own defaults, because the last .param wins
    corner_lines = f".temp {corner.temp}\n.param vdd={corner.vdd}\n"
    position = text.lower().find("\n.control")
    if position < 0:
        raise BenchError(f"{bench_path}: no .control block")
    return text[:position + 1] + corner_lines + text[position + 1:]


def values(text, source):
    """{name: [values]} of the 'name = number' lines of an ngspice log."""
    found = {}
    for line in text.split("\n"):
        match = VALUE.match(line)
        if not match:
            continue
        try:
            number = float(match[2])
        except ValueError:
            continue
        if not math.isfinite(number):
            raise BenchError(f"{source}: {match[1]} = {match[2]} is not a number")
        found.setdefault(match[1].lower(), []).append(number)
    return found


def run(bench_path, netlist_path, corner, folder):
    """Run a bench at one corner in its own folder; return {name: [values]}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck_path = folder / "bench.sp"
    deck_path.write_text(deck(bench_path, netlist_path, corner))
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "bench.log").write_text(log)
    problems = [line.strip() for line in log.split("\n") if ERROR.search(line)]
    if done.returncode != 0 or problems:
        raise BenchError(f"{folder / 'bench.log'}: ngspice failed at {corner.name}: "
                         + ("; ".join(problems[:3]) or f"exit code {done.returncode}"))
    return values(log, folder / "bench.log")


def run_corners(bench_path, netlist_path, corner_list, folder, workers=4):
    """Run a bench at every corner, in parallel; return {corner name: {name: [values]}}."""
    folder = Path(folder)
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        jobs = {corner.name: pool.submit(run, bench_path, netlist_path, corner, folder / corner.name) for corner in corner_list}
        return {name: job.result() for name, job in jobs.items()}
