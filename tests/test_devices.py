"""Device tables"""

import shutil
import subprocess

import numpy
import pytest

from simulate import ROOT
from wharf.devices import KINDS, SAVED, DeviceError, build, decks, mismatch, resistor
from wharf.devices.table import INDEX, Table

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
    table = Table(kind_name, "tt", 27, TABLES)
    looked_up = table.at(length, width / fingers).evaluate(vgs, vds, vbs)[0] * fingers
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
    (0.5, 2.0, 0.5, 0.5, 0.61, "VBS from 0 to 0.6"),
])
def test_point_outside_grid_names_table_and_point(length, width, vgs, vds, vbs, words):
    table = Table("nfet_01v8_lvt", "tt", 27, TABLES)
    with pytest.raises(DeviceError) as error:
        table.at(length, width).evaluate(vgs, vds, vbs)
    print("  ", error.value)
    assert words in str(error.value) and "nfet_01v8_lvt tt 27 C" in str(error.value)


def test_points_just_inside_the_grid_are_read():
    table = Table("nfet_01v8_lvt", "tt", 27, TABLES)
    values = table.at(0.35, 11.0).evaluate([0.0, 1.95], [0.0, 1.95], [0.0, 0.6])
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


@pytest.mark.parametrize("name, keep", [("meta.npz", 300), ("values.npy", 1000)])
def test_cut_table_file_is_rebuilt(tmp_path, name, keep):
    folder = _table_copy(tmp_path)
    _cut(folder / name, keep)
    reason = build.stale("nfet_01v8_lvt", "tt", 27, tmp_path)
    print(f"   a cut {name} reads as", reason)
    assert reason == "garbled"


def test_cut_mismatch_fit_is_rebuilt(tmp_path):
    path = tmp_path / "mismatch" / "nfet_01v8_lvt.npz"
    path.parent.mkdir()
    path.write_bytes((TABLES / "mismatch" / "nfet_01v8_lvt.npz").read_bytes()[:200])
    reason = mismatch.stale("nfet_01v8_lvt", tmp_path)
    print("   a cut mismatch fit reads as", reason)
    assert reason == "garbled"


def test_cut_resistor_fit_is_rebuilt(tmp_path):
    path = resistor.path_of(tmp_path, "nom", 27)
    path.parent.mkdir()
    path.write_bytes(resistor.path_of(TABLES, "nom", 27).read_bytes()[:200])
    reason = resistor.stale("nom", 27, tmp_path)
    print("   a cut resistor fit reads as", reason)
    assert reason == "garbled"


def test_mismatch_fit_against_forty_separate_runs(tmp_path, monkeypatch):
    kinds = ("nfet_01v8_lvt", "pfet_01v8_lvt")
    samples = 40
    finished = []
    run_ngspice = build.run_ngspice

    # Count the ngspice runs as they finish, one line for every ten
    def counted(deck, folder, *arguments, **options):
        log = run_ngspice(deck, folder, *arguments, **options)
        finished.append(folder)
        if len(finished) % 10 == 0:
            print(f"  {len(finished)} of {len(kinds) * samples} ngspice runs done", flush=True)
        return log

    monkeypatch.setattr(build, "run_ngspice", counted)

    # Compare the fit at W/L = 2/0.5 with 40 runs of one instance, one seed each
    fits = mismatch.load_fits(TABLES)
    width, length = 2.0, 0.5
    for kind_name in kinds:
        predicted_vt, _ = fits.sigma(kind_name, width * length)
        measured_vt, measured_beta = mismatch.sample_run(kind_name, width, length, samples, tmp_path / kind_name)
        ratio = predicted_vt / measured_vt
        print(f"  {kind_name} {width}/{length}: fit sigma VT {predicted_vt * 1e3:.2f} mV, {samples} runs {measured_vt * 1e3:.2f} mV, "
              f"ratio {ratio:.3f}; current factor sigma of the runs {measured_beta * 100:.3f} %")
        assert 0.7 < ratio < 1.4


def test_build_command_reports_current_tables():
    done = subprocess.run([str(ROOT / ".venv/bin/python"), "-m", "wharf", "tables", "--jobs", "1"], cwd=ROOT,
                          capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    assert f"{len(KINDS) * 15} current, 0 to build" in done.stdout
