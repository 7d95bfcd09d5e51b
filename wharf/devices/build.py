"""Table builder"""

import concurrent.futures
import hashlib
import shutil
import subprocess
import time
import zipfile
from pathlib import Path

import numpy

from wharf.devices import (CURRENTS, KINDS, NOISE_FREQUENCIES, NOISE_VDS, NOISE_WIDTH, PROCESSES, SAVED,
                           TEMPERATURES, THRESHOLD_STEP, VBS, VDS, DeviceError, decks)
from wharf.devices import kit as kit_reader

FORMAT = 2
FLOOR = 1e-30
# ngspice says this once per noise analysis, for the integrated-noise plot that the deck does not save
KNOWN_NOISE_MESSAGE = "no data saved for Noise analysis"


def table_path(folder, kind_name, process, temperature):
    """The table's folder, which holds meta.npz and the values as values.npy, read by memory map."""
    return Path(folder) / kind_name / f"{process}_{temperature}"


def fingerprint(text, kit="sky130A", process="tt", resistance="nom"):
    """A hash of a deck and of the kit files it reads, so a table is rebuilt when either changes."""
    digest = hashlib.sha256(f"format {FORMAT}\n{text}".encode())
    for path in decks.model_files(process, resistance, kit):
        status = path.stat()
        digest.update(f"{path} {status.st_size} {status.st_mtime_ns}\n".encode())
    return digest.hexdigest()


