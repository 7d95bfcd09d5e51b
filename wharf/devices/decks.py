"""Characterisation decks"""

from wharf.devices import (DIFFUSION, NOISE_FREQUENCIES, NOISE_VDS, NOISE_VGS_STEP, NOISE_WIDTH, SAVED,
                           THRESHOLD_STEP, VBS, VDS, DeviceError, kit_root)

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
RESISTANCE_CORNERS = {"nom": "typical", "high": "high", "low": "low"}


def model_files(process, resistance="nom", kit="sky130A"):
    """The kit's model files for one process and resistor corner, in the order the kit's library reads them."""
    if resistance not in RESISTANCE_CORNERS:
        raise DeviceError(f"resistor corner {resistance!r} is not one of {', '.join(RESISTANCE_CORNERS)}")
    root = kit_root(kit)
    continuous = root / "continuous"
    rescap = RESISTANCE_CORNERS[resistance]
    files = [continuous / f"parameters_fet_{process}.spice",
             continuous / f"parameters_res_{resistance}.spice",
             continuous / f"parameters_cap_{resistance}.spice"]
    files += [continuous / f"models_{part}.spice" for part in
              ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [root / f"corners/{process}.spice", root / f"corners/{process}/specialized_cells.spice",
              root / f"rescap/res_{rescap}__cap_{rescap}.spice", root / f"rescap/res_{rescap}__cap_{rescap}__lin.spice"]
    for path in files:
        if not path.is_file():
            raise DeviceError(f"{path}: kit model file missing")
    return files


def header(title, process, temperature, resistance="nom", mismatch=False, seed=1, kit="sky130A"):
    switch = 1 if mismatch else 0
    lines = [title,
             f".param MC_MM_SWITCH={switch}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {path}" for path in model_files(process, resistance, kit)]
    lines += [f".option seed={seed}", f".temp {temperature}"]
    return "\n".join(lines) + "\n"


def _vector(kind, index, quantity):
    return f"@m.x{index}.m{kind.model}[{quantity}]"


def _finger(name, drain, gate, source, bulk, kind, width, length):
    junction = f"ad={width * DIFFUSION:.6g} as={width * DIFFUSION:.6g} pd={2 * (width + DIFFUSION):.6g} ps={2 * (width + DIFFUSION):.6g}"
    return f"{name} {drain} {gate} {source} {bulk} {kind.model} w={width:g} l={length:g} nf=1 {junction}"


def table_devices(kind):
    """(width, length) of each device of a table deck, in the order of the values' axes."""
    return [(width, length) for length in kind.lengths for width in kind.widths]


def table_deck(kind, process, temperature, kit="sky130A"):
    """DC sweeps of every length and finger width of one device kind, written as binary raw files.

    The gate sweep is the inner one and the body bias the outer one of each dc command, and the
    drain steps through VDS in the control loop, so the file of drain step k holds VBS x VGS rows.
    The sweeps run twice: as the kit sets each finger (dc_k.raw), then with the threshold magnitude
    of every finger raised by THRESHOLD_STEP through its delvto (shifted_k.raw). delvto.txt holds
    each finger's own delvto.
    """
    sign = kind.sign
    start, stop, step = kind.vgs
    lines = [header(f"{kind.name} table at {process}, {temperature} C", process, temperature, kit=kit)]
    lines += ["vg g 0 0", "vd d 0 0", "vb b 0 0"]
    devices = table_devices(kind)
    for index, (width, length) in enumerate(devices):
        lines.append(_finger(f"x{index}", "d", "g", "0", "b", kind, width, length))
    vectors = [_vector(kind, index, quantity) for index in range(len(devices)) for quantity in SAVED]
    lines.append(".save " + " ".join(vectors))

    # Sweep the drain in the loop, the gate and body in each dc command
    body_stop = VBS[-1]
    body_step = VBS[1] - VBS[0]
    sweep = f"dc vg {sign * start:g} {sign * stop:g} {sign * step:g} vb 0 {-sign * body_stop:g} {-sign * body_step:g}"
    lines += [".control", "set noaskquit", "set filetype=binary"]
    for number, drain in enumerate(VDS):
        lines += [f"alter vd dc = {sign * drain:g}", sweep, f"write dc_{number}.raw", "destroy all"]

    # Read every finger's delvto, then move it so that its threshold magnitude rises
    lines.append(f"let delvto = vector({len(devices)})")
    lines += [f"let delvto[{index}] = {_vector(kind, index, 'delvto')}" for index in range(len(devices))]
    lines.append("echo $&delvto > delvto.txt")
    for index in range(len(devices)):
        lines += [f"let shifted = delvto[{index}] + {sign * THRESHOLD_STEP:g}",
                  f"alter {_vector(kind, index, 'delvto')} = $&shifted"]
    for number, drain in enumerate(VDS):
        lines += [f"alter vd dc = {sign * drain:g}", sweep, f"write shifted_{number}.raw", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(kind, process, temperature, kit="sky130A"):
    """The drain noise of one finger width at each length, with every other terminal on an ideal source."""
    sign = kind.sign
    lines = [header(f"{kind.name} noise at {process}, {temperature} C", process, temperature, kit=kit)]
    lines += ["vg g 0 dc 0 ac 1", "vd d 0 0"]

    # Give each device its own drain source, so a CCVS can read its current
    for index, length in enumerate(kind.lengths):
        lines += [f"vs{index} d dn{index} 0",
                  _finger(f"xn{index}", f"dn{index}", "g", "0", "0", kind, NOISE_WIDTH, length),
                  f"h{index} n{index} 0 vs{index} 1"]

    # Write the spectrum plot of each analysis; the integrated plot that follows it is not kept
    low, high = NOISE_FREQUENCIES
    lines += [".control", "set noaskquit", "set appendwrite", "set wr_singlescale", "option numdgt=9",
              "save onoise_spectrum"]
    for drain in NOISE_VDS:
        lines.append(f"alter vd dc = {sign * drain:g}")
        for gate in noise_gates(kind):
            lines.append(f"alter vg dc = {sign * gate:g}")
            for index in range(len(kind.lengths)):
                lines += [f"noise v(n{index}) vg lin 2 {low:g} {high:g}", "setplot noise1",
                          "wrdata noise.txt onoise_spectrum", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_gates(kind):
    start, stop, _ = kind.vgs
    return [round(value, 6) for value in _steps(start, stop, NOISE_VGS_STEP)]


def _steps(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    values = [start + step * number for number in range(count)]
    return [value for value in values if value <= stop + 1e-9]


def resistor_deck(resistance, temperature, widths, lengths, kit="sky130A"):
    """Operating points of res_xhigh_po at each width and length, with 0.1 V across each."""
    lines = [header(f"res_xhigh_po at {resistance}, {temperature} C", "tt", temperature, resistance, kit=kit)]
    lines.append("vr r 0 0.1")
    vectors = []
    index = 0
    for width in widths:
        model = f"sky130_fd_pr__res_xhigh_po_{width:.2f}".replace(".", "p")
        for length in lengths:
            lines += [f"vs{index} r r{index} 0", f"x{index} r{index} 0 0 {model} l={length:g}"]
            vectors.append(f"i(vs{index})")
            index += 1
    lines += [".control", "set noaskquit", "set wr_singlescale", "option numdgt=9", "op",
              "wrdata resistor.txt " + " ".join(vectors), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def table_text(kind, process, temperature, kit="sky130A"):
    """Both decks of a table, which its fingerprint covers."""
    return table_deck(kind, process, temperature, kit) + noise_deck(kind, process, temperature, kit)
