"""Reader for ngspice raw files (binary or ASCII, real or complex, several plots) on spicelib's RawRead."""

import logging
from pathlib import Path

import numpy as np
from spicelib import RawRead
from spicelib.raw.raw_classes import SpiceReadException

# RawRead logs a warning for files that it then reads correctly, and skips a plot whose header never reaches its
# data without saying so. The checks below report what matters as errors.
logging.getLogger("spicelib").setLevel(logging.ERROR)


class RawError(ValueError):
    pass


def read(path):
    """Return {plot name: {vector name: array}} for every plot in the file, in file order."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    if path.stat().st_size == 0:
        raise RawError(f"{path}: raw file is empty")
    try:
        file = RawRead(path, dialect="ngspice", verbose=False)
        plots = {}
        for plot in file.plots:
            names = plot.get_trace_names()
            plot.read_trace_data(names)
            vectors = {name: np.asarray(plot.get_trace(name).get_wave(0)) for name in names}
            name = plot.get_plot_name() or "plot"
            plots[name if name not in plots else f"{name} {len(plots)}"] = vectors
    except SpiceReadException as error:
        raise RawError(f"{path}: data cut short or header garbled ({error})") from None
    except (ValueError, IndexError) as error:
        raise RawError(f"{path}: a count or value is not a number ({error})") from None
    if not plots:
        raise RawError(f"{path}: no plot in raw file")
    for name, vectors in plots.items():
        if not all(np.all(np.isfinite(values)) for values in vectors.values()):
            raise RawError(f"{path}: plot {name} holds values that are not finite")
    return plots


def last_plot(path, kind=None):
    """The last plot, or the last whose name starts with kind (e.g. 'Transient', 'AC', 'Noise')."""
    plots = read(path)
    names = [name for name in plots if kind is None or name.lower().startswith(kind.lower())]
    if not names:
        raise RawError(f"{path}: no {kind} plot among {', '.join(plots)}")
    return plots[names[-1]]
