"""noise bench: output noise of the whole IP, 10 Hz to 1 MHz, 52 kHz code after the production trim.

Trim at 27 C (mauldenbench.trim), then .noise at the row's temperature (SIGNOFF_TEMP, 125 C) of band 11
with that t.  out_uvrms = the integrated output noise from ngspice's noise analysis (onoise_total),
which covers the resistors' thermal noise and the transistors' thermal and flicker noise.

Beside it, where the noise comes from (design review C2): a second .noise of the same circuit, 10
points a decade, writes each device's output noise density (V/sqrt(Hz)) to noise_parts.raw; each
device's square is integrated over 10 Hz-1 MHz and summed per block, and each block's share is printed
in uVrms (share_<stage>_r1_uv, _r2_uv, _opamp_uv, _banks_uv for each stage, named by its subcircuit:
q052, q193, q071 in the cascade's order, and share_q071_ro_uv, the offset trim's resistor; share_bias_uv,
share_ofsdac_uv, the offset DAC, and share_rest_uv),
with share_sum_uv, the root of their sum of squares, which should come near out_uvrms (the coarser
grid).  Devices are sorted into blocks by their stage's netlist, not by device name (review D6: the
extracted stage renumbers its devices and splits its resistors):
- a device inside the stage's op-amp instance, or one with a net of the op-amp (a net named xoa_*, as
  extraction names the op-amp's inner nets, or vbp), is the op-amp's;
- an rppd on the chain from the stage's input to node a is R1, from a to b is R2, one from the stage's
  out (to the op-amp's inverting input) the offset trim's Ro;
- the rest of the stage (its banks' switches, wiring) is banks.
(The kit's devices print their share under ngspice's own per-device names; the integrated per-device
figures that ngspice puts in its noise2 plot were found wrong for the kit's OSDI devices, so the
densities are integrated here.)
"""
import math
import re
import struct

from mauldenbench import BenchError, definitions, env, main, need, run, run_trimmed, deck

BODY = """.control
noise v(out) Vin dec 50 10 1meg
setplot noise2
let out_uvrms = 1e6*onoise_total
print out_uvrms
.endc"""

PARTS_BODY = """.control
noise v(out) Vin dec 10 10 1meg 1
setplot noise1
set filetype=binary
write noise_parts.raw
.endc"""

STAGES = ("xs1", "xs2", "xs3")


