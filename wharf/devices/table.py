"""Table lookup"""

import collections
import functools
import math
import zipfile
from pathlib import Path

import numpy

from wharf.devices import CURRENTS, DEFAULT_FOLDER, KINDS, SAVED, DeviceError, build, decks
from wharf.devices import kit as kit_cards

INDEX = {name: position for position, name in enumerate(SAVED)}
LOGGED = len(CURRENTS)
FLOOR = 1e-30
KEPT_SLICES = 16


class Table:
    """The sweeps of one device kind at one process and temperature."""

    def __init__(self, kind_name, process, temperature, folder=DEFAULT_FOLDER, kit="sky130A"):
        if kind_name not in KINDS:
            raise DeviceError(f"no table kind {kind_name!r}; known are {', '.join(KINDS)}")
        self.kind = KINDS[kind_name]
        self.kit = kit
        self.process = process
        self.temperature = temperature
        self.path = build.table_path(folder, kind_name, process, temperature)
        self.name = f"{kind_name} {process} {temperature} C ({self.path})"
        meta = self.path / "meta.npz"
        stored_values = self.path / "values.npy"
        if not meta.is_file() or not stored_values.is_file():
            raise DeviceError(f"table {self.name}: missing; `make tables` builds it")

        # Read and check every array
        rebuild = "`make tables` rebuilds it"
        try:
            with numpy.load(meta) as stored:
                arrays = {key: stored[key] for key in stored.files}
        except (OSError, ValueError, EOFError, zipfile.BadZipFile):
            raise DeviceError(f"table {self.name}: {meta} is garbled, not a numpy archive; {rebuild}") from None
        try:
            values = numpy.load(stored_values, mmap_mode="r")
        except (OSError, ValueError, EOFError):
            raise DeviceError(f"table {self.name}: {stored_values} is garbled, not a whole numpy array; {rebuild}") from None
        stored_threshold = self.path / "threshold.npy"
        try:
            threshold = numpy.load(stored_threshold, mmap_mode="r")
        except FileNotFoundError:
            raise DeviceError(f"table {self.name}: {stored_threshold} is missing; {rebuild}") from None
        except (OSError, ValueError, EOFError):
            raise DeviceError(f"table {self.name}: {stored_threshold} is garbled, not a whole numpy array; {rebuild}") from None
        for key in ("fingerprint", "lengths", "widths", "vgs", "vds", "vbs", "quantities", "noise_width", "noise_vgs",
                    "noise_vds", "noise", "delvto", "threshold_step"):
            if key not in arrays:
                raise DeviceError(f"table {self.name}: {meta} is garbled, no field {key}; {rebuild}")
        text = decks.table_text(self.kind, process, temperature, kit)
        if str(arrays["fingerprint"]) != build.fingerprint(text, kit, process):
            raise DeviceError(f"table {self.name}: stale, its deck or the kit's models changed; `make tables` rebuilds it")
        if tuple(str(name) for name in arrays["quantities"]) != SAVED:
            raise DeviceError(f"table {self.name}: {meta} is garbled, field quantities is not {', '.join(SAVED)}; {rebuild}")
        self.lengths = numpy.asarray(arrays["lengths"], dtype=float)
        self.widths = numpy.asarray(arrays["widths"], dtype=float)
        self.vgs = numpy.asarray(arrays["vgs"], dtype=float)
        self.vds = numpy.asarray(arrays["vds"], dtype=float)
        self.vbs = numpy.asarray(arrays["vbs"], dtype=float)
        shape = (len(self.lengths), len(self.widths), len(self.vbs), len(self.vds), len(self.vgs), len(SAVED))
        if values.shape != shape:
            raise DeviceError(f"table {self.name}: {stored_values} is garbled, shape {values.shape} where {shape} was "
                              f"expected; {rebuild}")
        if threshold.shape != shape[:-1] + (LOGGED,):
            raise DeviceError(f"table {self.name}: {stored_threshold} is garbled, shape {threshold.shape} where "
                              f"{shape[:-1] + (LOGGED,)} was expected; {rebuild}")
        self.delvto = numpy.asarray(arrays["delvto"], dtype=float)
        if self.delvto.shape != shape[:2] or not numpy.all(numpy.isfinite(self.delvto)):
            raise DeviceError(f"table {self.name}: {meta} is garbled, field delvto is not a finite {shape[:2]} array; "
                              f"{rebuild}")
        self.values = values
        self.threshold = threshold
        self.noise_width = float(arrays["noise_width"])
        self.noise_vgs = numpy.asarray(arrays["noise_vgs"], dtype=float)
        self.noise_vds = numpy.asarray(arrays["noise_vds"], dtype=float)
        self.noise = numpy.asarray(arrays["noise"], dtype=float)
        self.noise_stored = numpy.log(numpy.maximum(self.noise, FLOOR))
        self.slices = collections.OrderedDict()

    def _block(self, length_index, width_index):
        """One (length, width) block with currents and conductances as logarithms, so weak inversion
        interpolates as the exponential it is, and their slopes by the threshold magnitude after the
        saved quantities."""
        block = numpy.concatenate([numpy.array(self.values[length_index, width_index], dtype=float),
                                   numpy.array(self.threshold[length_index, width_index], dtype=float)], axis=-1)
        if not numpy.all(numpy.isfinite(block)):
            raise DeviceError(f"table {self.name}: {self.path} is garbled, L = {self.lengths[length_index]:g} um, "
                              f"W = {self.widths[width_index]:g} um holds a number that is not finite; remove "
                              f"{self.path} and run `make tables` to rebuild it")
        block[..., :LOGGED] = numpy.log(numpy.maximum(block[..., :LOGGED], FLOOR))
        return block

    @staticmethod
    def _bracket(grid, value):
        index = int(numpy.clip(numpy.searchsorted(grid, value, side="right") - 1, 0, len(grid) - 2))
        weight = (math.log(value) - math.log(grid[index])) / (math.log(grid[index + 1]) - math.log(grid[index]))
        return index, min(max(weight, 0.0), 1.0)

    @classmethod
    def _within_bin(cls, grid, value, edges):
        """(index, weight) of the two grid points that a value blends in log, both inside the kit's bin
        that holds the value where the bin holds two, so that no blend mixes two bins' parameters. The
        weight may then pass 0 or 1 to reach the ends of the bin. A bin with fewer grid points is
        blended across its edges."""
        lower = max((edge for edge in edges if edge <= value + 1e-9), default=-math.inf)
        upper = min((edge for edge in edges if edge > value + 1e-9), default=math.inf)
        inside = [index for index, point in enumerate(grid) if lower - 1e-9 <= point < upper - 1e-9]
        if len(inside) >= 2:
            index = int(numpy.clip(numpy.searchsorted(grid, value, side="right") - 1, inside[0], inside[-1] - 1))
            weight = (math.log(value) - math.log(grid[index])) / (math.log(grid[index + 1]) - math.log(grid[index]))
            return index, weight
        return cls._bracket(grid, value)

    def at(self, length, width):
        """The table at one channel length and finger width, for one finger."""
        key = (round(length, 6), round(width, 6))
        if key in self.slices:
            self.slices.move_to_end(key)
            return self.slices[key]
        for label, value, grid in (("L", length, self.lengths), ("finger W", width, self.widths)):
            if not grid[0] - 1e-9 <= value <= grid[-1] + 1e-9:
                raise DeviceError(f"table {self.name}: {label} = {value:g} um is outside its grid of {grid[0]:g} to "
                                  f"{grid[-1]:g} um")

        # Blend the neighbouring blocks inside the kit's bin in log L and log W
        length_bins, width_bins = kit_cards.bins(self.kind.name, self.kit)
        length_index, length_weight = self._within_bin(self.lengths, length, length_bins)
        width_index, width_weight = self._within_bin(self.widths, width, width_bins)
        shares, blocks, delvto = [], [], 0.0
        for length_step, length_share in ((0, 1 - length_weight), (1, length_weight)):
            for width_step, width_share in ((0, 1 - width_weight), (1, width_weight)):
                share = length_share * width_share
                if share != 0:
                    shares.append(share)
                    blocks.append(self._block(length_index + length_step, width_index + width_step))
                    delvto += share * self.delvto[length_index + length_step, width_index + width_step]
        stored = sum(share * block for share, block in zip(shares, blocks))

        # Blend capacitances as logarithms where the neighbours agree in sign, because they grow as a
        # power of W and L and a straight blend between log-spaced points reads high
        capacitances = slice(LOGGED, len(SAVED))
        signs = numpy.sign(blocks[0][..., capacitances])
        agree = numpy.all([numpy.sign(block[..., capacitances]) == signs for block in blocks], axis=0) & (signs != 0)
        if numpy.any(agree):
            magnitudes = [numpy.log(numpy.where(agree, numpy.abs(block[..., capacitances]), 1.0)) for block in blocks]
            logged = signs * numpy.exp(sum(share * magnitude for share, magnitude in zip(shares, magnitudes)))
            stored[..., capacitances] = numpy.where(agree, logged, stored[..., capacitances])
        noise = (1 - length_weight) * self.noise_stored[length_index] + length_weight * self.noise_stored[length_index + 1]
        found = Slice(self, length, width, stored, noise, delvto)
        self.slices[key] = found

        # Forget the oldest slices, because a sizing search asks for thousands of sizes
        while len(self.slices) > KEPT_SLICES:
            self.slices.popitem(last=False)
        return found


