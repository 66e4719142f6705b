"""First row after power-up against a settled row: the two columns of benches/wake_powerup.sp share
one run and one sequencer, which latches the powered-up column's code. The settled column's code is
that code moved by the sequencer's clock edges between the two pwm edges, since the sequencer samples
pwm on its clock's rising edges and both rows count from the same edge."""

import numpy as np

import column
import wake
import waveform

LSB = 1e-6  # one count of the 1 MHz clock
ROW = 0
EDGES = ["time", "pwm_d", "pwm_d_s", "clk", "ramp_pre", f"sel{ROW}"]
CODES = ["time", "code_valid", "pd_n"] + [f"code{bit}" for bit in range(8)] + [f"row{bit}" for bit in range(4)]


def first_high(time, signal, level, after, before):
    """The first time point in (after, before) at which signal is at or above level, the signal
    being below level at after: the sample on which a bridge reading signal sees it high."""
    if np.interp(after, time, signal) >= level:
        raise waveform.WaveError(f"the signal is already high at {after * 1e6:.3f} us")
    hits = np.nonzero((time > after) & (time < before) & (signal >= level))[0]
    if len(hits) == 0:
        raise waveform.WaveError(f"the signal never rises between {after * 1e6:.3f} and {before * 1e6:.3f} us")
    return time[hits[0]]


def sample_edges(time, clock, level):
    """The time points on which the clock is first seen at or above level after being below."""
    above = clock >= level
    return time[1:][~above[:-1] & above[1:]]


def edges(data):
    """Crossings of both columns from the count start, and the clock edges between their pwm edges."""
    waveform.require(data, EDGES, "wake_powerup edge")
    time = data["time"]
    level = float(np.max(data[f"sel{ROW}"])) / 2
    count, end = wake.count_window(data, ROW, level)
    first = first_high(time, data["pwm_d"], level, count, end)
    settled = first_high(time, data["pwm_d_s"], level, count, end)
    clocks = sample_edges(time, data["clk"], level)
    between = int(np.count_nonzero((clocks > min(first, settled)) & (clocks <= max(first, settled))))
    return {
        "cross_first_us": (first - count) * 1e6,
        "cross_settled_us": (settled - count) * 1e6,
        "first_row_err_signed_lsb": (first - settled) / LSB,
        "code_shift": between if settled > first else -between,
    }


def first_code(data):
    """The sequencer's code for row 0, the first that it latches."""
    waveform.require(data, CODES, "wake_powerup")
    high = float(np.max(data["pd_n"]))
    valid = waveform.rising(data["time"], data["code_valid"], high / 2)
    if len(valid) == 0:
        raise waveform.WaveError("no code_valid pulse")
    moment = valid[:1] + 0.5e-6
    row = column.bus(data, "row", 4, moment, high)[0]
    if row != ROW:
        raise waveform.WaveError(f"the first code came from row {row}, not {ROW}")
    return int(column.bus(data, "code", 8, moment, high)[0])


def measure(codes, edge_data):
    code = first_code(codes)
    figures = edges(edge_data)
    settled = code + figures.pop("code_shift")
    return {
        "code_err_lsb": abs(code - settled),
        "code_first": code,
        "code_settled": settled,
        "first_row_err_lsb": abs(figures["first_row_err_signed_lsb"]),
    } | figures


def measure_run(data):
    return measure(data, waveform.read(waveform.folder() / "wake_powerup_edges.txt"))


if __name__ == "__main__":
    waveform.main(measure_run, "wake_powerup.txt")
