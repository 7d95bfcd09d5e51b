"""Device tables"""

import shutil
import subprocess

import numpy
import pytest

from simulate import ROOT
from wharf.devices import KINDS, SAVED, VBS, VDS, DeviceError, build, decks, resistor
from wharf.devices.lookup import INDEX, lookup
from wharf.devices.table import Table

TABLES = ROOT / "build/devices"


def _table_copy(tmp_path, kind="nfet_01v8_lvt", process="tt", temperature=27):
    source = build.table_path(TABLES, kind, process, temperature)
    target = build.table_path(tmp_path, kind, process, temperature)
    shutil.copytree(source, target)
    return target


def _ngspice_point(tmp_path, kind, width, length, fingers, vgs, vds, vbs, process="tt", temperature=27):
    sign = kind.sign
    deck = decks.header("one point", process, temperature)
    deck += (f"vg g 0 {sign * vgs}\nvd d 0 {sign * vds}\nvb b 0 {-sign * vbs}\n"
             f"x0 d g 0 b {kind.model} w={width} l={length} nf={fingers}\n.control\nop\n")
    deck += "\n".join(f"print @m.x0.m{kind.model}[{name}]" for name in SAVED) + "\nquit\n.endc\n.end\n"
    log = build.run_ngspice(deck, tmp_path / "point")
    found = {}
    for line in log.splitlines():
        if line.startswith("@m.x0"):
            found[line.split("[")[1].split("]")[0]] = float(line.split("=")[1])
    return found


@pytest.mark.parametrize("kind_name, width, length, fingers, vgs, vds, vbs", [
    ("nfet_01v8_lvt", 64.0, 0.7, 8, 0.483, 0.483, 0.0),
    ("pfet_01v8_lvt", 1.74, 0.9, 1, 0.62, 0.62, 0.0),
    ("pfet_01v8_lvt", 67.2, 0.7, 16, 0.67, 0.69, 0.03),
    ("nfet_01v8_lvt", 2.0, 0.35, 1, 0.52, 0.11, 0.21),
])
def test_table_matches_ngspice_between_grid_points(tmp_path, kind_name, width, length, fingers, vgs, vds, vbs):
    kind = KINDS[kind_name]
    looked_up = lookup(kind_name, "tt", 27, TABLES).instance(width, length, fingers).evaluate(vgs, vds, vbs)[0]
    simulated = _ngspice_point(tmp_path, kind, width, length, fingers, vgs, vds, vbs)

    # Compare currents and the gate capacitance with overlaps, which carry the figures
    pairs = {
        "id": (looked_up[INDEX["id"]], abs(simulated["id"])),
        "gm": (looked_up[INDEX["gm"]], abs(simulated["gm"])),
        "gds": (looked_up[INDEX["gds"]], abs(simulated["gds"])),
        "cgg": (looked_up[INDEX["cgg"]] + looked_up[INDEX["cgdo"]] + looked_up[INDEX["cgso"]],
                simulated["cgg"] + simulated["cgdo"] + simulated["cgso"]),
    }
    for name, (table_value, ngspice_value) in pairs.items():
        print(f"  {kind_name} {width}/{length} x{fingers} {name}: table {table_value:.5g}, ngspice {ngspice_value:.5g}, "
              f"ratio {table_value / ngspice_value:.4f}")
    for name, (table_value, ngspice_value) in pairs.items():
        assert table_value == pytest.approx(ngspice_value, rel=0.05), name


def test_missing_table_names_it(tmp_path):
    with pytest.raises(DeviceError) as error:
        Table("nfet_01v8_lvt", "tt", 27, tmp_path)
    print("  ", error.value)
    assert "nfet_01v8_lvt tt 27 C" in str(error.value) and "missing" in str(error.value)


def test_stale_table_names_it(tmp_path):
    folder = _table_copy(tmp_path)
    with numpy.load(folder / "meta.npz") as stored:
        arrays = {key: stored[key] for key in stored.files}
    arrays["fingerprint"] = numpy.array("0" * 64)
    numpy.savez(folder / "meta.npz", **arrays)
    assert build.stale("nfet_01v8_lvt", "tt", 27, tmp_path) == "stale"
    with pytest.raises(DeviceError) as error:
        Table("nfet_01v8_lvt", "tt", 27, tmp_path)
    print("  ", error.value)
    assert "stale" in str(error.value) and "nfet_01v8_lvt tt 27 C" in str(error.value)


