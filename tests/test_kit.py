"""Threshold shift from the kit's cards"""

import math
from pathlib import Path

import numpy
import pytest

from wharf.devices import KINDS, PROCESSES, DeviceError, build, decks, kit_root
from wharf.devices.kit import bins as kit_bins
from wharf.devices.kit import threshold

# Kind, process, finger width and length (um), fingers
INSTANCES = [
    ("nfet_01v8_lvt", "tt", 0.42, 0.35, 1),
    ("pfet_01v8_lvt", "tt", 0.5, 0.5, 16),
    ("nfet_03v3_nvt", "tt", 1.0, 0.5, 1),
    ("pfet_01v8_lvt", "ss", 0.49, 1.155, 7),
    ("nfet_01v8_lvt", "ss", 1.4, 2.0, 16),
    ("nfet_03v3_nvt", "ss", 0.6, 0.9, 7),
    ("nfet_01v8_lvt", "ff", 2.5, 0.7, 2),
    ("pfet_01v8_lvt", "ff", 0.42, 0.35, 2),
    ("nfet_03v3_nvt", "ff", 0.42, 0.6, 1),
    ("nfet_01v8_lvt", "sf", 0.5, 1.0, 7),
    ("pfet_01v8_lvt", "sf", 1.0, 0.9, 1),
    ("nfet_03v3_nvt", "sf", 1.0, 0.8, 16),
    ("nfet_01v8_lvt", "fs", 0.56, 0.5, 2),
    ("pfet_01v8_lvt", "fs", 0.42, 1.5, 16),
    ("nfet_03v3_nvt", "fs", 1.0, 0.7, 2),
]
TOLERANCE = 1e-7

# Kind, total width and length (um), fingers of the sampled size
SAMPLED = [("nfet_01v8_lvt", 1.12, 0.5, 2), ("pfet_01v8_lvt", 3.43, 1.155, 7), ("nfet_03v3_nvt", 2.0, 0.6, 2)]
SAMPLES = 400
SEED = 1


def _instance_line(index, kind_name, width, length, fingers):
    return f"x{index} d g 0 b {KINDS[kind_name].model} w={width:.10g} l={length:.10g} nf={fingers}"


def _delvto_deck(title, process, devices, mismatch=False):
    """One deck that prints delvto of every device after an operating point."""
    deck = decks.header(title, process, 27, mismatch=mismatch, seed=SEED)
    deck += "vg g 0 0\nvd d 0 0\nvb b 0 0\n"
    deck += "\n".join(_instance_line(index, *device) for index, device in enumerate(devices)) + "\n"
    deck += ".control\nset numdgt=12\nop\n"
    deck += "".join(f"print @m.x{index}.m{KINDS[device[0]].model}[delvto]\n" for index, device in enumerate(devices))
    return deck + "quit\n.endc\n.end\n"


def _printed(log, count):
    """delvto of each instance as ngspice printed it, by instance number."""
    found = {}
    for line in log.splitlines():
        if line.startswith("@m.x") and "[delvto]" in line:
            found[int(line[len("@m.x"):].split(".")[0])] = float(line.split("=")[1])
    assert sorted(found) == list(range(count)), f"ngspice printed delvto of {len(found)} of {count} instances"
    return [found[index] for index in range(count)]


def _total(finger, fingers):
    return round(finger * fingers, 9)


# Nominal against ngspice

@pytest.mark.parametrize("process", PROCESSES)
def test_nominal_matches_ngspice(tmp_path, process):
    chosen = [entry for entry in INSTANCES if entry[1] == process]
    devices = [(kind_name, _total(finger, fingers), length, fingers)
               for kind_name, _, finger, length, fingers in chosen]
    log = build.run_ngspice(_delvto_deck(f"delvto at {process}", process, devices), tmp_path / process)
    simulated = _printed(log, len(devices))
    for (kind_name, width, length, fingers), value in zip(devices, simulated):
        computed = threshold(kind_name, process, width, length, fingers).nominal
        print(f"  {kind_name} {process} {fingers} x {width / fingers:g} / {length:g} um: cards "
              f"{computed * 1e3:+.6f} mV, ngspice {value * 1e3:+.6f} mV, difference {computed - value:+.1e} V")
        assert abs(computed - value) < TOLERANCE, (kind_name, width, length, fingers)


