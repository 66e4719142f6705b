"""Streak of the scene bench: the darkest pixel's crossing after bright rows against after mid-light rows."""

import numpy as np

import column
import waveform

FULL_SCALE = 256e-6
HISTORIES = ("bright", "mid")  # the shift is bright minus mid
NAMES = ["time", "ramp_pre", "sel3"] + [f"{kind}_{history}" for history in HISTORIES for kind in ("pwm", "ramp")]


def row_span(time, sel):
    """Start and end of the one pulse of sel."""
    high = float(np.max(sel))
    starts = waveform.rising(time, sel, high / 2)
    stops = waveform.rising(time, -sel, -high / 2)
    if len(starts) != 1 or len(stops) != 1 or stops[0] <= starts[0]:
        raise waveform.WaveError(f"sel3 has {len(starts)} rising and {len(stops)} falling edges, not one row")
    return starts[0], stops[0]


def count_start(time, ramp_pre, start, stop):
    """The falling edge of ramp_pre inside the row."""
    high = float(np.max(ramp_pre))
    falls = waveform.rising(time, -ramp_pre, -high / 2)
    falls = falls[(falls > start) & (falls < stop)]
    if len(falls) != 1:
        raise waveform.WaveError(f"ramp_pre falls {len(falls)} times in row 3, not once")
    return falls[0]


def crossing(time, pwm, count, stop, history):
    """pwm's first rise through half its swing after the count start, interpolated between the simulator's points."""
    swing = float(np.max(pwm))
    if swing < 0.5:
        raise waveform.WaveError(f"pwm_{history} never rises")
    if waveform.value_at(time, pwm, count) > swing / 2:
        raise waveform.WaveError(f"pwm_{history} is high at row 3's count start")
    edges = waveform.rising(time, pwm, swing / 2)
    edges = edges[(edges > count) & (edges < stop)]
    if len(edges) == 0:
        raise waveform.WaveError(f"pwm_{history} does not rise in row 3's count")
    return edges[0] - count


def measure(data):
    waveform.require(data, NAMES, "scene")
    time = data["time"]
    start, stop = row_span(time, data["sel3"])
    count = count_start(time, data["ramp_pre"], start, stop)

    figures = {}
    cross, slope = {}, {}
    for history in HISTORIES:
        cross[history] = crossing(time, data[f"pwm_{history}"], count, stop, history)
        try:
            (top_time, top), (bottom_time, bottom) = column.count_span(time, data[f"ramp_{history}"], start, stop)
        except waveform.WaveError as error:
            raise waveform.WaveError(f"ramp_{history}: {error}") from None
        slope[history] = (top - bottom) / (bottom_time - top_time)

    figures["streak_pct_fs"] = 100 * (cross["bright"] - cross["mid"]) / FULL_SCALE
    figures |= {f"t_cross_{history}_us": cross[history] * 1e6 for history in HISTORIES}
    figures |= {f"ramp_slope_{history}_v_per_s": slope[history] for history in HISTORIES}
    figures["ramp_slope_shift_pct"] = 100 * (slope["bright"] / slope["mid"] - 1)
    return figures


if __name__ == "__main__":
    waveform.main(measure, "scene.txt")
