"""Stock gm/ID prediction"""

import dataclasses
from pathlib import Path

import pytest

from wharf import corners, sizes, stock
from wharf.devices import SAVED, resistor
from wharf.devices.lookup import INDEX, lookup

ROOT = Path(__file__).resolve().parents[1]
FOLDER = str(ROOT / "build/devices")
LIMITS = ROOT / "signoff/offset_comparator.limits.toml"
# The stock method models loads on the output only, as the cell before the resize has them
TARGET = ROOT / "tests/cases/before_resize.sizes.toml"


def _values(table, slot, corner, vgs, vds):
    size = table[slot]
    device = lookup(size.device, corner.process, corner.temperature, FOLDER).instance(size.w, size.l, size.fingers)
    row = device.evaluate(vgs, vds)[0]
    return {name: row[INDEX[name]] for name in SAVED}


def _root(function, low, high):
    # Halve the bracket 60 times, far below a nanovolt
    rising = function(high) > 0
    for _ in range(60):
        middle = (low + high) / 2
        if (function(middle) > 0) == rising:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def test_gain_and_input_capacitance_by_hand():
    table = sizes.load(TARGET)
    corner = corners.named("tt", LIMITS)
    vdd, half = corner.vdd, corner.vdd / 2

    # Solve the bias branch and read the header
    size = table["bias.resistor"]
    resistance = resistor.resistance(size.w, size.l / size.segments, corner.resistance, corner.temperature,
                                     FOLDER) * size.segments
    v_bias = _root(lambda v: _values(table, "bias.pmos", corner, vdd - v, vdd - v)["id"] - v / resistance, 0.0, vdd)
    i0 = _values(table, "header.pmos", corner, vdd - v_bias, half)["id"]
    print(f"  tt: R = {resistance / 1e3:.1f} kohm, V_bias = {v_bias:.4f} V, I0 = {i0 * 1e6:.3f} uA")

    # Find each amplifier device's VGS at I0, then read the loads
    points = {}
    for slot in ("amplifier.nmos", "amplifier.pmos"):
        vgs = _root(lambda v: _values(table, slot, corner, v, half)["id"] - i0, 0.0, 1.95)
        points[slot] = _values(table, slot, corner, vgs, half)
        print(f"  {slot}: VGS = {vgs:.4f} V, gm = {points[slot]['gm'] * 1e6:.2f} uS")
    n, p = points["amplifier.nmos"], points["amplifier.pmos"]
    ln = _values(table, "load.nmos", corner, half, half)
    lp = _values(table, "load.pmos", corner, half, half)

    # Work out the gain and the Miller input capacitance
    gain = (n["gm"] + p["gm"]) / (ln["gm"] + ln["gds"] + lp["gm"] + lp["gds"] + n["gds"] + p["gds"])
    cin = sum(d["cgg"] + d["cgdo"] + d["cgso"] + (-d["cgd"] + d["cgdo"]) * gain for d in (n, p)) * 1e15
    predicted = stock.predict(table, corner, folder=FOLDER)
    print(f"  gain: hand {gain:.5g}, stock {predicted['gain']:.5g}")
    print(f"  cin: hand {cin:.5g} fF, stock {predicted['cin_ff']:.5g} fF")
    assert stock.bias(table, corner, FOLDER).header_current == pytest.approx(i0, rel=1e-6)
    assert predicted["gain"] == pytest.approx(gain, rel=1e-6)
    assert predicted["cin_ff"] == pytest.approx(cin, rel=1e-6)
    assert predicted["trip_v"] == half


def test_header_current_ordering():
    table = sizes.load(TARGET)
    found = {}
    for name in ("tt", "ss_m40_1v1", "ff_125_1v3"):
        corner = corners.named(name, LIMITS)
        point = stock.bias(table, corner, FOLDER)
        found[name] = point.header_current

        # Bracket I0 by the header in triode and at the full supply
        low = _values(table, "header.pmos", corner, point.header_vsg, 0.1)["id"]
        high = _values(table, "header.pmos", corner, point.header_vsg, corner.vdd)["id"]
        print(f"  {name}: VSG = {point.header_vsg:.4f} V, header {low * 1e6:.3f} uA at 0.1 V, "
              f"I0 {point.header_current * 1e6:.3f} uA, {high * 1e6:.3f} uA at VDD")
        assert low < point.header_current < high
    assert found["ff_125_1v3"] > found["ss_m40_1v1"]


def test_shared_header_is_refused():
    path = ROOT / "tests/cases/sizes/shared_header.toml"
    with pytest.raises(stock.StockError) as error:
        stock.predict(sizes.load(path), corners.named("tt", LIMITS), folder=FOLDER)
    message = str(error.value)
    print("  ", message)
    assert str(path) in message
    assert "topology.header = 'shared'" in message


def test_current_above_table_is_refused():
    table = sizes.load(TARGET)
    header = table["header.pmos"]
    wide = dataclasses.replace(header, w=header.w * 1e5, fingers=header.fingers * 100000)
    patched = dataclasses.replace(table, mos={**table.mos, "header.pmos": wide})
    with pytest.raises(stock.StockError) as error:
        stock.predict(patched, corners.named("tt", LIMITS), folder=FOLDER)
    message = str(error.value)
    print("  ", message)
    assert message.startswith("tt: amplifier.nmos ")
    assert "outside its table" in message
