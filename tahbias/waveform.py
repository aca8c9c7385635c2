import numpy as np

from tahbias.checks import series
from tahbias.errors import MeasurementError

# nets of the enable input buffer, the only sg13_lv devices, besides VSS
LV_NETS = ["v(en)", "v(xdut.xpd_sw.enb_lv)", "v(xdut.xpd_sw.en_lv)", "v(vlogic)"]


def window_mean(time, signal, start, stop):
    """Mean of a sampled waveform from start to stop, weighted by the time steps."""
    time, signal = series(time, signal)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(
            f"window {start} to {stop} s lies outside the record {time[0]} to {time[-1]} s"
        )
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, signal)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([edges[0]], signal[inside], [edges[1]]))
    return float(np.sum(np.diff(t) * (v[1:] + v[:-1])) / 2 / (stop - start))


def net_spread(data, names):
    """Largest difference between any two of the named nets and VSS at any one time."""
    if not names:
        raise MeasurementError("no nets given")
    nets = np.vstack([data[name] for name in names] + [np.zeros_like(data[names[0]])])
    return float(np.max(nets.max(axis=0) - nets.min(axis=0)))


def reverse_veb_max(data, pairs):
    """Largest emitter-minus-base voltage over (emitter, base) pairs of named nets."""
    if not pairs:
        raise MeasurementError("no junctions given")
    return max(float(np.max(data[emitter] - data[base])) for emitter, base in pairs)
