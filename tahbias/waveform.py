from collections import namedtuple

import numpy as np

from tahbias.checks import series
from tahbias.errors import MeasurementError

VSS = "0"

# terminals of every sg13_lv device; VSS is the ground node
LV_DEVICES = {
    "input inverter": ["v(en)", "v(xdut.xpd_sw.enb)", "v(vlogic)", VSS],
    "EN pull-down": ["v(en)", "v(vlogic)", VSS],
    "enable inverter": ["v(xdut.xpd_sw.enb)", "v(xdut.xpd_sw.en_lv)", "v(vlogic)", VSS],
    "pass gate inverter": ["v(xdut.xpd_sw.enb)", "v(xdut.xpd_sw.pdb)", "v(vlogic)", VSS],
    "pass gate driver": ["v(xdut.xpd_sw.pd_lv)", "v(xdut.xpd_sw.pdb)", "v(vlogic)"],
    "precharge gate nor": ["v(xdut.xpd_sw.en_lv)", "v(xdut.xpd_sw.pdb)", "v(xdut.xpd_sw.nor1)",
                           "v(xdut.xpd_sw.cl_lv)", "v(vlogic)", VSS],
    "node a pass": ["v(xdut.avep)", "v(xdut.xpd_sw.pd_lv)", "v(xdut.nodea)"],
    "reference clamp": ["v(xdut.ref)", "v(xdut.xpd_sw.enb)", VSS],
    "detector switch gate": ["v(xdut.xpd_sw.dgate)", "v(xdut.xpd_sw.enb)", "v(vlogic)", VSS],
    "detector switch": ["v(xdut.dete)", "v(xdut.xpd_sw.dgate)", VSS],
    "mirror diode": ["v(xdut.xbias_gen.p)", "v(xdut.vddb)"],
    "mirror output": ["v(xdut.xbias_gen.q)", "v(xdut.xbias_gen.p)", "v(xdut.vddb)"],
    "driver branch": ["v(xdut.dbias)", "v(xdut.xbias_gen.p)", "v(xdut.vddb)"],
}

# an HBT: collector and emitter nets, and how its emitter current is read. current lists
# (plus, minus, ohms) resistors whose mean current flows in share devices; None counts the
# device as conducting at every point. Diode-connected devices (vb, the divider diodes) are left
# out, since their vce is their vbe.
Hbt = namedtuple("Hbt", "collector emitter current share")

OUTPUT_EMITTERS = [(f"v(xdut.xout_pair.e{k})", VSS, 200.0) for k in range(16)]

# nominal resistances: the current only decides whether a device counts
HBT_DEVICES = {
    "driver": Hbt("v(xdut.dcol)", "v(xdut.xdrv.e)", [("v(xdut.xdrv.e)", "v(xdut.xdrv.e2)", 5.0)], 1),
    "driver mirror": Hbt("v(xdut.dbias)", "v(xdut.xdrv.eb)", [("v(xdut.xdrv.eb)", VSS, 1060.0)], 1),
    "output top": Hbt("v(xdut.col)", "v(xdut.xout_pair.mid)", OUTPUT_EMITTERS, 1),
    **{f"output bottom {k}": Hbt("v(xdut.xout_pair.mid)", net, [(net, VSS, 200.0)], 1)
       for k, (net, _, _) in enumerate(OUTPUT_EMITTERS)},
    "mirror reference": Hbt("v(xdut.ref)", "v(xdut.xout_pair.eref)", [("v(xdut.xout_pair.eref)", VSS, 200.0)], 1),
    "swing clamp": Hbt("v(xdut.ref)", VSS, None, 1),
    "detector law": Hbt("v(xdut.xbias_gen.dc)", "v(xdut.xbias_gen.ed)",
                        [("v(xdut.xbias_gen.ed)", "v(xdut.xbias_gen.eb)", 564.0)], 12),
    "detector threshold": Hbt("v(xdut.xbias_gen.dc)", "v(xdut.xbias_gen.et)",
                              [("v(xdut.xbias_gen.et)", "v(xdut.dete)", 100.0)], 6),
}


def hbt_nets(devices):
    """Every net that conducting_vce reads for these devices."""
    nets = set()
    for device in devices.values():
        nets.update([device.collector, device.emitter])
        for plus, minus, _ in device.current or []:
            nets.update([plus, minus])
    return sorted(nets - {VSS})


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

    def net(name):
        return 0.0 if name == VSS else data[name]

    return max(float(np.max(net(emitter) - net(base))) for emitter, base in pairs)


# a device counts as conducting once its emitter current passes a share of its own peak in the
# record, capped at 0.1 mA (3% of the 3.5 mA that the kit rates one npn13G2 emitter for), so that
# the detector devices (tens of microamperes) count too; never below 1 uA, which is more than the
# whole chain leaks in power-down at 125 C
CONDUCTING_SHARE = 0.05
CONDUCTING_CAP = 1e-4
CONDUCTING_FLOOR = 1e-6


def conducting_threshold(peak):
    """Emitter current above which a device whose largest current in the record is peak counts
    as conducting."""
    return min(CONDUCTING_CAP, max(CONDUCTING_FLOOR, CONDUCTING_SHARE * peak))


def conducting_vce(data, devices, threshold=None):
    """Largest collector-emitter voltage of each device over the points where its emitter current
    exceeds threshold (by default conducting_threshold of its own peak), as {name: (volts, time)};
    a device that never conducts maps to None."""
    if not devices:
        raise MeasurementError("no devices given")
    missing = [net for net in hbt_nets(devices) if net not in data]
    if missing:
        raise MeasurementError(f"no record of {', '.join(missing)}")
    time = data["time"]

    def net(name):
        return np.zeros_like(time) if name == VSS else data[name]

    result = {}
    for name, device in devices.items():
        vce = net(device.collector) - net(device.emitter)
        if device.current is None:
            on = np.ones(time.shape, dtype=bool)
        else:
            current = np.mean([(net(plus) - net(minus)) / ohms for plus, minus, ohms in device.current], axis=0)
            current = current / device.share
            limit = conducting_threshold(float(np.max(current))) if threshold is None else threshold
            on = current > limit
        if not np.any(on):
            result[name] = None
            continue
        index = int(np.argmax(np.where(on, vce, -np.inf)))
        result[name] = (float(vce[index]), float(time[index]))
    return result


def worst_conducting_vce(data, devices, threshold=None):
    """The largest conducting vce over all devices, as (volts, time, device name)."""
    found = [(value[0], value[1], name) for name, value in conducting_vce(data, devices, threshold).items()
             if value is not None]
    if not found:
        raise MeasurementError("no device conducts in the record")
    return max(found)


def group_name(device):
    """Figure name of a device group: 'output bottom 7' becomes 'output_bottom'."""
    words = [word for word in device.split() if not word.isdigit()]
    return "_".join(words)


def conducting_vce_by_group(data, devices, threshold=None):
    """Largest conducting vce of each group of devices (see group_name), leaving out groups
    that never conduct."""
    groups = {}
    for name, value in conducting_vce(data, devices, threshold).items():
        if value is not None:
            group = group_name(name)
            groups[group] = max(groups.get(group, -np.inf), value[0])
    return groups
