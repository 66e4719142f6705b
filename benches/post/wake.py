"""Wake-up figures: the bias 5 us after release against its late value, and the first row against the third in codes and in crossing time."""

import numpy as np

import column
import waveform

SETTLE = 5e-6      # release to row 0
AHEAD = 20e-9      # before row 0's own edges
RESET_SAMPLE = 8e-6  # into row 2, before its reset opens at 9 us
RAMP_SAMPLE = 0.3  # vbn and its diode are read as the ramp falls through this level
LSB = 1e-6         # one count of the 1 MHz clock
FIRST, SETTLED = 0, 2  # rows compared

DIODES = ("vbp_diode", "vbn_diode")  # col_bias's mirror diodes, each a unit of M_pol or of the ramp sink
NAMES = ["time", "code_valid", "pd_n", "sel2", "vbp", "vbn", "ramp"] + [f"{device}_{part}" for device in DIODES for part in ("gm", "ids", "vds", "vdss")]


def saturated(data, device, moment):
    vds, vdss = (waveform.value_at(data["time"], data[f"{device}_{part}"], moment) for part in ("vds", "vdss"))
    if vds <= vdss:
        raise waveform.WaveError(f"{device} is out of saturation when its gm/I is taken (vds {vds:.3f} V, vdsat {vdss:.3f} V)")


def gm_over_i(data, device, moment):
    return waveform.value_at(data["time"], data[f"{device}_gm"], moment) / waveform.value_at(data["time"], data[f"{device}_ids"], moment)


def measure(data):
    waveform.require(data, NAMES + [f"code{bit}" for bit in range(8)] + [f"row{bit}" for bit in range(4)], "wake")
    time, high = data["time"], float(np.max(data["pd_n"]))

    # moments
    release = waveform.rising(time, data["pd_n"], high / 2)
    row2 = waveform.rising(time, data["sel2"], high / 2)
    if len(release) == 0 or len(row2) == 0:
        raise waveform.WaveError("no release on pd_n or no row 2 on sel2")

    # Row 0 starts exactly 5 us after release, and its own edges kick vbp and vbn through the
    # mirror devices' gate-drain capacitance as every row's do. The wake-up state is read just ahead
    # of them, on the last sample before, because interpolating across a kick would smear it back.
    settled = release[0] + SETTLE - AHEAD
    reset_moment = row2[0] + RESET_SAMPLE
    count = time > row2[0] + 10e-6
    falls = np.nonzero(count[1:] & (data["ramp"][:-1] >= RAMP_SAMPLE) & (data["ramp"][1:] < RAMP_SAMPLE))[0]
    if len(falls) == 0:
        raise waveform.WaveError(f"the ramp of row 2 never falls through {RAMP_SAMPLE} V")
    ramp_moment = time[falls[0] + 1]

    # bias error through the diodes' gm/I, each diode in saturation
    saturated(data, "vbp_diode", reset_moment)
    saturated(data, "vbn_diode", ramp_moment)
    vbp_error = abs(waveform.sample_before(time, data["vbp"], settled) - waveform.value_at(time, data["vbp"], reset_moment))
    vbn_error = abs(waveform.sample_before(time, data["vbn"], settled) - waveform.value_at(time, data["vbn"], ramp_moment))
    error_vbp = 100 * vbp_error * gm_over_i(data, "vbp_diode", reset_moment)
    error_vbn = 100 * vbn_error * gm_over_i(data, "vbn_diode", ramp_moment)

    # first row against the third
    edges = waveform.rising(time, data["code_valid"], high / 2)
    if len(edges) < 3:
        raise waveform.WaveError(f"{len(edges)} code_valid pulses, 3 expected")
    moments = edges[:3] + 0.5e-6
    codes = column.bus(data, "code", 8, moments, high)
    rows = column.bus(data, "row", 4, moments, high)
    if list(rows) != [0, 1, 2]:
        raise waveform.WaveError(f"codes came from rows {list(rows)}, not 0 to 2")

    return {
        "bias_err_pct": max(error_vbp, error_vbn),
        "bias_err_vbp_pct": error_vbp,
        "bias_err_vbn_pct": error_vbn,
        "code_err_lsb": abs(int(codes[0]) - int(codes[2])),
        "code_row0": codes[0],
        "code_row2": codes[2],
    }


def count_window(data, row, level):
    """Row's count start (ramp_pre's fall in the row) and its end (sel's fall)."""
    time, sel = data["time"], data[f"sel{row}"]
    start = waveform.rising(time, sel, level)
    stop = waveform.rising(time, -sel, -level)
    if len(start) == 0:
        raise waveform.WaveError(f"row {row} never starts on sel{row}")
    stop = stop[stop > start[0]]
    if len(stop) == 0:
        raise waveform.WaveError(f"row {row} never ends on sel{row}")
    count = waveform.rising(time, -data["ramp_pre"], -level)
    count = count[(count > start[0]) & (count < stop[0])]
    if len(count) != 1:
        raise waveform.WaveError(f"{len(count)} falls of ramp_pre in row {row}, 1 expected")
    return count[0], stop[0]


def crossing(data, row, level):
    """Time from row's count start (ramp_pre's fall in the row) to pwm's first rise after it."""
    time, pwm = data["time"], data["pwm"]
    count, stop = count_window(data, row, level)
    if waveform.value_at(time, pwm, count) >= level:
        raise waveform.WaveError(f"pwm is already high at row {row}'s count start")
    edge = waveform.rising(time, pwm, level)
    edge = edge[(edge > count) & (edge < stop)]
    if len(edge) == 0:
        raise waveform.WaveError(f"pwm never rises in row {row}'s count")
    return edge[0] - count


def first_row(data):
    """Row 0's crossing against row 2's, in LSB, from the simulator's own time points. The signed
    figure is positive when row 0 crosses late and so reads the higher code."""
    waveform.require(data, ["time", "pwm", "ramp_pre", f"sel{FIRST}", f"sel{SETTLED}"], "wake edge")
    level = float(np.max(data[f"sel{FIRST}"])) / 2
    first, settled = (crossing(data, row, level) for row in (FIRST, SETTLED))
    error = (first - settled) / LSB
    return {
        "first_row_err_lsb": abs(error),
        "first_row_err_signed_lsb": error,
        "cross_row0_us": first * 1e6,
        "cross_row2_us": settled * 1e6,
    }


def measure_run(data):
    return measure(data) | first_row(waveform.read(waveform.folder() / "wake_edges.txt"))


if __name__ == "__main__":
    waveform.main(measure_run, "wake.txt")
