"""Amplifier gain against its operating point"""

from pathlib import Path

from wharf import benches, prediction, sizes

ROOT = Path(__file__).resolve().parents[1]


def test_bench_gain_matches_operating_point(tmp_path):
    corner = next(one for one in benches.corners(ROOT / "signoff/offset_comparator.limits.toml") if one.name == "tt")
    netlist = ROOT / "cells/amplifier_pair.spice"

    # Measure the gain with the sign-off bench
    print("running benches/amplifier.sp at tt")
    measured = benches.run(ROOT / "benches/amplifier.sp", netlist, corner, tmp_path / "bench")
    print("  bench gain", measured["gain"])

    # Predict it from the devices' small-signal parameters
    print("running benches/amplifier_op.sp at tt")
    op = {name: values[-1] for name, values in benches.run(ROOT / "benches/amplifier_op.sp", netlist, corner, tmp_path / "op").items()}
    load_source = sizes.load(ROOT / "targets/comparator_1v2.sizes.toml").load_source
    predicted = prediction.amplifier_gain(op, load_source, "benches/amplifier_op.sp at tt")
    print(f"  predicted {predicted:.4g}, gm/(gm_load + gds) without the header {prediction.simple_gain(op):.4g}")

    ratio = prediction.compare("amplifier gain of half a at tt", measured["gain"][0], predicted)
    print(f"  ratio {ratio:.4f}")