def read_raw(path):
    """A real-valued binary raw file of ngspice: (names, columns), columns[i] the values of names[i]."""
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{path}: no binary data section")
    header = data[:marker].decode("latin-1").splitlines()
    try:
        nvars = int(next(l for l in header if l.startswith("No. Variables:")).split(":")[1])
        npoints = int(next(l for l in header if l.startswith("No. Points:")).split(":")[1])
        flags = next(l for l in header if l.startswith("Flags:")).split(":")[1].split()
        start = header.index("Variables:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise BenchError(f"{path}: unreadable raw header") from error
    if "complex" in flags:
        raise BenchError(f"{path}: complex data, a real noise spectrum was expected")
    names = [line.split("\t")[2] if line.startswith("\t") else line.split(None, 2)[1]
             for line in header[start:start + nvars]]
    body = data[marker + len(b"Binary:\n"):]
    if len(names) != nvars or len(body) < 8 * nvars * npoints or npoints < 2:
        raise BenchError(f"{path}: {len(names)} names and {len(body)} bytes for {nvars} x {npoints} values")
    flat = struct.unpack(f"<{nvars * npoints}d", body[:8 * nvars * npoints])
    columns = [flat[i::nvars] for i in range(nvars)]
    return names, columns


def integrate_square(freq, density):
    """The integral of density^2 over freq, each interval taken as a power law of f between its end
    points (exact for white, 1/f and any f^p density between grid points; the grid is logarithmic)."""
    total = 0.0
    for k in range(1, len(freq)):
        f0, f1 = freq[k - 1], freq[k]
        s0, s1 = density[k - 1] ** 2, density[k] ** 2
        if s0 <= 0.0 or s1 <= 0.0:
            total += 0.5 * (s0 + s1) * (f1 - f0)
            continue
        p = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(p + 1.0) < 1e-9:
            total += s0 * f0 * math.log(f1 / f0)
        else:
            total += (s1 * f1 - s0 * f0) / (p + 1.0)
    return total


def device_totals(names):
    """The names of device totals among a noise plot's vectors: onoise_<device>, less the parts that
    ngspice lists after each device (its name followed by '_' or ' ' and the part's name)."""
    devices = {n for n in names if n.startswith("onoise_") and n != "onoise_spectrum"}

    def part(name):
        return any(name[:i] in devices for i, ch in enumerate(name) if ch in "_ " and i > len("onoise_"))

    return sorted(n for n in devices if not part(n))


def chain(elements, start, stop):
    """The nets joined to start by rppd resistors without passing stop, and stop."""
    nets, todo = {start, stop}, [start]
    while todo:
        net = todo.pop()
        for _, ends, kind in elements:
            if kind == "rppd" and net in ends[:2]:
                other = ends[1] if ends[0] == net else ends[0]
                if other not in nets:
                    nets.add(other)
                    todo.append(other)
    return nets


def stage_blocks(ports, elements):
    """Each element of a stage's subcircuit (ports in out oa ...) -> r1, r2, opamp, ro (the offset trim's
    resistor from out to the op-amp's inverting input, in the stage that has one) or banks."""
    pin, a, b = ports[0], "a", "b"
    r1, r2 = chain(elements, pin, a), chain(elements, b, a)
    blocks = {}
    for name, nets, kind in elements:
        if kind == "opamp" or any(n.startswith("xoa_") or n == "vbp" for n in nets):
            blocks[name] = "opamp"
        elif kind == "rppd" and set(nets[:2]) <= r1 and set(nets[:2]) & (r1 - {a}):
            blocks[name] = "r1"
        elif kind == "rppd" and set(nets[:2]) <= r2 and set(nets[:2]) & (r2 - {a}):
            blocks[name] = "r2"
        elif kind == "rppd" and ports[1] in nets[:2]:
            blocks[name] = "ro"                   # the offset trim's resistor, from the stage's out
        else:
            blocks[name] = "banks"
    return blocks


def shares(names, columns, subcircuits, top="maulden"):
    """uVrms of each block from a noise spectrum (names, columns) and the deck's subcircuits
    (name -> (ports, elements), as mauldenbench.subckts gives each definition)."""
    freq = columns[names.index("frequency")]
    stage_type = {}
    for name, nets, kind in subcircuits[top][1]:
        if name in STAGES:
            stage_type[name] = kind
    if set(stage_type) != set(STAGES):
        raise BenchError(f"the top {top} has stages {sorted(stage_type)}, not {list(STAGES)}")
    if len(set(stage_type.values())) != len(STAGES):
        raise BenchError(f"the top {top}'s stages share a subcircuit ({stage_type}): their shares would merge")
    # each share is named by its stage's subcircuit (q052, q193, q071), not by its place in the cascade
    label = {s: stage_type[s].removeprefix("biquad_") for s in STAGES}
    blocks = {s: stage_blocks(*subcircuits[stage_type[s]]) for s in STAGES}
    sums = {}
    for name in device_totals(names):
        path = name[len("onoise_"):].split(".")
        if path[0] in ("n", "m", "r", "c", "x") and len(path) > 1:
            path = path[1:]                       # ngspice's letter before an OSDI device's path
        if len(path) > 2 and path[0] == "xdut" and path[1] in STAGES:
            element = path[2]
            if element not in blocks[path[1]]:
                raise BenchError(f"{name}: no element {element} in stage {path[1]}")
            key = f"{label[path[1]]}_{blocks[path[1]][element]}"
        elif len(path) > 1 and path[0] == "xdut" and path[1] == "xb":
            key = "bias"
        elif len(path) > 1 and path[0] == "xdut" and path[1] == "xd":
            key = "ofsdac"                          # the offset DAC (cells/ofsdac.spice)
        else:
            key = "rest"
        sums[key] = sums.get(key, 0.0) + integrate_square(freq, columns[names.index(name)])
    if not sums:
        raise BenchError("no device noise in the spectrum")
    return {key: 1e6 * math.sqrt(value) for key, value in sorted(sums.items())}


def measure():
    t, found = run_trimmed("noise", lambda t: BODY, band=3)
    (noise,) = need(found, "out_uvrms")
    figures = [("trim_t", t), ("out_uvrms", noise)]
    folder = env("SIGNOFF_DIR")
    run("noise_parts", deck(PARTS_BODY, band=3, t=t, temp=float(env("SIGNOFF_TEMP"))))
    names, columns = read_raw(f"{folder}/noise_parts.raw")
    found = definitions(f"{folder}/noise_parts.sp")
    parts = shares(names, columns, {name: defs[0][1:] for name, defs in found.items()})
    figures += [(f"share_{key}_uv", value) for key, value in parts.items()]
    figures.append(("share_sum_uv", math.sqrt(sum(v * v for v in parts.values()))))
    return figures


if __name__ == "__main__":
    main(measure)
