"""Codes of the column bench, from the sequencer's code outputs at each code_valid pulse."""

import numpy as np

import waveform

ROWS = 9  # row 0 overlit, rows 1 to 8 the eight levels, darkest first
RAMP_TOP, RAMP_BOTTOM = 0.55, 0.15  # the sink is saturated over this part of the count
SHORTEST_FALL = 10e-6  # a faster fall is the ramp's reset, not its count
EDGE_SETTLED = 10.5e-6  # into the row: the count has started and pwm's pulses of the reset are over
AZ_SKEW = 0.5e-6  # az's rise against sel1's, one clock edge
RESET_GUARD = 0.5e-6  # before the next row: the ramp's reset starts on the same clock edge as its sel

# vdda's blocks, each written by the deck as the current that it draws from vdda (i_<block>)
BLOCKS = ("mpol", "vbp_diode", "vbn_branch", "bias_logic", "wake_bias", "ramp_gen",
          "out_first", "out_second", "out_schmitt", "out_driver", "out_logic")
STAGES = tuple(block for block in BLOCKS if block.startswith("out_"))  # col_out's


def bus(wave_data, prefix, width, moments, high):
    value = np.zeros(len(moments), dtype=int)
    for bit in range(width):
        level = waveform.value_at(wave_data["time"], wave_data[f"{prefix}{bit}"], moments)
        value += (level > high / 2).astype(int) << bit
    return value


def count_span(time, ramp, start, stop):
    """Start and end of the ramp's fall through the part of RAMP_TOP to RAMP_BOTTOM that it reaches in
    the count of the row from start to stop, as (time, level) pairs.

    A ramp that stays above RAMP_BOTTOM to the row's end is measured down to the lowest level that it
    reaches, so that a slow ramp still gives its slope."""
    counting = (time > start + EDGE_SETTLED) & (time < stop - RESET_GUARD)
    moments, level = time[counting], ramp[counting]
    inside = (level <= RAMP_TOP) & (level >= RAMP_BOTTOM)
    if not np.any(inside):
        raise waveform.WaveError(f"the ramp never comes between {RAMP_TOP} V and {RAMP_BOTTOM} V in the count")
    first = int(np.argmax(inside))
    last = first + int(np.argmin(inside[first:])) - 1 if not np.all(inside[first:]) else len(level) - 1

    # each end at the window's edge where the ramp crosses it, else at its own top or lowest sample
    lowest = first + int(np.argmin(level[first:last + 1]))
    begin, end = (moments[first], level[first]), (moments[lowest], level[lowest])
    if first > 0 and level[first - 1] > RAMP_TOP:
        begin = (float(np.interp(RAMP_TOP, level[first - 1:first + 1][::-1], moments[first - 1:first + 1][::-1])), RAMP_TOP)
    if last + 1 < len(level) and level[last + 1] < RAMP_BOTTOM:
        end = (float(np.interp(RAMP_BOTTOM, level[last:last + 2][::-1], moments[last:last + 2][::-1])), RAMP_BOTTOM)
    if end[1] >= begin[1]:
        raise waveform.WaveError("the ramp does not fall in the count")
    if end[0] - begin[0] < SHORTEST_FALL:
        raise waveform.WaveError(f"the ramp passes between {RAMP_TOP} V and {RAMP_BOTTOM} V in under {SHORTEST_FALL * 1e6:g} us, which is no count")
    return begin, end


def ramp_slope(data, start, stop):
    """Rate of fall of the ramp over its count span in the row from start to stop, and the sink's mean current there."""
    time = data["time"]
    try:
        (top_time, top), (bottom_time, bottom) = count_span(time, data["ramp"], start, stop)
    except waveform.WaveError as error:
        raise waveform.WaveError(f"row 1: {error}") from None
    window = (time >= top_time) & (time <= bottom_time)
    sink = np.trapezoid(data["sink_ids"][window], time[window]) / (time[window][-1] - time[window][0])
    return (top - bottom) / (bottom_time - top_time), sink


def row_one(data):
    """Start and end of row 1, from sel1 and sel2."""
    time, high = data["time"], float(np.max(data["sel1"]))
    start = waveform.rising(time, data["sel1"], high / 2)
    stop = waveform.rising(time, data["sel2"], high / 2)
    if len(start) == 0 or len(stop) == 0 or stop[0] <= start[0]:
        raise waveform.WaveError("row 1 has no start and end in sel1 and sel2")
    return start[0], stop[0]


def row_mean(data, values):
    """Mean of values over row 1, the window of p_active_uw."""
    start, stop = row_one(data)
    window = (data["time"] >= start) & (data["time"] <= stop)
    return np.trapezoid(values[window], data["time"][window]) / (stop - start)


