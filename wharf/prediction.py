"""Amplifier gain from the operating point"""

import math

import numpy

DEVICES = ("n", "p", "ln", "lp", "h")
QUANTITIES = ("gm", "gds", "gmbs")


class PredictionError(ValueError):
    """A prediction that can't be made or that misses its measurement."""


def _parameters(op, source):
    found = {}
    for device in DEVICES:
        for quantity in QUANTITIES:
            name = f"{quantity}_{device}"
            if name not in op:
                raise PredictionError(f"{source}: {name}: missing from the operating point")
            value = op[name]
            if not math.isfinite(value) or value < 0:
                raise PredictionError(f"{source}: {name}: {value} is not a conductance")
            found[name] = value
    return found


def amplifier_gain(op, load_source="vdd", source="operating point"):
    """Open-loop gain of one half from its devices' gm, gds and gmbs.

    The output and the header node are solved together, so the header's
    own gds and the amplifier PMOS's body effect are included.
    """
    g = _parameters(op, source)
    if load_source not in ("vdd", "header"):
        raise PredictionError(f"{source}: load source {load_source!r} is neither vdd nor header")
    load_n = g["gm_ln"] + g["gds_ln"]
    load_p = g["gm_lp"] + g["gds_lp"]

    # Unknowns out and hdr, for a unit input: rows are the currents leaving each node
    matrix = numpy.array([
        [g["gds_n"] + load_n + g["gds_p"], -(g["gm_p"] + g["gds_p"] + g["gmbs_p"])],
        [-g["gds_p"], g["gm_p"] + g["gds_p"] + g["gmbs_p"] + g["gds_h"]],
    ])
    drive = numpy.array([-g["gm_n"] - g["gm_p"], g["gm_p"]])

    # A load PMOS on the header moves its current to the header node
    if load_source == "vdd":
        matrix[0, 0] += load_p
    else:
        matrix[0, 0] += g["gm_lp"] + g["gds_lp"]
        matrix[0, 1] -= g["gm_lp"] + g["gds_lp"] + g["gmbs_lp"]
        matrix[1, 0] -= g["gm_lp"] + g["gds_lp"]
        matrix[1, 1] += g["gm_lp"] + g["gds_lp"] + g["gmbs_lp"]
    try:
        out, _ = numpy.linalg.solve(matrix, drive)
    except numpy.linalg.LinAlgError:
        raise PredictionError(f"{source}: the small-signal equations are singular") from None
    return -out


def simple_gain(op, source="operating point"):
    """gm / (gm_load + gds) with the header ignored."""
    g = _parameters(op, source)
    return (g["gm_n"] + g["gm_p"]) / (g["gm_ln"] + g["gds_ln"] + g["gm_lp"] + g["gds_lp"] + g["gds_n"] + g["gds_p"])


def compare(name, measured, predicted, tolerance=0.10):
    """The ratio measured / predicted; PredictionError when it is outside 1 +- tolerance or can't be formed."""
    for label, value in (("measured", measured), ("predicted", predicted)):
        if value is None or not math.isfinite(value):
            raise PredictionError(f"{name}: {label} value {value!r} is not a number")
    if predicted == 0:
        raise PredictionError(f"{name}: predicted value is zero")
    ratio = measured / predicted
    if not (1 - tolerance <= ratio <= 1 + tolerance):
        raise PredictionError(f"{name}: measured {measured:.4g} against predicted {predicted:.4g}, ratio {ratio:.3f} "
                              f"outside {1 - tolerance:.2f} to {1 + tolerance:.2f}")
    return ratio
