"""The kit's cap_cmim as the cells type it: a device's plate size from its SPICE line, and its capacitance
by the kit's model, 1.5 fF/um2 of plate and 40 aF/um of edge (typical; +-10% at the bcs and wcs corners,
which a simulation at the corner carries and this figure does not).

    read(path, subckt, device) -> (w_um, l_um)      the w= and l= of one cap_cmim line of one subcircuit
    farad(w_um, l_um)                                its capacitance
    miller_cc()                                      the op-amp's Miller capacitor (cells/opamp.spice, XCc), in F

A missing file, subcircuit or device, a device that is no cap_cmim, or a w or l that is absent, twice or
no plain number in um raises CmimError.
"""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
AREA_F_PER_UM2 = 1.5e-15     # cap_cmim plate capacitance (the kit's model, typical)
EDGE_F_PER_UM = 40e-18       # cap_cmim edge capacitance per um of perimeter
_SIZE = re.compile(r"^([0-9]+(?:\.[0-9]*)?(?:e[-+]?[0-9]+)?)(u?)$", re.I)


class CmimError(ValueError):
    pass


def _subckt_lines(text, subckt):
    """The lines of one .subckt, continuations joined, comment and blank lines left out."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if inside and lines:
                lines[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
            continue
        if words[0].lower() == ".ends":
            if inside:
                return lines
            continue
        if inside:
            lines.append(line)
    raise CmimError(f"no complete .subckt {subckt}")


def _um(value, key, where):
    """A size in um from '46u' (micro) or '46e-6' (metres)."""
    match = _SIZE.match(value)
    if not match:
        raise CmimError(f"{where}: {key}={value} is no plain size")
    number = float(match[1])
    um = number if match[2] else number * 1e6
    if not um > 0:
        raise CmimError(f"{where}: {key}={value} is not positive")
    return um


def read(path, subckt, device):
    """(w_um, l_um) of the cap_cmim instance named device in subckt of the SPICE file path."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CmimError(f"cannot read {path}: {error}") from error
    found = [line for line in _subckt_lines(text, subckt) if line.split()[0] == device]
    where = f"{path.name}, {subckt}, {device}"
    if len(found) != 1:
        raise CmimError(f"{where}: {len(found)} lines for the device, expected one")
    words = found[0].split()
    plain = [w for w in words[1:] if "=" not in w]
    if len(plain) != 3 or plain[2] != "cap_cmim":
        raise CmimError(f"{where}: not a two-pin cap_cmim instance: {found[0]}")
    pairs = [w.split("=", 1) for w in words[1:] if "=" in w]
    sizes = {}
    for key, value in pairs:
        key = key.lower()
        if key in sizes:
            raise CmimError(f"{where}: {key} given twice")
        sizes[key] = value
    if set(sizes) - {"w", "l", "m"} or "w" not in sizes or "l" not in sizes:
        raise CmimError(f"{where}: expected w= and l= (and no other parameter): {found[0]}")
    if sizes.get("m", "1") != "1":
        raise CmimError(f"{where}: m={sizes['m']} is not read here")
    return _um(sizes["w"], "w", where), _um(sizes["l"], "l", where)


def farad(w_um, l_um):
    """Capacitance of a w x l um cap_cmim plate: area and edge (the perimeter)."""
    return AREA_F_PER_UM2 * w_um * l_um + EDGE_F_PER_UM * 2 * (w_um + l_um)


def miller_cc(path=ROOT / "cells" / "opamp.spice"):
    """The op-amp's Miller capacitor (opamp, XCc), in F."""
    return farad(*read(path, "opamp", "XCc"))