def test_instances_cover_kinds_processes_and_fingers():
    assert {entry[0] for entry in INSTANCES} == set(KINDS)
    assert {entry[1] for entry in INSTANCES} == set(PROCESSES)
    assert {1, 2, 7, 16} <= {entry[4] for entry in INSTANCES}
    assert all(0.5 <= entry[3] <= 0.9 for entry in INSTANCES if entry[0] == "nfet_03v3_nvt")


def test_nominal_at_tt_and_sigma():
    for kind_name in KINDS:
        found = threshold(kind_name, "tt", 2.0, 0.6, 2)
        print(f"  {kind_name} tt 2 x 1 / 0.6 um: nominal {found.nominal * 1e3:+.4f} mV, sigma {found.sigma * 1e3:.4f} mV")
        assert found.sigma > 0
        if kind_name == "nfet_03v3_nvt":
            assert found.nominal != 0
        else:
            assert found.nominal == 0


# Sigma against the kit's sampling

def test_sigma_matches_sampling(tmp_path):
    devices = [size for size in SAMPLED for _ in range(SAMPLES)]
    print(f"  sampling {len(devices)} instances at tt, seed {SEED}")
    log = build.run_ngspice(_delvto_deck("delvto with mismatch", "tt", devices, mismatch=True), tmp_path / "sampled")
    simulated = numpy.array(_printed(log, len(devices))).reshape(len(SAMPLED), SAMPLES)
    for (kind_name, width, length, fingers), values in zip(SAMPLED, simulated):
        found = threshold(kind_name, "tt", width, length, fingers)
        spread = numpy.std(values, ddof=1)
        mean = numpy.mean(values)
        print(f"  {kind_name} {fingers} x {width / fingers:g} / {length:g} um: sigma {found.sigma * 1e3:.4f} mV, "
              f"sampled {spread * 1e3:.4f} mV, ratio {spread / found.sigma:.3f}; nominal {found.nominal * 1e3:+.4f} mV, "
              f"sampled mean {mean * 1e3:+.4f} mV")
        assert 0.9 <= spread / found.sigma <= 1.1, kind_name
        assert abs(mean - found.nominal) < 4 * found.sigma / math.sqrt(SAMPLES), kind_name


# Bad input

def test_bad_arguments_fail():
    cases = [
        (("nfet_01v8_hvt", "tt", 1.0, 0.5, 1), "nfet_01v8_hvt"),
        (("nfet_01v8_lvt", "typical", 1.0, 0.5, 1), "typical"),
        (("nfet_01v8_lvt", "tt", 0.0, 0.5, 1), "width 0.0"),
        (("nfet_01v8_lvt", "tt", 1.0, -0.5, 1), "length -0.5"),
        (("nfet_01v8_lvt", "tt", 1.0, 0.5, 0), "fingers 0"),
        (("nfet_01v8_lvt", "tt", 1.0, 0.5, 1.5), "fingers 1.5"),
        (("nfet_01v8_lvt", "tt", float("nan"), 0.5, 1), "width nan"),
    ]
    for arguments, words in cases:
        with pytest.raises(DeviceError) as error:
            threshold(*arguments)
        print("  ", error.value)
        assert words in str(error.value)

    # Take the smallest sizes just inside
    found = threshold("nfet_01v8_lvt", "tt", 1e-3, 1e-3, 1)
    assert math.isfinite(found.nominal) and found.sigma > 0