class Slice:
    """One kind at one corner, length and finger width; evaluate() gives every quantity at many bias
    points at once."""

    def __init__(self, table, length, width, stored, noise, delvto):
        self.table = table
        self.width = width
        self.stored = stored
        self.delvto = delvto
        self.currents = numpy.ascontiguousarray(
            numpy.concatenate([stored[..., :LOGGED], stored[..., len(SAVED):]], axis=-1)).reshape(-1, 2 * LOGGED)
        self.noise_stored = noise
        self.name = f"{table.name} at L = {length:g} um, finger W = {width:g} um"

    def _outside(self, vgs, vds, vbs):
        table = self.table
        for label, values, grid in (("VGS", vgs, table.vgs), ("VDS", vds, table.vds), ("VBS", vbs, table.vbs)):
            low = values < grid[0] - 1e-9
            high = values > grid[-1] + 1e-9
            if numpy.any(low | high):
                place = int(numpy.argmax(low | high))
                raise DeviceError(f"table {self.name}: point VGS = {vgs.flat[place]:.4g} V, VDS = {vds.flat[place]:.4g} V, "
                                  f"VBS = {vbs.flat[place]:.4g} V lies outside the grid ({label} from {grid[0]:g} to "
                                  f"{grid[-1]:g} V, as magnitudes)")

    def evaluate(self, vgs, vds, vbs, clip=False, shift=0.0):
        """Every saved quantity at the points, as an array [point, quantity]; voltages are magnitudes
        (a p-channel device's VSG, VSD and VBS reverse bias), VBS counts reverse bias as positive, and
        shift raises the threshold magnitude by that many volts."""
        vgs, vds, vbs, shift = numpy.broadcast_arrays(*(numpy.atleast_1d(numpy.asarray(value, dtype=float))
                                                        for value in (vgs, vds, vbs, shift)))
        count = len(vgs)
        group = Group(numpy.zeros(count, dtype=int), [self] * count, self.table)
        return group.evaluate(vgs, vds, vbs, shift, clip, True)

    def noise(self, vgs, vds):
        """Thermal drain-current noise (A^2/Hz) and flicker noise at 1 Hz (A^2/Hz) of one finger, at zero
        body bias, scaled from the noise width by the finger width."""
        table = self.table
        for label, value, grid in (("VGS", vgs, table.noise_vgs), ("VDS", vds, table.noise_vds)):
            if not grid[0] - 1e-9 <= value <= grid[-1] + 1e-9:
                raise DeviceError(f"table {self.name}: noise at VGS = {vgs:.4g} V, VDS = {vds:.4g} V lies outside "
                                  f"the noise grid ({label} from {grid[0]:g} to {grid[-1]:g} V)")
        gate = int(numpy.clip(numpy.searchsorted(table.noise_vgs, vgs, side="right") - 1, 0, len(table.noise_vgs) - 2))
        drain = int(numpy.clip(numpy.searchsorted(table.noise_vds, vds, side="right") - 1, 0, len(table.noise_vds) - 2))
        gate_weight = (vgs - table.noise_vgs[gate]) / (table.noise_vgs[gate + 1] - table.noise_vgs[gate])
        drain_weight = (vds - table.noise_vds[drain]) / (table.noise_vds[drain + 1] - table.noise_vds[drain])
        grid = self.noise_stored
        low = grid[drain, gate] + (grid[drain, gate + 1] - grid[drain, gate]) * gate_weight
        high = grid[drain + 1, gate] + (grid[drain + 1, gate + 1] - grid[drain + 1, gate]) * gate_weight
        thermal, flicker = numpy.exp(low + (high - low) * drain_weight) * self.width / table.noise_width
        if not (math.isfinite(thermal) and math.isfinite(flicker)):
            raise DeviceError(f"table {self.name}: no valid noise at VGS = {vgs:.4g} V, VDS = {vds:.4g} V, "
                              "because ngspice gave nan there")
        return float(thermal), float(flicker)


