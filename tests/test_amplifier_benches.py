"""Amplifier drive modes, input and phi1 benches"""

import simulate
from simulate import ROOT
from wharf import conditions, sizes

CONFIG = "signoff/offset_comparator.toml"
SIZES = ROOT / "targets/comparator_1v2.sizes.toml"
CORNER = "tt"
BENCH = conditions.load()
C1_FF, C2_FF = BENCH.c1 * 1e15, BENCH.c2 * 1e15
LARGE_C1_FF = 2000.0


def simulate_at(benches, folder, setting, needed):
    """Figures of one signoff sim run at tt with one .param set by --at."""
    output, where = simulate.run(CONFIG, benches, [CORNER], folder, at=setting)

    # Read the line labelled with the corner and the setting, which signoff prints as given (1.0, not 1)
    return simulate.figures(output, benches, f"{CORNER} {setting}", needed, where)


def test_drive_modes(tmp_path):
    # Run the bench with one half moving, then with both moving in opposite directions, as phi2 does
    names = ["gain", "gm_us", "shift_mv"]
    single = simulate_at(["amplifier"], tmp_path / "single", "diff=0.0", needed={"amplifier": names})["amplifier"]
    differential = simulate.simulate(CONFIG, ["amplifier"], CORNER, tmp_path / "differential",
                                     needed={"amplifier": names})["amplifier"]

    # Print every figure before judging any
    apart = []
    for name in names:
        one, both = single[name], differential[name]
        allowed = 0.2 if name == "shift_mv" else 0.01 * abs(one)
        print(f"  {name}: one half moving {one:.5g}, both moving {both:.5g}, allowed difference {allowed:.3g}")
        if abs(both - one) > allowed:
            apart.append(f"{name} {one:.5g} against {both:.5g}")

    # Halves with their own headers are independent; a shared header couples them, so the modes part
    if sizes.load(SIZES)["topology.header"] == "each_half":
        assert not apart, "drive modes differ on a cell whose halves have their own headers: " + "; ".join(apart)
    else:
        assert any(item.startswith("gain") for item in apart), "a shared header gives the same gain in both modes"


def test_input_bench_gain_matches_amplifier(tmp_path):
    found = simulate.simulate(CONFIG, ["amplifier", "amplifier_input"], CORNER, tmp_path / "sim",
                              needed={"amplifier": ["gain"], "amplifier_input": ["ac_gain", "cin_ff"]})

    # Compare the AC gain at 10 kHz with the slope over plus and minus 1 mV
    gain, ac_gain = found["amplifier"]["gain"], found["amplifier_input"]["ac_gain"]
    ratio = ac_gain / gain
    print(f"  gain {gain:.5g}, AC gain {ac_gain:.5g}, ratio {ratio:.4f}, "
          f"input capacitance {found['amplifier_input']['cin_ff']:.1f} fF")
    assert 0.95 <= ratio <= 1.05


def test_phi1_node_and_time_constant(tmp_path):
    # Run the bench at the conditions' c1 and at 2 pF
    needed = {"amplifier_phi1": ["node_ff", "tau_ns"]}
    small = simulate.simulate(CONFIG, ["amplifier_phi1"], CORNER, tmp_path / "c1_1p", needed)["amplifier_phi1"]
    large = simulate_at(["amplifier_phi1"], tmp_path / "c1_2p", "c1=2p", needed)["amplifier_phi1"]

    # The node conductance does not depend on c1, so tau grows with the node capacitance alone
    devices = small["node_ff"] - C1_FF - C2_FF
    expected = (small["node_ff"] + LARGE_C1_FF - C1_FF) / small["node_ff"]
    ratio = large["tau_ns"] / small["tau_ns"]
    print(f"  c1 {C1_FF:g} fF: node {small['node_ff']:.1f} fF (devices {devices:.1f} fF), tau {small['tau_ns']:.4g} ns")
    print(f"  c1 {LARGE_C1_FF:g} fF: node {large['node_ff']:.1f} fF, tau {large['tau_ns']:.4g} ns")
    print(f"  tau ratio {ratio:.4f}, expected {expected:.4f} from the node capacitance")


    # Check the node against the storage capacitors and tau against the estimate
    assert C1_FF + C2_FF <= small["node_ff"] <= C1_FF + C2_FF + 2000.0
    assert 1.3 <= ratio <= 2.1
    assert abs(ratio / expected - 1) <= 0.03
