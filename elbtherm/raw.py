"""ngspice raw files, read through spicelib."""

from pathlib import Path

import numpy as np
from spicelib import RawRead


class RawFileError(RuntimeError):
    pass


def read_raw(path, names=None):
    """The traces of a transient raw file as {lower-case name: array}, with 'time' first."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    try:
        raw = RawRead(path, verbose=False, dialect="ngspice")
        traces = {name.lower(): np.asarray(raw.get_trace(name).get_wave(), dtype=float) for name in raw.get_trace_names()}
    except Exception as error:
        raise RawFileError(f"{path}: not a readable ngspice raw file ({error})") from None

    time = traces.get("time")
    if time is None or time.size < 2:
        raise RawFileError(f"{path}: no transient time axis")
    time = np.abs(time)  # ngspice flags some points by their sign
    if np.any(np.diff(time) < 0):
        raise RawFileError(f"{path}: time axis is not monotonic")
    traces["time"] = time

    for name, wave in traces.items():
        if wave.size != time.size or not np.all(np.isfinite(wave)):
            raise RawFileError(f"{path}: trace {name} is cut short or holds non-numbers")
    missing = [name for name in (names or []) if name.lower() not in traces]
    if missing:
        raise RawFileError(f"{path}: no trace {', '.join(missing)}")
    return traces