class Group:
    """The devices of one kind, as one flat array so that a point of every device is one gather.

    Each point is cubic in VGS and linear in VBS, both on the logarithms of currents, and cubic in VDS, so the
    large-signal transfer stays smooth across grid points; a swing asymmetry of a few mV needs that."""

    def __init__(self, members, blocks, table):
        self.members = members
        self.blocks = blocks
        self.table = table
        bodies, drains, gates, _ = blocks[0].stored.shape
        self.shape = (bodies, drains, gates)
        self.currents = [block.currents for block in blocks]
        self.fulls = [block.stored.reshape(-1, block.stored.shape[-1]) for block in blocks]
        body, drain, gate = numpy.meshgrid(numpy.arange(2), numpy.arange(4), numpy.arange(4), indexing="ij")
        self.offsets = ((body * drains + drain) * gates + gate).ravel()
        self.drain_denominators = _denominators(table.vds)

    def evaluate(self, vgs, vds, vbs, shift, clip, full):
        """Quantities of each member at its point, with its threshold magnitude raised by shift (V)."""
        table = self.table
        outside = ((vgs < table.vgs[0] - 1e-9) | (vgs > table.vgs[-1] + 1e-9) | (vds < table.vds[0] - 1e-9)
                   | (vds > table.vds[-1] + 1e-9) | (vbs < table.vbs[0] - 1e-9) | (vbs > table.vbs[-1] + 1e-9))
        self.clipped = bool(outside.any())
        if clip and self.clipped:
            vgs = numpy.minimum(numpy.maximum(vgs, table.vgs[0]), table.vgs[-1])
            vds = numpy.minimum(numpy.maximum(vds, table.vds[0]), table.vds[-1])
            vbs = numpy.minimum(numpy.maximum(vbs, table.vbs[0]), table.vbs[-1])
        elif not clip:
            for number in numpy.nonzero(outside)[0]:
                self.failed = int(number)
                self.blocks[number]._outside(vgs[number:number + 1], vds[number:number + 1], vbs[number:number + 1])
        bodies, drains, gates = self.shape

        # Find the four-point stencils in gate and drain, and the two body points
        position = (vgs - table.vgs[0]) / (table.vgs[1] - table.vgs[0])
        gate = numpy.minimum(numpy.maximum(position.astype(int) - 1, 0), gates - 4)
        gate_weights = _uniform_weights(position - gate)
        drain = numpy.minimum(numpy.maximum(numpy.searchsorted(table.vds, vds, side="right") - 2, 0), drains - 4)
        drain_weights = _weights(vds[:, None] - table.vds[drain[:, None] + numpy.arange(4)]) / self.drain_denominators[drain]
        position = vbs / (table.vbs[1] - table.vbs[0])
        body = numpy.minimum(numpy.maximum(position.astype(int), 0), bodies - 2)
        body_weight = position - body

        # Gather the 2 x 4 x 4 points of every device, then reduce gate, body and drain
        start = (body * drains + drain) * gates + gate
        sources = self.fulls if full else self.currents
        points = numpy.stack([source[first + self.offsets] for source, first in zip(sources, start)])
        points = points.reshape(len(vgs), 2, 4, 4, -1)
        along_gate = numpy.einsum("nbdgq,ng->nbdq", points, gate_weights)

        # Blend the two body points while currents are logarithms, since the body moves the threshold
        along_body = along_gate[:, 0] + (along_gate[:, 1] - along_gate[:, 0]) * body_weight[:, None, None]

        # Move the logged currents along their slopes by the threshold, then drop the slopes
        slopes = len(SAVED) if full else LOGGED
        logged = along_body[..., :LOGGED] + shift[:, None, None] * along_body[..., slopes:]
        along_body = along_body[..., :slopes]
        along_body[..., :LOGGED] = numpy.exp(logged)
        return numpy.einsum("ndq,nd->nq", along_body, drain_weights)


