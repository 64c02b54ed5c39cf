"""Device sizes of a block, read from its schematic, so that the layout follows design/NAME.spice."""

import re

_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def si_value(text):
    """A SPICE number with its scale suffix ('84.8u' -> 8.48e-05); a unit after the suffix is ignored."""
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * _SI.get(match.group(2) or "", 1.0)


def um(text):
    """A SPICE length in micrometres ('0.13u' -> 0.13)."""
    return si_value(text) * 1e6


def devices(path, subckt):
    """Instances of SUBCKT in PATH: {name: {"model": str, "nodes": [..], "params": {key: text}}}.

    Names are lower case. Comments after ';' and lines starting with '*' are dropped; '+' lines continue.
    """
    with open(path) as handle:
        lines = []
        for raw in handle:
            line = raw.split(";", 1)[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    found, inside = {}, False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            inside = True
            continue
        if head == ".ends" and inside:
            break
        if not inside or head[0] not in "xmrc":
            continue
        params = {}
        positional = []
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                params[key.lower()] = value
            else:
                positional.append(word)
        if len(positional) < 2:
            raise ValueError(f"{path}: instance {words[0]} has no nodes and model")
        found[head] = {"model": positional[-1].lower(), "nodes": positional[:-1], "params": params}
    if not inside:
        raise ValueError(f"{path}: no subcircuit {subckt}")
    return found
