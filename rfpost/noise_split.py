"""noise_split bench: each contributor's share of the added noise at 2.44 GHz, in dB of noise figure.

    python -m rfpost.noise_split [RUN_DIR]   reads RUN_DIR/split.txt (ngspice's noise1 vectors, one
                                             `name = value` a line) and RUN_DIR/cells.spice

A device's output noise density v_i is grouped under a contributor (Lg loss, M1, the tank, Riso, ...).
With n_i = sum of v_i^2 in a group, the group's share of the noise figure is NF_dB * n_i / sum(n), so the
shares add up to the noise figure.
"""

import math
import os
import re
import sys

from rfpost import noise
from rfpost.cli import print_figures, read_text, run, run_dir_from
from rfpost.errors import InputError

SPLIT_FILE = "split.txt"
CELLS_FILE = "cells.spice"
AFE_BLOCKS = {"xcore": "lna_core", "xbias": "lna_bias", "xdet": "lna_det", "xmux": "lna_mux"}
INDUCTORS = {"xlg": "Lg", "xls": "Ls", "xlt": "Lt"}
# a device's own parts (thermal, flicker, gate noise) are printed beside its total: only totals count
PART = re.compile(r"_(flicker|ibd|ibs|idid|igd|igig|igs|rgate|thermal|1overf|body .*|end \d .*)$")
LINE = re.compile(r"^\s*(\S.*?)\s*=\s*(\S+)\s*$")


def read_vectors(path):
    """The `name = value` lines of the noise plot, as a dict of finite numbers."""
    vectors = {}
    for line_no, line in enumerate(read_text(path).splitlines(), start=1):
        match = LINE.match(line)
        if not match:
            raise InputError(path, f"line {line_no} is not 'name = value': '{line.strip()}'")
        try:
            value = float(match.group(2))
        except ValueError:
            raise InputError(path, f"line {line_no}: '{match.group(2)}' is not a number") from None
        if not math.isfinite(value):
            raise InputError(path, f"line {line_no}: {match.group(1)} is not finite")
        vectors[match.group(1).lower()] = value
    for name in ("inoise_spectrum", "onoise_spectrum"):
        if name not in vectors:
            raise InputError(path, f"no {name}")
    return vectors


def read_instances(path):
    """Each subcircuit's instances: {subckt: {instance: (master, [nets])}}, names in lower case."""
    blocks, current = {}, None
    for line in read_text(path).lower().splitlines():
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0] == ".subckt":
            current = blocks.setdefault(tokens[1], {})
        elif tokens[0] == ".ends":
            current = None
        elif current is not None and tokens[0].startswith("x"):
            words = [t for t in tokens[1:] if "=" not in t]
            current[tokens[0]] = (words[-1], words[:-1])
    return blocks


def contributor(name, blocks):
    """The group of one noise vector such as 'onoise_n.xdut.xcore.x9.nsg13_lv_nmos'."""
    path = name[len("onoise_"):].split(".")
    if len(path) < 3 or path[1] != "xdut":
        return "supply, reference and pad"
    instance = path[2]
    if instance in INDUCTORS:
        return f"{INDUCTORS[instance]} loss"
    block = AFE_BLOCKS.get(instance)
    if block is None:
        return "wire loads"
    master, nets = blocks.get(block, {}).get(path[3] if len(path) > 3 else "", ("", []))
    if block == "lna_core":
        if master.startswith("sg13_lv_nmos") and len(nets) > 1:
            return {"vg": "M1", "vcas": "M2 cascode"}.get(nets[1], "core, other")
        if master == "rppd":
            return "tank Rt"
        if master == "cap_cmim":
            return "MIM capacitors' loss"
        return "core, other"
    if block == "lna_bias":
        return "Riso" if master == "rppd" and set(nets[:2]) == {"vg", "vbmon"} else "bias, other"
    return {"lna_det": "detector", "lna_mux": "test mux"}[block]


def split(vectors, blocks):
    """{group: (share in dB of NF, share of the added noise power)} and the NF in dB."""
    powers = {}
    for name, value in vectors.items():
        if not name.startswith("onoise_") or name == "onoise_spectrum" or PART.search(name):
            continue
        group = contributor(name, blocks)
        powers[group] = powers.get(group, 0.0) + value**2
    total = sum(powers.values())
    if total <= 0:
        raise ValueError("no noise contributor")
    if abs(total - vectors["onoise_spectrum"] ** 2) > 0.02 * total:
        raise ValueError(f"the contributors add to {math.sqrt(total):.4g} V/rtHz, the total is "
                         f"{vectors['onoise_spectrum']:.4g} V/rtHz")
    nf_db = float(noise.noise_figure_db(vectors["inoise_spectrum"]))
    shares = {group: (nf_db * power / total, power / total) for group, power in powers.items()}
    return dict(sorted(shares.items(), key=lambda item: -item[1][0])), nf_db


def main(argv):
    run_dir = run_dir_from(argv[0] if argv else None)
    path = os.path.join(run_dir, SPLIT_FILE)
    vectors = read_vectors(path)
    blocks = read_instances(os.path.join(run_dir, CELLS_FILE))
    try:
        shares, nf_db = split(vectors, blocks)
    except ValueError as err:
        raise InputError(path, err) from None
    figures = {"nf_db": nf_db}
    for group, (share_db, share) in shares.items():
        key = re.sub(r"[^a-z0-9]+", "_", group.lower()).strip("_")
        figures[f"nf_share_{key}_db"] = share_db
    print_figures(figures)


def command(argv=None):
    return run(main, "rfpost.noise_split", argv)


if __name__ == "__main__":
    sys.exit(command())
