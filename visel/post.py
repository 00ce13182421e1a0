"""Shared entry for the benches' post scripts: the run folder, the corner's supply, and a clean failure."""

import os
import sys
from pathlib import Path

from . import raw
from .measure import MeasureError


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    if not Path(folder).is_dir():
        raise MeasureError(f"SIGNOFF_DIR {folder} is no folder")
    return Path(folder)


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    try:
        vdd = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"SIGNOFF_VDD is not a number: {value!r}") from None
    if not 1.0 < vdd < 2.5:
        raise MeasureError(f"SIGNOFF_VDD of {vdd} V is outside this channel's range")
    return vdd


def vector(plot, name):
    for key, values in plot.items():
        if key.lower() == name.lower():
            return values.real
    raise MeasureError(f"the raw file holds no vector {name}")


def main(figures):
    """Print each figure as 'name = value'; any failure exits 1 with its reason and prints no figure."""
    try:
        values = figures()
    except (MeasureError, raw.RawError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
