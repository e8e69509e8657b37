"""lusca-power model parameters"""

import math

CODES = list(range(-31, 32))

# splitter, pre-square pole, stack top, squarer, averaging op-amp
SCALARS = (
    "fs_hz",
    "ds",
    "fp_hz",
    "fa_hz",
    "a0_a",
    "a1",
    "a2_per_a",
    "a3_per_a2",
    "ga",
    "ca_per_a2",
    "r_ohm",
    "tau_s",
    "vos_v",
    "vdet_min_v",
    "vdet_max_v",
)


class ParamError(Exception):
    pass


def trim_key(code):
    return f"trim_{code}_a"


KEYS = SCALARS + tuple(trim_key(code) for code in CODES)


def check(params):
    """Every key once, finite, with positive poles, gain and time constant, a loss share between -1 and 1
    and an ordered range."""
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise ParamError(f"missing parameters: {', '.join(missing)}")
    extra = [key for key in params if key not in KEYS]
    if extra:
        raise ParamError(f"unknown parameters: {', '.join(extra)}")
    for key in KEYS:
        if not math.isfinite(params[key]):
            raise ParamError(f"{key} is not finite")
    for key in ("fs_hz", "fp_hz", "fa_hz", "r_ohm", "tau_s"):
        if params[key] <= 0:
            raise ParamError(f"{key} must be positive")
    if not -1 < params["ds"] < 1:
        raise ParamError("ds must lie between -1 and 1")
    if params["vdet_min_v"] >= params["vdet_max_v"]:
        raise ParamError("vdet_min_v must lie below vdet_max_v")
    return params


def write(path, params, title):
    """Write one 'name value' line per parameter under a comment title."""
    check(params)
    lines = [f"# {title}"]
    lines += [f"{key} {params[key]:.12e}" for key in KEYS]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read(path):
    """Read and check a parameter file; comments start with '#'."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ParamError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise ParamError(f"{path} is not a text file")
    params = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2:
            raise ParamError(f"{path}:{number}: expected 'name value'")
        key, word = words
        if key in params:
            raise ParamError(f"{path}:{number}: {key} given twice")
        try:
            params[key] = float(word)
        except ValueError:
            raise ParamError(f"{path}:{number}: {key} has no number")
    return check(params)
