"""Reader for ngspice wrdata tables: a time column before each vector."""

import os

import numpy as np


def load(path, columns, end):
    if not os.path.isfile(path):
        raise ValueError(f"{path} is missing")
    try:
        data = np.loadtxt(path)
    except ValueError as error:
        raise ValueError(f"{path} cannot be read: {error}") from error
    if data.ndim != 2 or data.shape[1] != 2 * len(columns) or data.shape[0] < 100:
        raise ValueError(f"{path} has shape {data.shape}, expected {2 * len(columns)} columns")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0) or time[-1] < end * 0.999:
        raise ValueError(f"{path} does not cover the run up to {end * 1e6:g} us")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(columns)}
