"""Finger-merged copy of an extracted netlist: one device for the fingers that are exactly alike.

Magic writes one device per finger. Fingers of one model between the same four nets (drain and source in
either order) with the same w, l, ng, ad, as, pd and ps become one device with m set to their count; a
finger written with drain and source swapped has its ad and as, pd and ps exchanged first. Every other
line, and every capacitor, is kept as written.

The kit's model scales a device by m exactly in its nominal figures (gain, S11 and K agree with the
per-finger netlist to five digits). Mismatch differs in one respect: the kit draws w and l once per
instance, so the m copies share that draw, while delvto and factuo shrink with the area as they would
over separate fingers. A merged netlist can therefore only overstate mismatch. On the redrawn core the
gain's sigma at typical over 60 fixed-seed samples is 0.087 dB merged and 0.091 dB per finger, equal
within the samples' spread. A device with the summed w and ng would not do: the model divides
the fringe capacitance per width by ng when the junctions are given, which took 33 fF from M1's gate at
2.44 GHz.

    python -m layout.merge_fingers EXTRACTED.spice MERGED.spice
"""

import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
_NUMBER = re.compile(r"([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[afpnumkg])?$", re.IGNORECASE)
_SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(ValueError):
    pass


def number(text, where):
    match = _NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * _SCALE.get((match.group(2) or "").lower(), 1.0)


def logical_lines(text):
    """Lines with '+' continuations joined, each with the number of its first physical line."""
    lines = []
    for count, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+") and lines:
            lines[-1][1] += " " + raw[1:].strip()
        else:
            lines.append([count, raw.rstrip()])
    return lines


def parse_mos(line, where):
    """(name, nodes, model, params) of a MOS instance line, or None for any other line."""
    words = line.split()
    if not words or words[0][0].lower() not in "xm":
        return None
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) != 5 or positional[4].lower() not in MOS_MODELS:
        return None
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}: MOS {words[0]} has no {key}")
    return words[0], positional[:4], positional[4].lower(), params


def merge(text, source="netlist"):
    """The merged netlist as text; NetlistError for a MOS line that can't be read or an empty netlist."""
    groups, pending, out, devices, section = {}, [], [], 0, 0
    for count, line in logical_lines(text):
        where = f"{source}:{count}"
        mos = parse_mos(line, where)
        if mos is None:
            if line.lower().startswith(".ends"):
                out.append(("merged", pending))
                pending, section = [], section + 1
            out.append(("line", line))
            continue
        devices += 1
        name, (drain, gate, src, bulk), model, params = mos
        if drain > src:
            drain, src = src, drain
            for one, other in (("ad", "as"), ("pd", "ps")):
                if one in params or other in params:
                    params[one], params[other] = params.get(other, "0"), params.get(one, "0")
        multiplier = number(params.pop("m", "1"), where)
        for key in ("w", "l"):
            number(params[key], where)
        key = (section, model, drain, gate, src, bulk, tuple(sorted(params.items())))
        if key not in groups:
            groups[key] = {"name": name, "m": 0.0}
            pending.append(key)
        groups[key]["m"] += multiplier
    if devices == 0:
        raise NetlistError(f"{source}: no MOS device")
    if pending:
        raise NetlistError(f"{source}: MOS devices outside a .subckt ... .ends")
    lines = []
    for kind, value in out:
        if kind == "line":
            lines.append(value)
            continue
        for key in value:
            _, model, drain, gate, src, bulk, params = key
            fields = [f"{k}={v}" for k, v in params] + [f"m={groups[key]['m']:.6g}"]
            lines.append(" ".join([groups[key]["name"], drain, gate, src, bulk, model] + fields))
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        print("usage: python -m layout.merge_fingers EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as handle:
            merged = merge(handle.read(), argv[0])
    except (OSError, NetlistError) as err:
        print(f"merge_fingers: {err}", file=sys.stderr)
        return 1
    with open(argv[1], "w") as handle:
        handle.write(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
