# ==============================================================================
# waves.py    binary raw waveform files, for tests
# ==============================================================================

import numpy as np
from spicelib import RawWrite, Trace

TYPES = {"double": float, "complex": complex}


def _save(path, plot, axis, traces, kind):
    # Points are interleaved and values are doubles (pairs of them when
    # complex), as ngspice writes them. RawWrite fails on an AC plot that is
    # not given its plot name.
    raw = RawWrite(plot_name=plot, fastacces=False, encoding="utf_8")
    raw.add_trace(Trace(axis[0], np.asarray(axis[1], dtype=TYPES[kind]), numerical_type=kind))
    for name, values in traces.items():
        raw.add_trace(Trace(name, np.asarray(values, dtype=TYPES[kind]), numerical_type=kind))
    raw.save(path)

    # RawWrite names LTspice as the writer, which the reader warns about
    path.write_bytes(path.read_bytes().replace(b"Linear Technology Corporation LTspice XVII", b"ngspice-45", 1))
    return path


def write_transient(path, time, traces):
    """Transient plot: time, then the traces of a name-to-values mapping."""
    return _save(path, "Transient Analysis", ("time", time), traces, "double")


def write_ac(path, frequency, traces):
    """AC plot: the frequency as complex numbers, then complex traces."""
    return _save(path, "AC Analysis", ("frequency", frequency), traces, "complex")


def truncate(path, count=12):
    """The same file with its last count bytes cut off."""
    path.write_bytes(path.read_bytes()[:-count])
    return path
