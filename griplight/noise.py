import re
from pathlib import Path

from griplight.measure import Figure

VECTOR = re.compile(r"(\S.*?) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")
OUTPUT_TOTAL = "onoise_spectrum"
INPUT_TOTAL = "inoise_spectrum"
LEADING = 3
CLOSURE = 0.05


def read_noise_summary(path):
    """Every vector of a one-point noise analysis, as ngspice's 'print all' writes them."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        match = VECTOR.fullmatch(line.strip())
        if not match:
            raise ValueError(f"{path}: line {number} is not 'name = value': {line.strip()!r}")
        values[match[1].lower()] = float(match[2])
    for name in (OUTPUT_TOTAL, INPUT_TOTAL):
        if name not in values:
            raise ValueError(f"{path}: no {name}")
    return values


def device_shares(values):
    """Share of the output noise power made by each device.

    ngspice gives each device's total density and, under longer names, its parts (flicker, channel,
    gate). A name that another noise name extends with '_' is a total, and the parts are dropped.
    Independent sources add in power, so the shares must add up to one.
    """
    names = [name for name in values if name.startswith("onoise_") and name != OUTPUT_TOTAL]
    parts = {name for name in names for other in names if other != name and name.startswith(other + "_")}
    total = values[OUTPUT_TOTAL]
    if total <= 0:
        raise ValueError(f"output noise density {total:g} is not positive")
    shares = {name: (values[name] / total) ** 2 for name in names if name not in parts}
    if abs(sum(shares.values()) - 1) > CLOSURE:
        raise ValueError(f"device shares add up to {sum(shares.values()):.3f} of the output noise power, not 1")
    return shares


def device_label(name):
    """onoise_n.xtia.xrb.nr1 -> xtia_xrb: the instance path without the device letter and model."""
    path = name.removeprefix("onoise_").split(".")
    inner = path[1:-1] if len(path) > 2 else path
    return re.sub(r"\W", "_", "_".join(inner))


def noise_source_figures(values):
    leading = sorted(device_shares(values).items(), key=lambda item: item[1], reverse=True)[:LEADING]
    figures = [Figure("in_pa_rthz", values[INPUT_TOTAL] * 1e12)]
    figures += [Figure(f"share_{device_label(name)}_pct", 100 * share) for name, share in leading]
    return figures