def run_ngspice(deck, folder, name="run", timeout=1800, fresh=True):
    """Run one deck in its folder with the kit's init and one thread; DeviceError on any failure."""
    folder = Path(folder)
    if fresh and folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(decks.SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except FileNotFoundError:
        raise DeviceError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise DeviceError(f"{folder}/{name}.sp: ngspice ran over {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise DeviceError(f"{folder}/{name}.sp: ngspice exit code {done.returncode}")
    errors = [line for line in log.splitlines() if "rror" in line and KNOWN_NOISE_MESSAGE not in line]
    if errors:
        raise DeviceError(f"{folder}/{name}.sp: ngspice error: {errors[0].strip()}")
    return log


def read_raw(path, names):
    """The named vectors of a binary ngspice raw file of real data, as an array [point, vector]."""
    try:
        blob = Path(path).read_bytes()
    except FileNotFoundError:
        raise DeviceError(f"{path}: ngspice wrote no data") from None
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise DeviceError(f"{path}: not a binary raw file")
    head = blob[:marker].decode(errors="replace").splitlines()
    fields = {}
    listed = []
    inside = False
    for line in head:
        if inside:
            words = line.split()
            if len(words) >= 3 and words[0].isdigit():
                listed.append(words[1])
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        if key.strip() == "Variables":
            inside = True
    try:
        variables = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise DeviceError(f"{path}: raw header has no variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise DeviceError(f"{path}: complex data where real was expected")
    if len(listed) != variables:
        raise DeviceError(f"{path}: raw header lists {len(listed)} of {variables} variables")
    data = numpy.frombuffer(blob, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if data.size != variables * points:
        raise DeviceError(f"{path}: {data.size} numbers where {variables} x {points} were expected")
    data = data.reshape(points, variables)
    # Find each vector; ngspice names a saved current i(...)
    where = {name.lower(): number for number, name in enumerate(listed)}
    columns = [0]
    for name in names:
        number = where.get(name.lower(), where.get(f"i({name.lower()})"))
        if number is None:
            raise DeviceError(f"{path}: vector {name} is missing")
        columns.append(number)
    picked = data[:, columns]
    if not numpy.all(numpy.isfinite(picked)):
        raise DeviceError(f"{path}: a value is not finite")
    return picked


def read_columns(path, rows, columns, allow_nan=False):
    """A whitespace table of numbers that wrdata wrote, checked for its shape."""
    try:
        text = Path(path).read_text().split("\n")
    except FileNotFoundError:
        raise DeviceError(f"{path}: ngspice wrote no data") from None
    lines = [line for line in text if line.strip()]
    try:
        data = numpy.array([[float(word) for word in line.split()] for line in lines])
    except ValueError as error:
        raise DeviceError(f"{path}: unreadable number ({error})") from None
    if data.shape != (rows, columns):
        raise DeviceError(f"{path}: {data.shape[0] if data.ndim else 0} rows of {data.shape[-1] if data.ndim > 1 else 0} "
                          f"columns, expected {rows} of {columns}")
    if not allow_nan and not numpy.all(numpy.isfinite(data)):
        raise DeviceError(f"{path}: a value is not finite")
    return data


def build_table(kind_name, process, temperature, folder, work, kit="sky130A"):
    """Sweep one kind at one corner and write its table; return the path."""
    kind = KINDS[kind_name]
    deck = decks.table_deck(kind, process, temperature, kit)
    noise_deck = decks.noise_deck(kind, process, temperature, kit)
    where = Path(work) / f"{kind_name}_{process}_{temperature}"
    run_ngspice(deck, where, "table")
    run_ngspice(noise_deck, where, "noise", fresh=False)

    # Gather the dc files into [length, width, vbs, vds, vgs, quantity]
    gates = kind.vgs_grid()
    shape = (len(kind.lengths), len(kind.widths))
    values = _sweeps(kind, where, "dc", shape, gates)
    shifted = _sweeps(kind, where, "shifted", shape, gates)

    # Keep currents and conductances as magnitudes
    for position, name in enumerate(SAVED):
        if name in CURRENTS:
            values[..., position] = numpy.abs(values[..., position])
            shifted[..., position] = numpy.abs(shifted[..., position])

    # Take the slope of each logged current by the threshold magnitude
    logged = slice(0, len(CURRENTS))
    threshold = ((numpy.log(numpy.maximum(shifted[..., logged].astype(float), FLOOR))
                  - numpy.log(numpy.maximum(values[..., logged].astype(float), FLOOR))) / THRESHOLD_STEP).astype(numpy.float32)
    delvto = read_columns(where / "delvto.txt", 1, shape[0] * shape[1])[0].reshape(shape)
    _check_delvto(kind, process, delvto, where / "delvto.txt", kit)

    # Gather the noise: two frequencies per analysis, drain outer, gate, then length
    noise_gates = decks.noise_gates(kind)
    analyses = len(NOISE_VDS) * len(noise_gates) * shape[0]
    # The native device's thermal noise comes out as nan at high VGS and low VDS; those points stay
    # nan, so a lookup there fails rather than reads a made-up figure
    data = read_columns(where / "noise.txt", analyses * len(NOISE_FREQUENCIES), 2, allow_nan=True)
    density = (data[:, 1] ** 2).reshape(len(NOISE_VDS), len(noise_gates), shape[0], len(NOISE_FREQUENCIES))
    thermal = density[..., 1]
    flicker = numpy.where(numpy.isfinite(thermal), numpy.maximum(density[..., 0] - density[..., 1], 0.0), numpy.nan)
    noise = numpy.stack([thermal, flicker], axis=-1).transpose(2, 0, 1, 3)

    # Write the values first and the meta file last, so a table cut short reads as missing
    path = table_path(folder, kind_name, process, temperature)
    if path.exists():
        shutil.rmtree(path)
    path.mkdir(parents=True)
    numpy.save(path / "values.npy", values)
    numpy.save(path / "threshold.npy", threshold)
    numpy.savez(path / "meta.partial.npz", fingerprint=fingerprint(deck + noise_deck, kit, process), kind=kind_name,
                process=process, temperature=temperature, lengths=numpy.array(kind.lengths),
                widths=numpy.array(kind.widths), vgs=gates, vds=numpy.array(VDS), vbs=numpy.array(VBS),
                quantities=numpy.array(SAVED), noise_width=NOISE_WIDTH, noise_vgs=numpy.array(noise_gates),
                noise_vds=numpy.array(NOISE_VDS), noise=noise, delvto=delvto, threshold_step=THRESHOLD_STEP)
    (path / "meta.partial.npz").replace(path / "meta.npz")

    # Drop the raw sweeps, which the table now holds
    for raw in list(where.glob("dc_*.raw")) + list(where.glob("shifted_*.raw")) + [where / "noise.txt"]:
        raw.unlink()
    return path


def _sweeps(kind, where, label, shape, gates):
    """The raw files of one pass of the drain loop as [length, width, vbs, vds, vgs, quantity]."""
    devices = shape[0] * shape[1]
    count = len(SAVED)
    vectors = [decks._vector(kind, index, quantity) for index in range(devices) for quantity in SAVED]
    values = numpy.empty(shape + (len(VBS), len(VDS), len(gates), count), dtype=numpy.float32)
    for number in range(len(VDS)):
        data = read_raw(where / f"{label}_{number}.raw", vectors)
        if data.shape[0] != len(VBS) * len(gates):
            raise DeviceError(f"{where}/{label}_{number}.raw: {data.shape[0]} points, expected {len(VBS) * len(gates)}")
        scale = (data[:, 0] * kind.sign).reshape(len(VBS), len(gates))
        if not numpy.allclose(scale, gates[None, :], atol=1e-6):
            raise DeviceError(f"{where}/{label}_{number}.raw: the gate sweep is not the table's grid")
        block = data[:, 1:].reshape(len(VBS), len(gates), shape[0], shape[1], count)
        values[:, :, :, number, :, :] = block.transpose(2, 3, 0, 1, 4)
    return values


def _check_delvto(kind, process, delvto, path, kit):
    """Hold ngspice's delvto of every table finger to the kit reader's, which the lookup relies on."""
    for (length_index, width_index), found in numpy.ndenumerate(delvto):
        width, length = kind.widths[width_index], kind.lengths[length_index]
        expected = kit_reader.threshold(kind.name, process, width, length, 1, kit).nominal
        if abs(found - expected) > 2e-6 + 1e-5 * abs(expected):
            raise DeviceError(f"{path}: delvto of {kind.name} W = {width:g} um, L = {length:g} um is {found:.6g} V in "
                              f"ngspice and {expected:.6g} V from the kit's model cards")


def stored_fingerprint(path):
    """The fingerprint in a numpy archive, or None when the archive is garbled or cut short."""
    try:
        with numpy.load(path) as stored:
            return str(stored["fingerprint"])
    except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile):
        return None


def stale(kind_name, process, temperature, folder, kit="sky130A"):
    """Why a table must be built, or None when it is current."""
    path = table_path(folder, kind_name, process, temperature)
    if not all((path / name).is_file() for name in ("meta.npz", "values.npy", "threshold.npy")):
        return "missing"
    text = decks.table_text(KINDS[kind_name], process, temperature, kit)
    found = stored_fingerprint(path / "meta.npz")
    try:
        numpy.load(path / "values.npy", mmap_mode="r")
        numpy.load(path / "threshold.npy", mmap_mode="r")
    except (OSError, ValueError, EOFError):
        found = None
    if found is None:
        return "garbled"
    return None if found == fingerprint(text, kit, process) else "stale"


def build(folder, jobs=1, kinds=None, processes=PROCESSES, temperatures=TEMPERATURES, kit="sky130A", echo=print):
    """Build every table that is missing or stale, one ngspice thread a worker; return the built paths."""
    folder = Path(folder)
    work = folder / "work"
    wanted = [(kind, process, temperature) for kind in (kinds or KINDS) for process in processes
              for temperature in temperatures]
    todo = []
    for entry in wanted:
        reason = stale(*entry, folder, kit)
        if reason:
            todo.append((entry, reason))
    echo(f"device tables: {len(wanted) - len(todo)} current, {len(todo)} to build on {jobs} workers")
    started = time.monotonic()
    built = []
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {pool.submit(_timed, build_table, *entry, folder, work, kit): (entry, reason) for entry, reason in todo}
        for number, future in enumerate(concurrent.futures.as_completed(futures), 1):
            (kind, process, temperature), reason = futures[future]
            try:
                path, seconds = future.result()
            except DeviceError as error:
                failures.append(str(error))
                echo(f"  [{number}/{len(todo)}] {kind} {process} {temperature} C failed: {error}")
                continue
            built.append(path)
            echo(f"  [{number}/{len(todo)}] {kind} {process} {temperature} C ({reason}) built in {seconds:.1f} s: {path}")
    echo(f"device tables: {len(built)} built in {time.monotonic() - started:.1f} s")

    # Fit the poly resistor, a few quick runs
    from wharf.devices import resistor
    try:
        resistor.build_all(folder, work, kit=kit, echo=echo)
    except DeviceError as error:
        failures.append(str(error))
    if failures:
        raise DeviceError(f"{len(failures)} tables failed; the first: {failures[0]}")
    return built


def _timed(function, *arguments):
    begin = time.monotonic()
    result = function(*arguments)
    return result, time.monotonic() - begin