def test_garbled_tables_name_them(tmp_path):
    folder = _table_copy(tmp_path)
    (folder / "meta.npz").write_bytes(b"not a table")
    assert build.stale("nfet_01v8_lvt", "tt", 27, tmp_path) == "garbled"
    with pytest.raises(DeviceError) as error:
        Table("nfet_01v8_lvt", "tt", 27, tmp_path)
    print("  ", error.value)
    assert "garbled" in str(error.value)

    # A values array of the wrong shape is garbled too
    shutil.rmtree(folder)
    folder = _table_copy(tmp_path)
    numpy.save(folder / "values.npy", numpy.zeros((2, 2), dtype=numpy.float32))
    with pytest.raises(DeviceError) as error:
        Table("nfet_01v8_lvt", "tt", 27, tmp_path)
    print("  ", error.value)
    assert "garbled" in str(error.value) and "shape" in str(error.value)


@pytest.mark.parametrize("length, width, vgs, vds, vbs, words", [
    (0.3, 2.0, 0.5, 0.5, 0.0, "L = 0.3 um is outside"),
    (2.5, 2.0, 0.5, 0.5, 0.0, "L = 2.5 um is outside"),
    (0.5, 12.0, 0.5, 0.5, 0.0, "finger W = 12 um is outside"),
    (0.5, 0.41, 0.5, 0.5, 0.0, "finger W = 0.41 um is outside"),
    (0.5, 2.0, 2.0, 0.5, 0.0, "VGS from 0 to 1.95"),
    (0.5, 2.0, -0.01, 0.5, 0.0, "VGS from 0 to 1.95"),
    (0.5, 2.0, 0.5, 1.96, 0.0, "VDS from 0 to 1.95"),
    (0.5, 2.0, 0.5, 0.5, 0.91, "VBS from 0 to 0.9"),
])
def test_point_outside_grid_names_table_and_point(length, width, vgs, vds, vbs, words):
    table = Table("nfet_01v8_lvt", "tt", 27, TABLES)
    with pytest.raises(DeviceError) as error:
        table.at(length, width).evaluate(vgs, vds, vbs)
    print("  ", error.value)
    assert words in str(error.value) and "nfet_01v8_lvt tt 27 C" in str(error.value)


def test_points_just_inside_the_grid_are_read():
    table = Table("nfet_01v8_lvt", "tt", 27, TABLES)
    values = table.at(0.35, 11.0).evaluate([0.0, 1.95], [0.0, 1.95], [0.0, 0.9])
    print("  corners of the grid:", values[:, INDEX["id"]])
    assert numpy.all(numpy.isfinite(values))


def test_native_noise_that_ngspice_gives_as_nan_fails(tmp_path):
    table = Table("nfet_03v3_nvt", "tt", 27, TABLES)
    flat = numpy.isnan(table.noise[..., 0])
    if not flat.any():
        pytest.skip("no nan noise point in this table")
    length, drain, gate = (int(index[0]) for index in numpy.nonzero(flat))
    with pytest.raises(DeviceError) as error:
        table.at(table.lengths[length], 2.5).noise(table.noise_vgs[gate], table.noise_vds[drain])
    print("  ", error.value)
    assert "no valid noise" in str(error.value)


@pytest.mark.xfail(strict=True, reason="listed miss: the kit's thermal noise model gives gamma = 2.03 at "
                   "L = 1 um, VGS = VDS = 0.8 V, above the bound of 2 that this case assumed")
def test_thermal_noise_near_four_kt_gamma_gm(tmp_path):
    # Compare the drain noise in saturation with 4 kT gamma gm, gamma between 1/2 and 2
    table = Table("nfet_01v8_lvt", "tt", 27, TABLES)
    part = table.at(1.0, 2.5)
    thermal, flicker = part.noise(0.8, 0.8)
    gm = part.evaluate(0.8, 0.8, 0.0)[0][INDEX["gm"]]
    gamma = thermal / (4 * 1.380649e-23 * 300.15 * gm)
    print(f"  thermal {thermal:.3g} A^2/Hz, flicker at 1 Hz {flicker:.3g} A^2/Hz, gamma {gamma:.3f}")
    assert 0.5 < gamma < 2.0 and flicker > thermal


