import math


class MeasureError(Exception):
    pass


# WAVEFORMS

def check_waveform(times, values, name):
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError(f"{name} needs at least two points with one value each")
    for index, (time, value) in enumerate(zip(times, values)):
        if not (math.isfinite(time) and math.isfinite(value)):
            raise MeasureError(f"{name} holds {value} at point {index} ({time} s), not a finite number")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"time of {name} does not rise at every point")


def crossing(times, values, level, rising, after=0.0, name="the waveform"):
    check_waveform(times, values, name)
    sense = "rises" if rising else "falls"
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        before, now = values[index - 1], values[index]
        crossed = before < level <= now if rising else before > level >= now
        if crossed:
            start = max(times[index - 1], after)
            fraction = (level - before) / (now - before)
            time = times[index - 1] + fraction * (times[index] - times[index - 1])
            return max(time, start)
    raise MeasureError(f"{name} never {sense} through {level:.4g} after {after * 1e9:.3f} ns")


def delay(times, cause, effect, cause_level, effect_level, cause_rising, effect_rising, after=0.0):
    start = crossing(times, cause, cause_level, cause_rising, after, "the input")
    end = crossing(times, effect, effect_level, effect_rising, start, "the output")
    return end - start


def sample(times, values, time, name="the waveform"):
    check_waveform(times, values, name)
    if not times[0] <= time <= times[-1]:
        raise MeasureError(f"{name} holds no value at {time} s")
    for index in range(1, len(times)):
        if times[index] >= time:
            start, end = times[index - 1], times[index]
            weight = (time - start) / (end - start)
            return values[index - 1] + weight * (values[index] - values[index - 1])
    raise MeasureError(f"{name} holds no value at {time} s")


# EDGES
# A linear ramp whose 10 to 90 % time is the Liberty transition, as the
# kit's library states its slew thresholds.

def ramp_length(transition, lower=10.0, upper=90.0, derate=1.0):
    if not (0 <= lower < upper <= 100) or transition <= 0 or derate <= 0:
        raise MeasureError(f"no ramp for transition {transition} between {lower} and {upper} %")
    return transition * derate * 100.0 / (upper - lower)
