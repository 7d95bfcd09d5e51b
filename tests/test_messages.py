"""Errors on garbled tables and missing defaults"""

import shutil
import subprocess
import sys

import pytest

from simulate import ROOT
from wharf import sizes
from wharf.devices import DeviceError, build, mismatch, resistor
from wharf.devices.table import Table

TABLES = ROOT / "build/devices"


def _table_copy(tmp_path):
    source = build.table_path(TABLES, "nfet_01v8_lvt", "tt", 27)
    target = build.table_path(tmp_path, "nfet_01v8_lvt", "tt", 27)
    shutil.copytree(source, target)
    return target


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


def test_relative_sizes_path_names_the_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(sizes.SizesError) as error:
        sizes.load("targets/comparator_1v2.sizes.toml")
    print("  ", error.value)
    assert str(error.value) == (f"targets/comparator_1v2.sizes.toml: no such sizes file, looked for in "
                                f"{tmp_path / 'targets'}")


def test_default_sizes_outside_the_root(tmp_path):
    done = subprocess.run([sys.executable, "-m", "wharf", "amplifier", "--corner", "tt"], cwd=tmp_path,
                          capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode == 1
    assert done.stderr.startswith(f"wharf amplifier: no sizes file targets/comparator_1v2.sizes.toml under {tmp_path};")
    assert "run wharf there or give --sizes" in done.stderr