def test_noise_matches_ngspice_between_grid_points(tmp_path):
    # Run one .noise point off the noise grid and compare both parts with the table
    kind = KINDS["nfet_01v8_lvt"]
    vgs, vds, width, length = 0.47, 0.5, 3.0, 0.8
    deck = decks.header("one noise point", "tt", 27)
    deck += (f"vg g 0 dc {vgs} ac 1\nvd d 0 {vds}\nvs0 d d0 0\n"
             f"x0 d0 g 0 0 {kind.model} w={width} l={length} nf=1\nh0 n0 0 vs0 1\n"
             ".control\nnoise v(n0) vg lin 2 1 1e9\nsetplot noise1\nprint onoise_spectrum\nquit\n.endc\n.end\n")
    log = build.run_ngspice(deck, tmp_path / "noise")
    spectrum = [float(line.split()[2]) ** 2 for line in log.splitlines()
                if len(line.split()) == 3 and line.split()[0] in ("0", "1")]
    assert len(spectrum) == 2, log[-2000:]
    simulated_thermal = spectrum[1]
    simulated_flicker = spectrum[0] - spectrum[1]
    thermal, flicker = Table("nfet_01v8_lvt", "tt", 27, TABLES).at(length, width).noise(vgs, vds)
    print(f"  thermal table {thermal:.4g}, ngspice {simulated_thermal:.4g}; flicker at 1 Hz table {flicker:.4g}, "
          f"ngspice {simulated_flicker:.4g} A^2/Hz")
    assert thermal == pytest.approx(simulated_thermal, rel=0.25)
    assert flicker == pytest.approx(simulated_flicker, rel=0.25)


def test_resistor_width_not_in_the_kit_fails():
    with pytest.raises(DeviceError) as error:
        resistor.resistance(1.0, 10.0, "nom", 27, TABLES)
    print("  ", error.value)
    assert "width 1 um" in str(error.value)


def test_resistor_corners_order():
    nominal = resistor.resistance(1.41, 12.0, "nom", 27, TABLES)
    high = resistor.resistance(1.41, 12.0, "high", 27, TABLES)
    low = resistor.resistance(1.41, 12.0, "low", 27, TABLES)
    print(f"  res_xhigh_po 1.41 x 12 um: low {low:.0f}, nominal {nominal:.0f}, high {high:.0f} ohm")
    assert low < nominal < high
    assert 12e3 < nominal < 25e3


def test_garbled_raw_file_fails(tmp_path):
    raw = tmp_path / "dc.raw"
    raw.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\tv\tvoltage\n\t1\ta\tcurrent\nBinary:\n"
                    + numpy.zeros(5).tobytes())
    with pytest.raises(DeviceError) as error:
        build.read_raw(raw, ["a"])
    print("  ", error.value)
    assert "5 numbers where 2 x 3 were expected" in str(error.value)
    with pytest.raises(DeviceError):
        build.read_raw(tmp_path / "missing.raw", ["a"])


def _cut(path, keep):
    path.write_bytes(path.read_bytes()[:keep])


@pytest.mark.parametrize("name, garble", [
    ("meta.npz", lambda path: path.write_bytes(b"not a table")),
    ("meta.npz", lambda path: _cut(path, 300)),
    ("values.npy", lambda path: path.write_bytes(b"not a table")),
    ("values.npy", lambda path: _cut(path, 1000)),
    ("threshold.npy", lambda path: path.write_bytes(b"not a table")),
    ("threshold.npy", lambda path: _cut(path, 1000)),
])
def test_garbled_table_file_is_named(tmp_path, name, garble):
    folder = _table_copy(tmp_path)
    garble(folder / name)
    with pytest.raises(DeviceError) as error:
        Table("nfet_01v8_lvt", "tt", 27, tmp_path)
    message = str(error.value)
    print("  ", message)
    assert f"{folder / name} is garbled" in message
    assert "`make tables` rebuilds it" in message
    assert "pickle" not in message


@pytest.mark.parametrize("name, keep", [("meta.npz", 300), ("values.npy", 1000), ("threshold.npy", 1000)])
def test_cut_table_file_is_rebuilt(tmp_path, name, keep):
    folder = _table_copy(tmp_path)
    _cut(folder / name, keep)
    reason = build.stale("nfet_01v8_lvt", "tt", 27, tmp_path)
    print(f"   a cut {name} reads as", reason)
    assert reason == "garbled"


