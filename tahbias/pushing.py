import math

from tahbias.checks import series
from tahbias.errors import MeasurementError
from tahbias.spectrum import tone


def tone_db(time, signal, frequency, start, span):
    return 20 * math.log10(abs(tone(time, signal, frequency, start=start, periods=math.floor(span * frequency + 1e-9))))


def supply_pushing(time, output, supply, frequency, step_at, fast_window=2e-9, settled_window=5e-9):
    """Output change in dB per 100 mV of a supply step at step_at: (fast, settled). The fast figure
    compares the tone 1 ns after the step with the fast_window before it, the settled one the last
    settled_window of the record with the settled_window before the step."""
    time, output = series(time, output)
    supply = series(time, supply)[1]
    if not time[0] <= step_at - settled_window or step_at + 1e-9 + fast_window > time[-1] - settled_window:
        raise MeasurementError(f"a supply step at {step_at:.3g} s leaves no room for the windows of the record")
    before = supply[time < step_at - 1e-9].mean()
    after = supply[time > time[-1] - settled_window].mean()
    step_mv = 1e3 * (after - before)
    if abs(step_mv) < 1.0:
        raise MeasurementError(f"the supply stepped by {step_mv:.3g} mV")
    fast = (tone_db(time, output, frequency, step_at + 1e-9, fast_window)
            - tone_db(time, output, frequency, step_at - fast_window, fast_window))
    settled = (tone_db(time, output, frequency, time[-1] - settled_window, settled_window)
               - tone_db(time, output, frequency, step_at - settled_window, settled_window))
    return 100 * fast / step_mv, 100 * settled / step_mv
