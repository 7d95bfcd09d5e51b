"""Errors on missing default paths"""

import subprocess
import sys

import pytest

from wharf import sizes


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
