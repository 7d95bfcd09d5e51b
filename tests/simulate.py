"""Bench figures from signoff sim"""

import math
import os
import re
import subprocess
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NGSPICE_ERROR = re.compile(r"\bngspice:|^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", re.I)
PROGRESS_SECONDS = 10
TIMEOUT_SECONDS = 3600


class SimulationError(RuntimeError):
    """A signoff sim run whose figures can't be used."""


def cores():
    """ngspice runs at once: JOBS from make, else at most 4 and no more than the cores."""
    text = os.environ.get("JOBS", "").strip()
    if not text:
        return min(4, len(os.sched_getaffinity(0)))
    if not text.isdigit() or int(text) < 1:
        raise SimulationError(f"JOBS={text!r} in the environment is not a count of ngspice runs (a whole number, 1 or more)")
    return int(text)


def command(config, benches, corner, folder, schematic=True):
    netlist = ["--schematic"] if schematic else []
    return ["signoff", "sim", str(config), *benches, *netlist, "--corner", corner, "-j", str(cores()), "--out", str(folder)]


def figures(output, benches, corner, needed=None, where="signoff sim", halves=False):
    """{bench: {figure: value}} from the lines that signoff sim printed for one corner; with halves, a
    figure printed as the two ends of the halves (an extracted netlist's) is taken as their mean."""
    errors = [line.strip() for line in output.splitlines() if NGSPICE_ERROR.search(line)]
    if errors:
        raise SimulationError(f"{where}: ngspice error: {errors[0]}")

    found = {}
    for bench in benches:
        head = f"{bench} {corner}: "
        line = next((line for line in output.splitlines() if line.startswith(head)), None)
        if line is None:
            raise SimulationError(f"{where}: no line for the bench {bench} at {corner}")

        # Read each name=value pair of the line
        values, spread = {}, set()
        for word in line[len(head):].split(", "):
            name, equals, text = word.partition("=")
            try:
                ends = [float(end) for end in text.split("..")] if equals else [math.nan]
            except ValueError:
                ends = [math.nan]
            if not all(map(math.isfinite, ends)) or len(ends) > 2:
                raise SimulationError(f"{where}: {bench} at {corner}: {word!r} is not a figure with a finite number")

            # A figure printed with several values (one per half, say) is one value only where its ends agree
            if ends[0] != ends[-1] and not halves:
                spread.add(name.strip())
                continue
            values[name.strip()] = (ends[0] + ends[-1]) / 2

        # Check the figures that the caller needs
        wanted = (needed or {}).get(bench, ())
        spreading = [name for name in wanted if name in spread]
        if spreading:
            raise SimulationError(f"{where}: {bench} at {corner}: {', '.join(spreading)} spreads over several values")
        missing = [name for name in wanted if name not in values]
        if missing:
            raise SimulationError(f"{where}: {bench} at {corner}: {', '.join(missing)} missing from {line!r}")
        found[bench] = values
    return found


def simulate(config, benches, corner, folder, needed=None, schematic=True):
    """Run signoff sim from the project's root in a fresh folder, and return its figures at one corner."""
    output, where = run(config, benches, [corner], folder, schematic=schematic)
    return figures(output, benches, corner, needed, where)


def run(config, benches, corners, folder, at=None, samples=None, schematic=True):
    """Run signoff sim at several corners (and one --at setting or a sample count), and return its output."""
    folder = Path(folder)
    if folder.exists() and any(folder.iterdir()):
        raise SimulationError(f"{folder}: the output folder is not empty")
    line = command(config, benches, ",".join(corners), folder, schematic)
    if at:
        line += ["--at", at]
    if samples:
        line += ["--samples", str(samples)]
    where = f"`{' '.join(line)}` (runs in {folder})"
    print("running", " ".join(line), flush=True)

    # Catch a missing tool and a hung run as failures of this run
    try:
        process = subprocess.Popen(line, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    except OSError as error:
        raise SimulationError(f"{where}: {error}") from None
    printed = {"stdout": [], "stderr": []}
    readers = [threading.Thread(target=_echo, args=(stream, printed[name]), daemon=True)
               for name, stream in (("stdout", process.stdout), ("stderr", process.stderr))]
    for reader in readers:
        reader.start()

    # Report the runs started while signoff sim is quiet, because it prints only at the end
    start = time.monotonic()
    while process.poll() is None:
        try:
            process.wait(timeout=PROGRESS_SECONDS)
        except subprocess.TimeoutExpired:
            elapsed = time.monotonic() - start
            if elapsed > TIMEOUT_SECONDS:
                process.kill()
                process.wait()
                raise SimulationError(f"{where}: no result after {elapsed:.0f} s") from None
            print(f"  signoff sim: {elapsed:.0f} s, bench runs started: {_started(folder)}", flush=True)
    for reader in readers:
        reader.join()
    output = "".join(printed["stdout"]) + "".join(printed["stderr"])
    if process.returncode != 0:
        raise SimulationError(f"{where}: exit code {process.returncode}\n{output}")
    return output, where


def _echo(stream, lines):
    for text in stream:
        lines.append(text)
        print(text, end="", flush=True)
    stream.close()


def _started(folder):
    """Run folders that signoff sim has made so far, one for each bench, corner and sample."""
    return sum(1 for path in Path(folder).glob("spec/*/*") if path.is_dir())


SIGMA = re.compile(r"^(?P<low>[-+0-9.eE]+)\.\.(?P<high>[-+0-9.eE]+)\(sigma (?P<sigma>[-+0-9.eE]+)\)$")


def sigma(output, bench, label, name, where="signoff sim"):
    """The sigma that signoff sim printed for one figure on a bench's mismatch line."""
    head = f"{bench} {label} mismatch: "
    line = next((line for line in output.splitlines() if line.startswith(head)), None)
    if line is None:
        raise SimulationError(f"{where}: no mismatch line for the bench {bench} at {label}")
    for word in line[len(head):].split(", "):
        key, equals, text = word.partition("=")
        if key.strip() != name:
            continue
        found = SIGMA.match(text.strip())
        if not found:
            raise SimulationError(f"{where}: {bench} at {label}: {word!r} has no sigma")
        value = float(found["sigma"])
        if not math.isfinite(value) or value < 0:
            raise SimulationError(f"{where}: {bench} at {label}: sigma {value!r} of {name} is not a spread")
        return value
    raise SimulationError(f"{where}: {bench} at {label}: {name} missing from {line!r}")
