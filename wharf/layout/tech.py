"""SKY130 layers and rules"""

import os
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

DEFAULT_KIT = "sky130A"

# Layers the generators draw, by their names in the kit's layer properties
LAYER_ENTRIES = {
    "diff": "diff.drawing",
    "tap": "tap.drawing",
    "nwell": "nwell.drawing",
    "poly": "poly.drawing",
    "poly.res": "poly.res",
    "poly.pin": "poly.pin",
    "licon1": "licon1.drawing",
    "li1": "li1.drawing",
    "li1.label": "li1.label",
    "mcon": "mcon.drawing",
    "met1": "met1.drawing",
    "met1.label": "met1.label",
    "met1.pin": "met1.pin",
    "via": "via.drawing",
    "met2": "met2.drawing",
    "met2.label": "met2.label",
    "met2.pin": "met2.pin",
    "via2": "via2.drawing",
    "met3": "met3.drawing",
    "met3.label": "met3.label",
    "npc": "npc.drawing",
    "nsdm": "nsdm.drawing",
    "psdm": "psdm.drawing",
    "lvtn": "lvtn.drawing",
    "rpm": "rpm.drawing",
    "urpm": "urpm",
    "boundary": "prBoundary.boundary",
}

# Periphery rules in um, named as in the SKY130 rule manual
DIFFTAP_3 = 0.27     # diff and tap spacing
DIFFTAP_10 = 0.18    # nwell around n+ tap
POLY_8 = 0.13        # poly past diff
POLY_9 = 0.48        # poly resistor to diff and poly
LICON_1 = 0.17       # contact size
LICON_1B = 0.19      # poly resistor contact width
LICON_1C = 2.0       # poly resistor contact length
LICON_2 = 0.17       # contact spacing
LICON_5C = 0.06      # diff around contact, one direction
LICON_7 = 0.12       # tap around contact, one direction
LICON_8A = 0.08      # poly around contact, one direction
LICON_9 = 0.235      # poly contact to p+ diff (with psdm.5a)
LICON_11 = 0.055     # diff contact to gate
NPC_5 = 0.1          # npc around poly contact
NSD_PSD_5 = 0.125    # implant around diff and tap
LVTN_4B = 0.18       # lvtn around gate
LI_5 = 0.08          # li around contact, one direction
CT_1 = 0.17          # mcon size
CT_2 = 0.19          # mcon spacing
M1_5 = 0.06          # met1 around mcon, one direction
VIA_1A = 0.15        # via size
VIA_4A = 0.055       # met1 around via
VIA_5A = 0.085       # met1 around via, one direction
M2_2 = 0.14         # met2 spacing
M2_4 = 0.055         # met2 around via
M2_5 = 0.085         # met2 around via, one direction
VIA2_1A = 0.2        # via2 size
VIA2_4 = 0.04        # met2 around via2
VIA2_4A = 0.085      # met2 around via2, one direction
M3_4 = 0.065         # met3 around via2
VIA2_5 = 0.085       # met3 around via2, one direction
RPM_1A = 1.27        # urpm and rpm width

# Poly resistor head, as the kit's own res_xhigh_po cells draw it
RESISTOR_HEAD = 2.08      # poly past the body, for the contact
RESISTOR_NPC = 0.095      # npc around the poly
RESISTOR_PSDM = 0.11      # psdm around the poly
RESISTOR_URPM_END = 0.2   # urpm past the poly ends
RESISTOR_LI_OVERLAP = 0.08  # li1 over the body end
RESISTOR_SLOT_SPACE = 0.52   # between contact slots across a wide head
RESISTOR_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)

GRID = 0.005


class TechError(RuntimeError):
    """A technology file or a layer that the kit doesn't give."""


def technology_file(kit=DEFAULT_KIT, pdk_root=None):
    """The layer properties file of a kit under PDK_ROOT."""
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise TechError("PDK_ROOT is not set; it names the folder that holds the kit " + kit)
    return Path(pdk_root) / kit / "libs.tech" / "klayout" / "tech" / f"{kit}.lyp"


def read_layer_properties(path):
    """Every named layer of a KLayout layer properties file, as (layer, datatype)."""
    path = Path(path)
    if not path.is_file():
        raise TechError(f"{path}: technology file not found")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise TechError(f"{path}: not a layer properties file ({error})") from None

    entries = {}
    for properties in root.iter("properties"):
        name = (properties.findtext("name") or "").strip()
        source = (properties.findtext("source") or "").strip()
        match = re.match(r"^(\d+)/(\d+)", source)
        if not name or not match:
            continue
        key = name.split(" - ")[0].strip()
        entries.setdefault(key, (int(match.group(1)), int(match.group(2))))
    return entries


class Layers:
    """Layer numbers of one kit, read from its own technology file."""

    def __init__(self, path, numbers):
        self.path = Path(path)
        self.numbers = numbers

    def __getitem__(self, name):
        return self.numbers[name]


def load(kit=DEFAULT_KIT, pdk_root=None):
    """Read the layers that the generators need, failing on the first one that's missing."""
    path = technology_file(kit, pdk_root)
    entries = read_layer_properties(path)
    numbers = {}
    for name, entry in LAYER_ENTRIES.items():
        if entry not in entries:
            raise TechError(f"{path}: layer {entry} not found (needed as {name})")
        numbers[name] = entries[entry]
    return Layers(path, numbers)
