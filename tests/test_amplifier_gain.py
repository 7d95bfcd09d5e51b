"""Amplifier gain against its operating point"""

from simulate import ROOT, simulate
from wharf import prediction, sizes

OP_FIGURES = [f"{quantity}_{device}" for device in prediction.DEVICES for quantity in prediction.QUANTITIES]


def test_bench_gain_matches_operating_point(tmp_path):
    # Simulate the gain and the operating point in one run
    found = simulate("signoff/offset_comparator.toml", ["amplifier", "amplifier_op"], "tt", tmp_path / "sim",
                     needed={"amplifier": ["gain"], "amplifier_op": OP_FIGURES})
    measured = found["amplifier"]["gain"]
    print(f"  bench gain {measured:.5g}")

    # Predict it from the devices' small-signal parameters
    source = sizes.load(ROOT / "targets/comparator_1v2.sizes.toml")["load.source"]
    op = {name: found["amplifier_op"][name] for name in OP_FIGURES}
    predicted = prediction.amplifier_gain(op, source, "amplifier_op at tt")
    print(f"  load source {source}, predicted {predicted:.4g}, "
          f"gm/(gm_load + gds) without the header {prediction.simple_gain(op):.4g}")

    ratio = prediction.compare("amplifier gain of half a at tt", measured, predicted)
    print(f"  ratio {ratio:.4f}")
