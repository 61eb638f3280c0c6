"""Extracted core with its fingers merged.

Magic extracts each finger of a multi-finger MOS as its own device (XMN5, 30 fingers, becomes 30 devices of
10 um), which made a whole-channel transient about 5x slower than the schematic's (32 against 6.5 CPU-minutes
at tt). The fingers of one device are parallel: the same model, gate, bulk, length and the same two
diffusion nets. This joins each such group into one device with the summed width, ng = the number of
fingers and the summed junction areas and perimeters (drain and source kept apart), as the schematic writes
it, and the first finger's other parameters (pre_layout=0: the model's own layout estimates stay off);
capacitors, parasitic capacitances and the port line are copied unchanged. signoff's `extracted` key
then checks that the result matches the schematic and keeps Magic's capacitance.

    python3 -m peacap.fingers build/extracted/core.spice build/layout/core_extracted.spice
"""

import re
import sys
from pathlib import Path

MOS = re.compile(r"(?i)^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\s+(.*)$")
PARAM = re.compile(r"(\w+)=(\S+)")
SCALE = {"": 1.0, "u": 1e-6, "p": 1e-12, "n": 1e-9, "f": 1e-15, "m": 1e-3}
SUMMED = ("w", "ad", "as", "pd", "ps")


class FingerError(Exception):
    """A netlist that cannot be merged: the message names the line."""


def value(text, where):
    """A SPICE number with an optional one-letter scale."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([upnfm]?)", text)
    if not match:
        raise FingerError(f"cannot read the number {text!r} in: {where}")
    return float(match[1]) * SCALE[match[2]]


def merge(text):
    """The netlist with every group of parallel fingers joined into one device."""
    out, groups, order = [], {}, []
    for line in text.splitlines():
        match = MOS.match(line)
        if not match:
            out.append(line)
            continue
        name, d, g, s, b, model, rest = match.groups()
        params = dict(PARAM.findall(rest))
        for key in ("l",) + SUMMED:
            if key not in params:
                raise FingerError(f"{name} has no {key}: {line}")
        # Group: same model, gate, bulk, length and diffusion pair (either orientation)
        key = (model.lower(), g, b, params["l"], tuple(sorted((d, s))))
        if key not in groups:
            extra = " ".join(f"{k}={v}" for k, v in params.items() if k not in SUMMED + ("l", "ng"))
            groups[key] = dict(name=name, d=d, s=s, g=g, b=b, model=model, l=params["l"], ng=0, extra=extra,
                               **{k: 0.0 for k in SUMMED})
            order.append(key)
            out.append(key)
        group = groups[key]
        swap = d != group["d"]
        group["ng"] += int(value(params.get("ng", "1"), line))
        group["w"] += value(params["w"], line)
        group["ad"] += value(params["as" if swap else "ad"], line)
        group["as"] += value(params["ad" if swap else "as"], line)
        group["pd"] += value(params["ps" if swap else "pd"], line)
        group["ps"] += value(params["pd" if swap else "ps"], line)
    if not order:
        raise FingerError("the netlist has no sg13_hv MOS device")
    lines = []
    for item in out:
        if isinstance(item, tuple):
            g = groups[item]
            lines.append(f"{g['name']} {g['d']} {g['g']} {g['s']} {g['b']} {g['model']} w={g['w'] * 1e6:.6g}u "
                         f"l={g['l']} ng={g['ng']} ad={g['ad'] * 1e12:.6g}p as={g['as'] * 1e12:.6g}p "
                         f"pd={g['pd'] * 1e6:.6g}u ps={g['ps'] * 1e6:.6g}u {g['extra']}".rstrip())
        else:
            lines.append(item)
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m peacap.fingers EXTRACTED.spice OUT.spice", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        if not source.exists():
            raise FingerError(f"{source} is missing (make extract)")
        merged = merge(source.read_text())
    except FingerError as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(merged)
    print(f"fingers: {source} -> {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
