"""Device tables"""

import dataclasses
import os
from pathlib import Path

import numpy

DEFAULT_KIT = "sky130A"
DEFAULT_FOLDER = Path("build/devices")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)


class DeviceError(ValueError):
    """A table that is missing, stale or garbled, or a point that lies outside its grid."""


@dataclasses.dataclass(frozen=True)
class Kind:
    """One device of the kit as the tables sweep it, with voltages as magnitudes."""
    name: str
    polarity: str
    lengths: tuple
    widths: tuple
    vgs: tuple

    @property
    def model(self):
        return f"sky130_fd_pr__{self.name}"

    @property
    def sign(self):
        return 1.0 if self.polarity == "n" else -1.0

    def vgs_grid(self):
        start, stop, step = self.vgs
        return numpy.round(numpy.arange(start, stop + step / 2, step), 6)


LVT_LENGTHS = (0.35, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.2, 1.5, 2.0)
# The kit bins the native device from L = 0.5 um to 0.908 um only
NATIVE_LENGTHS = (0.5, 0.6, 0.7, 0.8, 0.9)

# Finger widths, one or two inside each of the kit's width bins, because one width scaled by
# the finger count misses a 10 um finger's current by up to 43 %
WIDTHS = (0.42, 0.8, 1.5, 2.5, 4.0, 6.0, 8.0, 11.0)
NOISE_WIDTH = 2.5

KINDS = {
    "nfet_01v8_lvt": Kind("nfet_01v8_lvt", "n", LVT_LENGTHS, WIDTHS, (0.0, 1.95, 0.05)),
    "pfet_01v8_lvt": Kind("pfet_01v8_lvt", "p", LVT_LENGTHS, WIDTHS, (0.0, 1.95, 0.05)),
    "nfet_03v3_nvt": Kind("nfet_03v3_nvt", "n", NATIVE_LENGTHS, WIDTHS, (-0.8, 1.95, 0.05)),
}

# Source and drain extension of a lone finger, as the placer draws it, for the junctions
DIFFUSION = 0.29

# Drain-source grid, dense near zero where a header in triode sits
VDS = (0.0, 0.0125, 0.025, 0.0375, 0.05, 0.075, 0.1, 0.125, 0.15, 0.2, 0.25,
       0.3, 0.375, 0.45, 0.525, 0.6, 0.675, 0.75, 0.825, 0.9, 0.975, 1.05,
       1.125, 1.2, 1.275, 1.35, 1.5, 1.65, 1.8, 1.95)

# Reverse body bias as a magnitude, swept by ngspice in equal steps. The header drops up to 0.6 V at
# 1.3 V and 125 C, which the amplifier PMOS sees as body bias, so the grid runs on to 0.9 V.
VBS = (0.0, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9)

# Rise of the threshold magnitude in the second sweep of each table, through the kit's delvto
THRESHOLD_STEP = 0.005

# Noise grid, at zero body bias
NOISE_VGS_STEP = 0.1
NOISE_VDS = (0.05, 0.1, 0.2, 0.4, 0.6, 0.8, 1.0, 1.3, 1.6, 1.95)
NOISE_FREQUENCIES = (1.0, 1e9)

# Quantities that ngspice prints at each point, then those the tables keep
SAVED = ("id", "gm", "gds", "gmbs", "cgg", "cgd", "cgs", "cdg", "cdd", "cds", "cbg", "cbd", "cbs",
         "cgdo", "cgso", "capbd", "capbs")
CURRENTS = ("id", "gm", "gds", "gmbs")


def kind(name):
    if name not in KINDS:
        raise DeviceError(f"no table kind {name!r}; known are {', '.join(KINDS)}")
    return KINDS[name]


def kit_root(kit=DEFAULT_KIT):
    """The kit's combined model folder under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeviceError("PDK_ROOT is not set, so the kit's models can't be found")
    folder = Path(root) / kit / "libs.tech/combined"
    if not (folder / "sky130.lib.spice").is_file():
        raise DeviceError(f"{folder}: no sky130.lib.spice, so kit {kit!r} has no models under $PDK_ROOT")
    return folder