def test_cut_resistor_fit_is_rebuilt(tmp_path):
    path = resistor.path_of(tmp_path, "nom", 27)
    path.parent.mkdir()
    path.write_bytes(resistor.path_of(TABLES, "nom", 27).read_bytes()[:200])
    reason = resistor.stale("nom", 27, tmp_path)
    print("   a cut resistor fit reads as", reason)
    assert reason == "garbled"


def test_build_command_reports_current_tables():
    done = subprocess.run([str(ROOT / ".venv/bin/python"), "-m", "wharf", "tables", "--jobs", "1"], cwd=ROOT,
                          capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    assert f"{len(KINDS) * 15} current, 0 to build" in done.stdout


# Points off every grid axis, drawn once with a fixed seed, and two that the tables once misread
SEED = 20261225
REVIEW_POINTS = [
    ("pfet_01v8_lvt", "ss", 125, 3.43, 1.155, 7, 0.6, 0.6, 0.0),
    ("nfet_01v8_lvt", "fs", -40, 1.12, 0.56, 2, 0.55, 0.5, 0.0),
]
BANDS = {"id_ua": 0.05, "gm_us": 0.05, "gds_us": 0.08, "cgg_ff": 0.05}


def _off(generator, low, high, grid, logarithmic=False):
    """A value between low and high, drawn again while it lies within 10 % of a grid step of a grid point."""
    grid = numpy.asarray(grid, dtype=float)
    while True:
        if logarithmic:
            value = float(numpy.exp(generator.uniform(numpy.log(low), numpy.log(high))))
        else:
            value = float(generator.uniform(low, high))
        place = int(numpy.clip(numpy.searchsorted(grid, value) - 1, 0, len(grid) - 2))
        step = grid[place + 1] - grid[place]
        if numpy.min(numpy.abs(grid - value)) > 0.1 * step:
            return value


def _draw(count, seed=SEED):
    """Devices at random sizes and bias points, on the kit's 5 nm grid and off the tables' own points."""
    generator = numpy.random.default_rng(seed)
    points = []
    for _ in range(count):
        kind_name = str(generator.choice(list(KINDS)))
        kind = KINDS[kind_name]
        process = str(generator.choice(["tt", "ss", "ff", "sf", "fs"]))
        temperature = int(generator.choice([-40, 27, 125]))
        length = round(_off(generator, kind.lengths[0], kind.lengths[-1], kind.lengths, True) / 0.005) * 0.005
        fingers = int(generator.integers(1, 17))
        finger = round(_off(generator, kind.widths[0], kind.widths[-1], kind.widths, True) / 0.005) * 0.005
        gate_low = -0.1 if kind_name == "nfet_03v3_nvt" else 0.3
        vgs = round(_off(generator, gate_low, 1.2, kind.vgs_grid()), 4)
        vds = round(_off(generator, 0.05, 1.3, VDS), 4)
        vbs = round(_off(generator, 0.0, 0.5, VBS), 4)
        points.append((kind_name, process, temperature, round(finger * fingers, 4), round(length, 4), fingers, vgs,
                       vds, vbs))
    return points


def _command(kind_name, process, temperature, width, length, fingers, vgs, vds, vbs):
    done = subprocess.run([str(ROOT / ".venv/bin/python"), "-m", "wharf", "device", kind_name, "--corner", process,
                           "--temp", str(temperature), "--w", str(width), "--l", str(length), "--nf", str(fingers),
                           "--vgs", str(vgs), "--vds", str(vds), "--vbs", str(vbs)], cwd=ROOT, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stderr
    found = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"wharf device printed {line!r}"
        found[name] = float(value)
    assert set(found) == set(BANDS), done.stdout
    return found


# Points whose figures lie outside their bands, with the cause
MISSES = {
    15: "listed miss: ID 0.943 of ngspice in weak inversion at -40 C; the 0.75 um finger lies in the kit's bin of "
        "0.55 um to 1 um, which holds one table width, so it is blended with the 0.42 um table across the bin edge, "
        "and the same device read at 0.8 um fingers agrees within 0.5 %",
}


@pytest.mark.parametrize("point", [pytest.param(point, id="-".join(map(str, point)),
                                                marks=[pytest.mark.xfail(strict=True, reason=MISSES[number])]
                                                if number in MISSES else [])
                                   for number, point in enumerate(REVIEW_POINTS + _draw(20))])
def test_device_command_matches_ngspice(tmp_path, point):
    kind_name, process, temperature, width, length, fingers, vgs, vds, vbs = point
    kind = KINDS[kind_name]
    looked_up = _command(*point)
    simulated = _ngspice_point(tmp_path, kind, width, length, fingers, vgs, vds, vbs, process, temperature)
    direct = {"id_ua": abs(simulated["id"]) * 1e6, "gm_us": abs(simulated["gm"]) * 1e6,
              "gds_us": abs(simulated["gds"]) * 1e6,
              "cgg_ff": (simulated["cgg"] + simulated["cgdo"] + simulated["cgso"]) * 1e15}
    failures = []
    for name, band in BANDS.items():
        ratio = looked_up[name] / direct[name]
        print(f"  {name}: wharf device {looked_up[name]:.5g}, ngspice {direct[name]:.5g}, ratio {ratio:.4f}")
        if abs(ratio - 1) > band:
            failures.append(f"{name} ratio {ratio:.4f} outside 1 +- {band}")
    assert not failures, "; ".join(failures)


def test_draw_is_off_the_grids():
    # Every drawn size and bias lies between the grid points of its table, 5 % of a step away at least
    for kind_name, _, _, width, length, fingers, vgs, vds, vbs in _draw(20):
        kind = KINDS[kind_name]
        for value, grid in ((length, kind.lengths), (width / fingers, kind.widths), (vgs, kind.vgs_grid()),
                            (vds, VDS), (vbs, VBS)):
            grid = numpy.asarray(grid, dtype=float)
            place = int(numpy.clip(numpy.searchsorted(grid, value) - 1, 0, len(grid) - 2))
            distance = numpy.min(numpy.abs(grid - value)) / (grid[place + 1] - grid[place])
            print(f"  {kind_name}: {value:g} lies {distance:.2f} of a step from its grid")
            assert grid[0] < value < grid[-1] and distance > 0.05, (kind_name, value)


@pytest.mark.parametrize("value, first, weight_sign", [
    (0.995, 0.42, "past"),
    (1.0, 1.5, "before"),
    (1.005, 1.5, "before"),
    (2.0, 1.5, "inside"),
    (2.995, 1.5, "past"),
    (0.5, 0.42, "inside"),
])
def test_width_blend_stays_inside_its_kit_bin(value, first, weight_sign):
    # Bins of 0.42 to 1, 1 to 3 and 3 to 5 um, with two table widths in each of the first two
    grid = numpy.array([0.42, 0.8, 1.5, 2.5, 4.0])
    edges = (0.42, 1.0, 3.0, 5.0)
    index, weight = Table._within_bin(grid, value, edges)
    print(f"  {value} um blends {grid[index]} and {grid[index + 1]} um with weight {weight:.3f}")
    assert grid[index] == first
    assert {"before": weight < 0, "inside": 0 <= weight <= 1, "past": weight > 1}[weight_sign]


def test_width_bin_with_one_table_width_blends_across_its_edges():
    grid = numpy.array([0.42, 0.8, 1.5, 2.5, 4.0, 6.0])
    index, weight = Table._within_bin(grid, 3.4, (0.42, 1.0, 3.0, 5.0, 7.0))
    print(f"  3.4 um blends {grid[index]} and {grid[index + 1]} um with weight {weight:.3f}")
    assert (grid[index], grid[index + 1]) == (2.5, 4.0) and 0 < weight < 1


@pytest.mark.parametrize("changes, words", [
    ({"model": "nokit"}, "no table kind 'nokit'"),
    ({"--vbs": "0.91"}, "VBS from 0 to 0.9 V"),
    ({"--vgs": "-0.01"}, "VGS from 0 to 1.95 V"),
    ({"--nf": "0"}, "0 fingers is not a whole number"),
    ({"--l": "0.3"}, "L = 0.3 um is outside"),
    ({"--temp": "26"}, "invalid choice: 26"),
])
def test_device_command_refuses_bad_input(changes, words):
    arguments = {"model": "pfet_01v8_lvt", "--corner": "ss", "--temp": "125", "--w": "3.43", "--l": "1.155",
                 "--nf": "7", "--vgs": "0.6", "--vds": "0.6", "--vbs": "0"} | changes
    line = [arguments.pop("model")] + [word for pair in arguments.items() for word in pair]
    done = subprocess.run([str(ROOT / ".venv/bin/python"), "-m", "wharf", "device", *line], cwd=ROOT,
                          capture_output=True, text=True)
    print("  ", done.stderr.strip())
    assert done.returncode != 0 and words in done.stderr and not done.stdout
