import numpy as np

from tahbias.checks import series
from tahbias.errors import MeasurementError

VSS = "0"

# terminals of every sg13_lv device; VSS is the ground node
LV_DEVICES = {
    "input inverter": ["v(en)", "v(xdut.xpd_sw.enb)", "v(vlogic)", VSS],
    "enable inverter": ["v(xdut.xpd_sw.enb)", "v(xdut.xpd_sw.en_lv)", "v(vlogic)", VSS],
    "pass gate inverter": ["v(xdut.xpd_sw.en_lv)", "v(xdut.xpd_sw.pd_lv)", "v(vlogic)", VSS],
    "clamp gate inverter": ["v(xdut.xpd_sw.pd_lv)", "v(xdut.xpd_sw.pdb)", "v(vlogic)", VSS],
    "clamp gate nor": ["v(xdut.xpd_sw.en_lv)", "v(xdut.xpd_sw.pdb)", "v(xdut.xpd_sw.nor1)",
                       "v(xdut.xpd_sw.cl_lv)", "v(vlogic)", VSS],
    "node a pass": ["v(xdut.avep)", "v(xdut.xpd_sw.pd_lv)", "v(xdut.nodea)"],
    "reference clamp": ["v(xdut.ref)", "v(xdut.xpd_sw.cl_lv)", VSS],
    "node a precharge": ["v(vlogic)", "v(xdut.xpd_sw.cl_lv)", "v(xdut.nodea)", VSS],
    "detector switch": ["v(xdut.dete)", "v(xdut.xpd_sw.en_lv)", VSS],
    "mirror diode": ["v(xdut.xbias_gen.p)", "v(xdut.vddb)"],
    "mirror output": ["v(xdut.xbias_gen.q)", "v(xdut.xbias_gen.p)", "v(xdut.vddb)"],
}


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


def device_spread(data, devices):
    """Largest voltage between two terminals of any one device, and that device's name."""
    if not devices:
        raise MeasurementError("no devices given")
    worst = (-np.inf, None)
    for name, nets in devices.items():
        named = [net for net in nets if net != VSS]
        if not named:
            raise MeasurementError(f"device {name} has no named terminal")
        missing = [net for net in named if net not in data]
        if missing:
            raise MeasurementError(f"device {name}: no record of {', '.join(missing)}")
        rows = [data[net] for net in named]
        if VSS in nets:
            rows.append(np.zeros_like(rows[0]))
        terminals = np.vstack(rows)
        spread = float(np.max(terminals.max(axis=0) - terminals.min(axis=0)))
        worst = max(worst, (spread, name), key=lambda pair: pair[0])
    return worst


def reverse_veb_max(data, pairs):
    """Largest emitter-minus-base voltage over (emitter, base) pairs of named nets."""
    if not pairs:
        raise MeasurementError("no junctions given")
    return max(float(np.max(data[emitter] - data[base])) for emitter, base in pairs)
