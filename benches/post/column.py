"""Codes of the column bench, from the sequencer's code outputs at each code_valid pulse."""

import numpy as np

import waveform

ROWS = 9  # row 0 overlit, rows 1 to 8 the eight levels, darkest first


def bus(wave_data, prefix, width, moments, high):
    value = np.zeros(len(moments), dtype=int)
    for bit in range(width):
        level = waveform.value_at(wave_data["time"], wave_data[f"{prefix}{bit}"], moments)
        value += (level > high / 2).astype(int) << bit
    return value


def measure(data):
    for name in ["time", "code_valid", "vdda", "i_vdda", "sel1", "sel2"] + [f"code{bit}" for bit in range(8)] + [f"row{bit}" for bit in range(4)]:
        if name not in data:
            raise waveform.WaveError(f"the column waveforms lack {name}")
    time, high = data["time"], float(np.max(data["code_valid"]))
    if high < 0.5:
        raise waveform.WaveError("code_valid never rises")

    # codes, half a clock after each code_valid edge
    edges = waveform.rising(time, data["code_valid"], high / 2)
    if len(edges) < ROWS:
        raise waveform.WaveError(f"{len(edges)} code_valid pulses, {ROWS} expected")
    moments = edges[:ROWS] + 0.5e-6
    codes = bus(data, "code", 8, moments, high)
    rows = bus(data, "row", 4, moments, high)
    if list(rows) != list(range(ROWS)):
        raise waveform.WaveError(f"codes came from rows {list(rows)}, not 0 to {ROWS - 1}")

    # power over row 1
    start = waveform.rising(time, data["sel1"], high / 2)
    stop = waveform.rising(time, data["sel2"], high / 2)
    if len(start) == 0 or len(stop) == 0 or stop[0] <= start[0]:
        raise waveform.WaveError("row 1 has no start and end in sel1 and sel2")
    window = (time >= start[0]) & (time <= stop[0])
    power = -np.trapezoid(data["vdda"][window] * data["i_vdda"][window], time[window]) / (stop[0] - start[0])

    figures = {"code_overlight": codes[0]}
    figures |= {f"code_{level}": codes[level] for level in range(1, ROWS)}
    figures["min_step_codes"] = int(np.min(codes[1:-1] - codes[2:]))
    figures["p_active_uw"] = power * 1e6
    return figures


if __name__ == "__main__":
    waveform.main(measure, "column.txt")
