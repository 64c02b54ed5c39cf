"""Read a two-port Touchstone file with scikit-rf, each port at the reference impedance the file states.

ngspice's wrs2p writes Touchstone 1.0, which has one R for all ports; read as 50/50 ohm, the gain is 10*log10(2000/50) = 16 dB
low while S11 and K stay right. So a caller that names the ports' impedances gets a network only from a file that states a
reference for each port ([Reference], Touchstone 2.0) equal to them; anything else is refused.
Keywords and layout: Touchstone File Format Specification, version 2.0 (IBIS Open Forum), sections on
[Version], the option line, [Number of Ports], [Two-Port Data Order], [Number of Frequencies],
[Reference], [Network Data] and [End].
"""

import warnings

import numpy as np
import skrf

from rfpost.cli import read_text
from rfpost.errors import InputError

Z0_RTOL = 1e-9  # a stated reference must equal the expected one to this relative tolerance


def _keywords(path, text):
    """The option line and the bracketed keywords of a Touchstone file, comments removed."""
    option = None
    keywords = {}
    for line in text.splitlines():
        body = line.split("!", 1)[0].strip()
        if not body:
            continue
        if body.startswith("#") and option is None:
            option = body
        elif body.startswith("["):
            name, _, rest = body.partition("]")
            key = name[1:].strip().lower()
            if key in keywords:
                raise InputError(path, f"keyword [{name[1:].strip()}] appears twice")
            keywords[key] = rest.strip()
    if option is None:
        raise InputError(path, "no option line ('# HZ S RI R 50'): not a Touchstone file")
    return option, keywords


def _check_version2_keywords(path, keywords):
    """Touchstone 2.0 keywords this reader needs: two ports, a frequency count, [End]."""
    if keywords.get("version") != "2.0":
        raise InputError(path, f"[Version] is '{keywords.get('version')}', expected 2.0")
    if keywords.get("number of ports") != "2":
        raise InputError(path, f"[Number of Ports] is '{keywords.get('number of ports')}', expected 2")
    try:
        n_freq = int(keywords.get("number of frequencies", ""))
    except ValueError:
        raise InputError(path, "[Number of Frequencies] is missing or not an integer") from None
    if "end" not in keywords:
        raise InputError(path, "no [End] keyword: the file is truncated")
    if "reference" in keywords:
        n_ref = len(keywords["reference"].split())
        if n_ref != 2:
            raise InputError(path, f"[Reference] line states {n_ref} impedances; a two-port needs 2 on that line")
    return n_freq


def stated_references_ohm(path, version, keywords):
    """Each port's reference as the file states it ([Reference]), or None where it states one R for all."""
    if version != "2.0" or "reference" not in keywords:
        return None
    try:
        return np.array([float(tok) for tok in keywords["reference"].split()])
    except ValueError:
        raise InputError(path, f"[Reference] '{keywords['reference']}' is not numeric") from None


def read_two_port(path, z0_expected_ohm=None):
    """A two-port skrf.Network from a Touchstone file, checked whole.

    z0_expected_ohm: the impedances the ports must have (e.g. (50, 2000)). When given, the file must state
    a reference for each port ([Reference], Touchstone 2.0) and they must equal these.
    """
    path = str(path)
    text = read_text(path)
    option, keywords = _keywords(path, text)
    version = "2.0" if "version" in keywords else "1.0"
    n_freq = _check_version2_keywords(path, keywords) if version == "2.0" else None
    stated_ohm = stated_references_ohm(path, version, keywords)

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")  # checked below, with the file named
            touchstone = skrf.io.touchstone.Touchstone(path)
            ntwk = skrf.Network(path)
    except Exception as err:  # scikit-rf raises many kinds on a malformed file
        raise InputError(path, f"not a readable Touchstone file: {type(err).__name__}: {err}") from None

    if touchstone.parameter != "s":
        raise InputError(path, f"holds {touchstone.parameter.upper()} parameters; expected S")
    if ntwk.nports != 2:
        raise InputError(path, f"holds {ntwk.nports} ports; expected 2")
    f_hz = ntwk.f
    if n_freq is not None and len(f_hz) != n_freq:
        raise InputError(path, f"[Number of Frequencies] is {n_freq} but {len(f_hz)} data lines were read")
    if len(f_hz) < 1:
        raise InputError(path, "no network data")
    if not np.all(np.isfinite(f_hz)) or np.any(f_hz <= 0):
        raise InputError(path, "a frequency is not a positive finite number")
    if np.any(np.diff(f_hz) <= 0):
        bad = int(np.argmax(np.diff(f_hz) <= 0)) + 1
        raise InputError(path, f"frequencies do not increase at data line {bad + 1} ({f_hz[bad]:.6g} Hz)")
    if not np.all(np.isfinite(ntwk.s)):
        raise InputError(path, "an S-parameter is not a finite number")

    if stated_ohm is not None and not np.allclose(ntwk.z0[0].real, stated_ohm, rtol=Z0_RTOL, atol=0):
        raise InputError(path, f"scikit-rf read port references {ntwk.z0[0].real} ohm, the file states {stated_ohm}")
    if z0_expected_ohm is not None:
        expected = np.asarray(z0_expected_ohm, dtype=float)
        if stated_ohm is None:
            raise InputError(
                path,
                f"states no per-port reference (Touchstone {version}, one R for all ports: '{option}'); "
                f"the ports must be {_ohms(expected)} ohm (read at one R, the gain is wrong)",
            )
        if not np.allclose(stated_ohm, expected, rtol=Z0_RTOL, atol=0):
            raise InputError(path, f"states port references {_ohms(stated_ohm)} ohm; expected {_ohms(expected)} ohm")
    return ntwk


def _ohms(z_ohm):
    return "/".join(f"{z:g}" for z in z_ohm)
