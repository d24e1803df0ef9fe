import numpy as np


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, written as time/value pairs, one pair per vector."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read waveform {path}: {error}") from error
    if table.shape[1] != 2 * len(names) or table.shape[0] < 2:
        raise ValueError(f"{path} holds {table.shape[1]} columns in {table.shape[0]} rows, "
                         f"expected {2 * len(names)} for {', '.join(names)}")
    columns = {"time": table[:, 0]}
    for index, name in enumerate(names):
        columns[name] = table[:, 2 * index + 1]
    # ngspice writes a breakpoint twice, so equal neighbours are allowed
    if np.any(np.diff(columns["time"]) < 0):
        raise ValueError(f"{path} has a time column that runs backwards")
    return columns


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as source:
            names = source.readline().split()
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read table {path}: {error}") from error
    if "time" not in names or table.shape[1] != len(names) or table.shape[0] < 2:
        raise ValueError(f"{path} holds {table.shape[1]} columns in {table.shape[0]} rows "
                         f"under {len(names)} names")
    columns = dict(zip(names, table.T))
    if np.any(np.diff(columns["time"]) < 0):
        raise ValueError(f"{path} has a time column that runs backwards")
    return columns


def crossings(time, value, threshold, edge):
    """Times at which value crosses threshold, interpolated, for edge 'rise' or 'fall'."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge is 'rise' or 'fall', not {edge!r}")
    above = value > threshold
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, at):
    return np.interp(at, time, value)