def _weights(distance):
    """Lagrange numerators: for each of four nodes, the product of the distances to the other three."""
    d0, d1, d2, d3 = distance.T
    found = numpy.empty(distance.shape)
    low, high = d0 * d1, d2 * d3
    found[:, 0] = d1 * high
    found[:, 1] = d0 * high
    found[:, 2] = low * d3
    found[:, 3] = low * d2
    return found


def _uniform_weights(offset):
    """Cubic Lagrange weights on a uniform grid, for a point offset steps from the stencil's first node."""
    return _weights(offset[:, None] - numpy.arange(4.0)[None, :]) / numpy.array([-6.0, 2.0, -2.0, 6.0])


def _denominators(grid):
    """Lagrange denominators of every four-point stencil of a grid."""
    starts = numpy.arange(len(grid) - 3)
    nodes = grid[starts[:, None] + numpy.arange(4)[None, :]]
    found = numpy.ones((len(starts), 4))
    for one in range(4):
        for other in range(4):
            if one != other:
                found[:, one] *= nodes[:, one] - nodes[:, other]
    return found


@functools.lru_cache(maxsize=64)
def load(kind_name, process, temperature, folder=str(DEFAULT_FOLDER), kit="sky130A"):
    """A table, read once per process."""
    return Table(kind_name, process, temperature, Path(folder), kit)
