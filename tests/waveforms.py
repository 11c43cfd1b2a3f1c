import numpy as np

EDGE_TIME = 40e-12


def ramp(time, initial, changes, width=EDGE_TIME):
    """Piecewise-linear levels: from initial, each (time, level) change as a ramp of the given
    width centred on its time."""
    points, levels = [time[0]], [initial]
    for at, level in changes:
        points += [at - width / 2, at + width / 2]
        levels += [levels[-1], level]
    points.append(time[-1])
    levels.append(levels[-1])
    return np.interp(time, points, levels)