def power(data):
    """vdda's power in row 1 block by block, with what the blocks' DC terminal currents leave of the supply's own
    figure as the remainder; vddd and the ramp's reference apart, from their energies. Also col_out's stage
    currents while az is high."""
    waveform.require(data, ["time", "sel1", "sel2", "az", "vdda", "i_vdda", "e_vddd", "e_vref"]
                     + [f"i_{block}" for block in BLOCKS], "power")
    time, start, stop = data["time"], *row_one(data)
    figures = {f"p_{block}_uw": row_mean(data, data["vdda"] * data[f"i_{block}"]) * 1e6 for block in BLOCKS}
    figures["p_remainder_uw"] = -row_mean(data, data["vdda"] * data["i_vdda"]) * 1e6 - sum(figures.values())
    for supply in ("vddd", "vref"):
        energy = waveform.value_at(time, data[f"e_{supply}"], np.array([start, stop]))
        figures[f"p_{supply}_uw"] = (energy[1] - energy[0]) / (stop - start) * 1e6

    # az's pulse in row 1
    # az rises on the same clock edge as sel1, and either can reach the grid first.
    high = float(np.max(data["az"]))
    rises = waveform.rising(time, data["az"], high / 2)
    falls = waveform.rising(time, -data["az"], -high / 2)
    rises = rises[np.abs(rises - start) < AZ_SKEW]
    falls = falls[(falls > start) & (falls < stop)]
    if len(rises) != 1 or len(falls) != 1 or falls[0] <= rises[0]:
        raise waveform.WaveError(f"az rises {len(rises)} times at row 1's start and falls {len(falls)} times in row 1, not one pulse")
    pulse = (time >= rises[0]) & (time <= falls[0])
    for stage in STAGES:
        figures[f"i_{stage}_az_na"] = np.trapezoid(data[f"i_{stage}"][pulse], time[pulse]) / (falls[0] - rises[0]) * 1e9
    return figures


def least_step(level_codes):
    """Least drop of the code from one level to the next brighter, the levels darkest first; negative where a code rises."""
    level_codes = np.asarray(level_codes)
    if level_codes.ndim != 1 or level_codes.size < 2:
        raise waveform.WaveError(f"a step needs two codes or more in a row, not {level_codes.shape}")
    if not np.issubdtype(level_codes.dtype, np.integer):
        raise waveform.WaveError(f"codes must be integers, not {level_codes.dtype}")
    return int(np.min(level_codes[:-1] - level_codes[1:]))


def measure(data):
    waveform.require(data, ["time", "code_valid", "vdda", "i_vdda", "sel1", "sel2", "ramp", "sink_ids"] + [f"code{bit}" for bit in range(8)] + [f"row{bit}" for bit in range(4)], "column")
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

    # row 1: power, ramp slope and sink current
    start, stop = row_one(data)
    active = -row_mean(data, data["vdda"] * data["i_vdda"])
    slope, sink = ramp_slope(data, start, stop)

    figures = {"code_overlight": codes[0]}
    figures |= {f"code_{level}": codes[level] for level in range(1, ROWS)}
    figures["min_step_codes"] = least_step(codes[1:])
    figures["p_active_uw"] = active * 1e6
    figures["ramp_slope_v_per_s"] = slope
    figures["sink_na"] = sink * 1e9
    return figures


def pwm_edge(data):
    """10 to 90 % rise time of pwm's first edge in the count of the darkest of rows 1 to 8 that has one, where col
    moves slowest, and that row. A row whose pixel never crosses reads 255 and has no edge to time."""
    waveform.require(data, ["time", "pwm"] + [f"sel{row}" for row in range(1, ROWS)], "pwm edge")
    time, pwm = data["time"], data["pwm"]
    swing = float(np.max(pwm))
    low_crossings = waveform.rising(time, pwm, 0.1 * swing)
    high_crossings = waveform.rising(time, pwm, 0.9 * swing)
    for row in range(1, ROWS):
        sel = data[f"sel{row}"]
        high = float(np.max(sel))
        start = waveform.rising(time, sel, high / 2)
        stop = waveform.rising(time, -sel, -high / 2)
        if len(start) == 0 or len(stop) == 0 or stop[-1] <= start[0]:
            raise waveform.WaveError(f"row {row} has no start and end in sel{row}")
        stop = stop[stop > start[0]][0]
        low = low_crossings[(low_crossings > start[0] + EDGE_SETTLED) & (low_crossings < stop)]
        if len(low) == 0:
            continue
        rise = high_crossings[high_crossings > low[0]]
        if len(rise) == 0 or rise[0] > stop:
            raise waveform.WaveError(f"pwm's edge in row {row} never reaches 90 %")
        return (rise[0] - low[0]) * 1e9, row
    raise waveform.WaveError(f"pwm has no rising edge in the count of rows 1 to {ROWS - 1}")


def measure_run(data):
    figures = measure(data)
    figures["pwm_edge_ns"], figures["pwm_edge_row"] = pwm_edge(waveform.read(waveform.folder() / "pwm_edge.txt"))
    return figures | power(data)


if __name__ == "__main__":
    waveform.main(measure_run, "column.txt")