GOOD_FET = """\
* Cards of one kind, with the forms that the kit's files use
.subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1 nrd = {0.14/w} sw_base = 0.1
+ swx_vth = {SW_VTH0_sky130_fd_pr__nfet_01v8_lvt+sw_extra} ; inline comment
Msky130_fd_pr__nfet_01v8_lvt  d g s b nlowvt_model l = {l} w = {w} nf = {nf}
* + delvto = {1000}
+ delvto = 'swx_vth*(0.1*2/l+0.8)^2+sw_base/100+sw_mm*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)' $ quoted
.ends
"""
GOOD_PARAMETERS = """\
.param sw_vth0_sky130_fd_pr__nfet_01v8_lvt = {0.0+corner_factor*0.01}
.param sw_extra = 5
.param sw_polycd = {0.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)
"""
GOOD_GLOBAL = """\
.param
+ sw_mm = 4e-3 ;  matching
+ sw_extra = {2*sw_base}
+ sw_base = 0.001
"""


def _fake_kit(tmp_path, monkeypatch, fet=GOOD_FET, parameters=GOOD_PARAMETERS, globals_=GOOD_GLOBAL, missing=()):
    """A kit named nokit under tmp_path with the given cards and empty files for the rest of the decks' list."""
    real = kit_root()
    folder = tmp_path / "nokit/libs.tech/combined"
    listed = {path.relative_to(real) for process in ("tt", "ss") for path in decks.model_files(process)}
    for relative in sorted(listed) + [Path("sky130.lib.spice")]:
        (folder / relative).parent.mkdir(parents=True, exist_ok=True)
        (folder / relative).write_text("")
    (folder / "continuous/models_fet.spice").write_text(fet)
    (folder / "continuous/models_global.spice").write_text(globals_)
    for process in ("tt", "ss"):
        (folder / f"continuous/parameters_fet_{process}.spice").write_text(parameters)
    for name in missing:
        (folder / name).unlink()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return folder


def test_fake_cards_read_as_ngspice_would(tmp_path, monkeypatch):
    _fake_kit(tmp_path, monkeypatch)
    found = threshold("nfet_01v8_lvt", "tt", 2.0, 0.5, 2, kit="nokit")

    # Take the later sw_extra of models_global, which reads the global sw_base, not the subckt's own
    expected = (0.01 + 0.002) * (0.1 * 2 / 0.5 + 0.8) ** 2 + 0.1 / 100
    print(f"  nominal {found.nominal:.9f} V against {expected:.9f} V, sigma {found.sigma:.9f} V against 0.004 V")
    assert found.nominal == pytest.approx(expected, abs=1e-12)
    assert found.sigma == pytest.approx(4e-3 / math.sqrt(0.5 * 2.0), abs=1e-12)


NO_DELVTO = """\
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b mult=1
.param l = 1 w = 1 nf = 1
Msky130_fd_pr__nfet_01v8_lvt d g s b nlowvt_model l = {l} w = {w} nf = {nf}
* + delvto = {0.1}
+ mulu0 = 1
.ends
"""
UNKNOWN_IN_DELVTO = GOOD_FET.replace("+sw_mm*", "+sw_nowhere*")
UNKNOWN_IN_LOCAL = GOOD_FET.replace("+sw_extra}", "+sw_lost}")
SELF_DEPENDENT = GOOD_FET.replace("+sw_extra}", "+swx_vth}")
OUTSIDE_FUNCTION = GOOD_FET.replace("sqrt(l*w*mult)", "abs(l*w*mult)")
ATTRIBUTE = GOOD_FET.replace("sqrt(l*w*mult)", "w.real")
DIVISION = GOOD_FET.replace("0.1*2/l", "0.1*2/(l-0.5)")
NO_SUBCKT = GOOD_FET.replace("sky130_fd_pr__nfet_01v8_lvt  d g", "sky130_fd_pr__nfet_01v8  d g")
UNKNOWN_GLOBAL = GOOD_PARAMETERS.replace("corner_factor*0.01", "corner_factor*sw_gone")
TRAILING = GOOD_PARAMETERS.replace("{0.0+corner_factor*0.01}", "{0.0+corner_factor*0.01} + 1")
CYCLE = GOOD_GLOBAL.replace("sw_base = 0.001", "sw_base = {sw_extra}")


