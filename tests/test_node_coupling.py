"""Node capacitance and coupling of the two halves"""

from simulate import ROOT, simulate

from wharf import sizes
from wharf import wiring as wiring_table

CONFIG = "signoff/offset_comparator.toml"
SIZES = ROOT / "targets/comparator_1v2.sizes.toml"
OP_FIGURES = ["cdg_n", "cgdo_n", "cdg_p", "cgdo_p"]

# Figures of half a with their mirror images in half b
PAIRS = [(f"cap_{node}_a_ff", f"cap_{node}_b_ff") for node in ("in", "out")]
PAIRS += [(f"c_{name}_a_ff", f"c_{name}_b_ff")
          for name in ("in_out", "in_hdr", "out_hdr", "out_vdd", "out_vss", "in_vss")]
PAIRS += [("c_in_a_out_b_ff", "c_out_a_in_b_ff")]

# Figures of the header nodes, in pairs for a header in each half and alone for a shared one
HEADER_PAIRS = [("cap_hdr_a_ff", "cap_hdr_b_ff"), ("c_hdr_vdd_a_ff", "c_hdr_vdd_b_ff")]
SHARED_HEADER = ["cap_hdr_ff", "c_hdr_vdd_ff"]

# Least difference that counts, for couplings of almost nothing
FLOOR_FF = 0.05

# Wiring between the input and output of each half at tt, extracted less schematic, a little above
# the 4.95 fF that the reroute reached (11.62 fF before it), both in signoff sim runs named in the datasheet
WIRING_IN_OUT_FF = 5.2

# Largest part by which the table's in-to-out coupling may differ from the measured wiring
TABLE_SPREAD = 0.15


def test_in_to_out_coupling_matches_device_capacitances(tmp_path):
    found = simulate(CONFIG, ["node_coupling", "amplifier_op"], "tt", tmp_path / "sim",
                     needed={"node_coupling": ["c_in_out_a_ff"], "amplifier_op": OP_FIGURES})
    coupling = found["node_coupling"]["c_in_out_a_ff"]

    # Add the gate-to-drain transcapacitance and overlap of both amplifier devices, the only path on the schematic
    op = found["amplifier_op"]
    devices = (op["cgdo_n"] + op["cgdo_p"] - op["cdg_n"] - op["cdg_p"]) * 1e15
    ratio = coupling / devices
    print(f"  in_a to out_a: bench {coupling:.2f} fF, devices {devices:.2f} fF, ratio {ratio:.4f}")
    assert 0.95 <= ratio <= 1.05


def test_extracted_halves_match(tmp_path):
    shared = sizes.load(SIZES)["topology.header"] == "shared"
    pairs = PAIRS if shared else PAIRS + HEADER_PAIRS
    alone = SHARED_HEADER if shared else []
    print(f"  {SIZES.name}: {'one shared header' if shared else 'a header in each half'}")
    needed = [name for pair in pairs for name in pair] + alone
    found = simulate(CONFIG, ["node_coupling"], "tt", tmp_path / "sim", needed={"node_coupling": needed},
                     schematic=False)["node_coupling"]
    for name in alone:
        print(f"  {name} {found[name]:.3f} fF, on the axis with no mirror image")

    # Print every pair before judging any
    apart = []
    for first, second in pairs:
        a, b = found[first], found[second]
        allowed = max(0.01 * max(abs(a), abs(b)), FLOOR_FF)
        print(f"  {first} {a:.3f} fF, {second} {b:.3f} fF, difference {a - b:+.3f} fF (allowed {allowed:.3f})")
        if abs(a - b) > allowed:
            apart.append(f"{first} {a:.3f} against {second} {b:.3f}")
    assert not apart, "halves differ after extraction: " + "; ".join(apart)


def _apart(listed, measured):
    return abs(listed - measured) > TABLE_SPREAD * abs(measured)


def test_table_spread():
    cases = [(4.26, 5.0, False), (5.74, 5.0, False), (4.24, 5.0, True), (5.76, 5.0, True), (9.9, 4.95, True),
             (2.4, 4.95, True), (5.0, 0.0, True)]
    for listed, measured, apart in cases:
        print(f"  table {listed} fF against measured {measured} fF: {'apart' if _apart(listed, measured) else 'close'}")
        assert _apart(listed, measured) == apart


def test_extracted_wiring_between_input_and_output(tmp_path):
    table = wiring_table.load("amplifier_pair")
    needed = {"node_coupling": ["c_in_out_a_ff", "c_in_out_b_ff"]}
    schematic = simulate(CONFIG, ["node_coupling"], "tt", tmp_path / "schematic", needed)["node_coupling"]
    extracted = simulate(CONFIG, ["node_coupling"], "tt", tmp_path / "extracted", needed,
                         schematic=False)["node_coupling"]

    # Print both halves before judging either
    failed = []
    for half in ("a", "b"):
        figure = f"c_in_out_{half}_ff"
        wiring = extracted[figure] - schematic[figure]
        listed = table.between(f"in_{half}", f"out_{half}") / wiring_table.FF
        print(f"  in_{half} to out_{half}: schematic {schematic[figure]:.2f} fF, extracted {extracted[figure]:.2f} fF, "
              f"wiring {wiring:.2f} fF (at most {WIRING_IN_OUT_FF} fF)")
        print(f"  in_{half} to out_{half}: {table.path.name} {listed:.2f} fF, measured wiring {wiring:.2f} fF, "
              f"difference {listed - wiring:+.2f} fF (at most {TABLE_SPREAD:.0%} of the measured)")
        if wiring > WIRING_IN_OUT_FF:
            failed.append(f"half {half}: {wiring:.2f} fF of wiring between input and output")
        if _apart(listed, wiring):
            failed.append(f"half {half}: {table.path.name} lists {listed:.2f} fF between in_{half} and out_{half}, "
                          f"the bench measures {wiring:.2f} fF of wiring")
    assert not failed, "; ".join(failed)
