"""Seeded threshold mismatch for subcircuit copies"""

import os
import re

import numpy as np

from spicerun import corner_table

# BSIM-CMG's delvtrand lowers |Vt| by its value on both device types: +15 mV gave a threshold
# 15.0 mV lower on an nmos_rvt and a pmos_rvt (nfin=2, 1 uA at |Vds| = 50 mV, tt).
DEVICE = re.compile(r"^N\S*$", re.I)
PARAMETER = re.compile(r"^[a-z_]\w*=\S+$", re.I)
MULTIPLIER = re.compile(r"^[1-9]\d*$")
NODES = 4


class MismatchError(ValueError):
    pass


def mismatch_settings(corner=None):
    """sigma_vt (V) and the seed count: signoff's settings in a signoff run, else the corner's table."""
    sigma, seeds = os.environ.get("SIGNOFF_SIGMA_VT"), os.environ.get("SIGNOFF_MISMATCH_SEEDS")
    if sigma is None or seeds is None:
        if corner is None:
            raise MismatchError("no signoff mismatch settings and no corner")
        params = corner_table(corner)["params"]
        sigma, seeds = params.get("sigma_vt"), params.get("mismatch_seeds")
    try:
        sigma, count = float(sigma), int(seeds)
    except (TypeError, ValueError):
        raise MismatchError(f"mismatch settings sigma_vt={sigma!r}, seeds={seeds!r} are not numbers") from None
    if not sigma > 0 or count < 1:
        raise MismatchError(f"sigma_vt={sigma} and seeds={count} must be positive")
    return sigma, count


def device_line(line):
    """True for a transistor line; raises on a transistor line that can't take a parameter."""
    code = line.split("$")[0].split(";")[0].split()
    if not code or not DEVICE.match(code[0]):
        return False
    if len(code) < NODES + 2 or "=" in "".join(code[1:NODES + 2]):
        raise MismatchError(f"transistor line without four nodes and a model: {line.strip()!r}")
    if any(not PARAMETER.match(word) for word in code[NODES + 2:]):
        raise MismatchError(f"transistor line with a garbled parameter: {line.strip()!r}")
    if any(word.lower().startswith("delvtrand=") for word in code):
        raise MismatchError(f"transistor line already has delvtrand: {line.strip()!r}")
    multiplier(line)
    return True


def multiplier(line):
    """The line's m, 1 without one; raises on an m that is not a whole number of devices."""
    values = [word.split("=", 1)[1] for word in line.split("$")[0].split(";")[0].split()[NODES + 2:]
              if word.lower().startswith("m=")]
    if len(values) > 1:
        raise MismatchError(f"transistor line with more than one m: {line.strip()!r}")
    if not values:
        return 1
    if not MULTIPLIER.match(values[0]):
        raise MismatchError(f"transistor line whose m is not a positive whole number: {line.strip()!r}")
    return int(values[0])


def seeded(text, seed, sigma_vt):
    """The text with delvtrand=<draw> on every transistor line, drawn in line order from default_rng(seed).

    A line with m = n stands for n devices in parallel, whose thresholds average, so its draw has a
    sigma of sigma_vt / sqrt(n).
    """
    lines = text.split("\n")
    for line in lines:
        if line.lstrip().startswith("+"):
            raise MismatchError("continuation lines are not supported in a seeded subcircuit")
    devices = [number for number, line in enumerate(lines) if device_line(line)]
    if not devices:
        raise MismatchError("no transistor in the text")
    spreads = np.array([sigma_vt / np.sqrt(multiplier(lines[number])) for number in devices])
    draws = np.random.default_rng(seed).normal(0.0, 1.0, len(devices)) * spreads
    for number, draw in zip(devices, draws):
        code, _, comment = lines[number].partition("$")
        lines[number] = f"{code.rstrip()} delvtrand={draw:.6e}" + (f" ${comment}" if comment else "")
    return "\n".join(lines)


def subckt(text, name):
    """The .subckt ... .ends block of one subcircuit."""
    lines = text.split("\n")
    starts = [number for number, line in enumerate(lines)
              if line.split()[:2] and [word.lower() for word in line.split()[:2]] == [".subckt", name.lower()]]
    if len(starts) != 1:
        raise MismatchError(f"{len(starts)} definitions of subcircuit {name}")
    for number in range(starts[0] + 1, len(lines)):
        words = lines[number].split()
        if words and words[0].lower() == ".subckt":
            raise MismatchError(f"subcircuit {name} holds another definition")
        if words and words[0].lower() == ".ends":
            return "\n".join(lines[starts[0]:number + 1])
    raise MismatchError(f"subcircuit {name} has no .ends")


def seeded_subckt(text, name, seed, sigma_vt, new_name):
    """A seeded copy of subcircuit `name` from a cell text, renamed to `new_name`."""
    block = subckt(text, name).split("\n")
    words = block[0].split()
    block[0] = " ".join([words[0], new_name, *words[2:]])
    block[-1] = f".ends {new_name}"
    return seeded("\n".join(block), seed, sigma_vt)