@pytest.mark.parametrize("case, cards, process, words", [
    ("no delvto", {"fet": NO_DELVTO}, "tt", ["models_fet.spice", "delvto", "sky130_fd_pr__nfet_01v8_lvt"]),
    ("unknown name in delvto", {"fet": UNKNOWN_IN_DELVTO}, "tt",
     ["nfet_01v8_lvt", "sw_nowhere", "delvto", "models_fet.spice line 8"]),
    ("unknown name in a subckt param", {"fet": UNKNOWN_IN_LOCAL}, "tt",
     ["nfet_01v8_lvt", "sw_lost", "swx_vth", "models_fet.spice line 5"]),
    ("unknown name in a global", {"parameters": UNKNOWN_GLOBAL}, "tt",
     ["nfet_01v8_lvt", "sw_gone", "parameters_fet_tt.spice line 1"]),
    ("missing parameters file", {"missing": ["continuous/parameters_fet_ss.spice"]}, "ss",
     ["parameters_fet_ss.spice", "missing", "delvto"]),
    ("missing global file", {"missing": ["continuous/models_global.spice"]}, "tt",
     ["models_global.spice", "missing", "delvto"]),
    ("param that names itself", {"fet": SELF_DEPENDENT}, "tt", ["swx_vth", "models_fet.spice", "itself"]),
    ("globals that name each other", {"globals_": CYCLE}, "tt", ["sw_extra", "models_global.spice", "itself"]),
    ("function outside the list", {"fet": OUTSIDE_FUNCTION}, "tt", ["delvto", "models_fet.spice", "abs"]),
    ("attribute", {"fet": ATTRIBUTE}, "tt", ["delvto", "models_fet.spice", "w.real"]),
    ("division by zero", {"fet": DIVISION}, "tt", ["delvto", "models_fet.spice", "can't be evaluated"]),
    ("no subckt", {"fet": NO_SUBCKT}, "tt", ["sky130_fd_pr__nfet_01v8_lvt", "models_fet.spice"]),
    ("text after the braces", {"parameters": TRAILING}, "tt",
     ["sw_vth0_sky130_fd_pr__nfet_01v8_lvt", "parameters_fet_tt.spice", "not one bracketed expression"]),
])
def test_bad_cards_name_file_and_parameter(tmp_path, monkeypatch, case, cards, process, words):
    _fake_kit(tmp_path, monkeypatch, **cards)
    with pytest.raises(DeviceError) as error:
        threshold("nfet_01v8_lvt", process, 2.0, 0.5, 2, kit="nokit")
    print(f"  {case}: {error.value}")
    for word in words:
        assert word in str(error.value), word


def test_bins_of_the_kit():
    for kind_name in KINDS:
        lengths, widths = kit_bins(kind_name)
        print(f"  {kind_name}: length edges {lengths}, width edges {widths}")
        assert list(lengths) == sorted(lengths) and list(widths) == sorted(widths)
    assert {0.55, 1.0, 3.0, 5.0, 7.0} <= set(kit_bins("pfet_01v8_lvt")[1])
    assert 0.55 not in kit_bins("nfet_01v8_lvt")[1]


def test_bin_without_limits_fails(tmp_path, monkeypatch):
    continuous = tmp_path / "nokit/libs.tech/combined/continuous"
    continuous.mkdir(parents=True)
    (continuous.parent / "sky130.lib.spice").write_text("* fake\n")
    (continuous / "models_fet.spice").write_text(
        ".subckt sky130_fd_pr__nfet_01v8_lvt d g s b mult=1\n.param l = 1 w = 1\n"
        "Mx d g s b fake_model l = {l} w = {w}\n+ delvto = 0\n.ends\n"
        ".model fake_model.1 nmos\n+ level = 54 lmin = 1E-6 lmax = 2E-6\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(DeviceError) as error:
        kit_bins("nfet_01v8_lvt", "nokit")
    print("  ", error.value)
    assert "fake_model.1" in str(error.value) and "models_fet.spice line 6" in str(error.value)
