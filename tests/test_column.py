import numpy as np
import pytest

import column
import waveform

HIGH = 1.2
STEP = 0.1e-6


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def column_run(codes, rows=None, power_uw=3.0, rows_run=9, slope=2344.0, other_slope=4688.0, sink_na=10.0):
    """A synthetic column run: one code_valid pulse per row, with the code and row held from it.

    Each row's ramp is held at 0 for 10 us, steps to 0.6 V and falls at slope in row 1 and at
    other_slope elsewhere; the sink carries sink_na in row 1 and twice that elsewhere."""
    time = np.arange(0, rows_run * 266e-6 + 20e-6, STEP)
    columns = {"time": time, "code_valid": np.zeros_like(time), "vdda": np.full_like(time, 1.2)}
    columns["ramp"] = np.zeros_like(time)
    columns["sink_ids"] = np.full_like(time, 2 * sink_na * 1e-9)
    columns |= {f"code{bit}": np.zeros_like(time) for bit in range(8)}
    columns |= {f"row{bit}": np.zeros_like(time) for bit in range(4)}
    columns |= {f"sel{row}": np.zeros_like(time) for row in (1, 2)}
    rows = list(range(rows_run)) if rows is None else rows
    for row, code in enumerate(codes):
        start = 10e-6 + row * 266e-6
        valid = start + 10e-6 + code * 1e-6 + 3e-6
        pulse = (time >= valid) & (time < valid + 1e-6)
        columns["code_valid"][pulse] = HIGH
        held = time >= valid
        for bit in range(8):
            columns[f"code{bit}"][held] = HIGH * ((code >> bit) & 1)
        for bit in range(4):
            columns[f"row{bit}"][held] = HIGH * ((rows[row] >> bit) & 1)
        if row in (1, 2):
            columns[f"sel{row}"][(time >= start) & (time < start + 266e-6)] = HIGH
        count = (time >= start + 10e-6) & (time < start + 266e-6)
        fall = slope if row == 1 else other_slope
        columns["ramp"][count] = np.clip(0.6 - fall * (time[count] - start - 10e-6), 0, None)
        if row == 1:
            columns["sink_ids"][(time >= start) & (time < start + 266e-6)] = sink_na * 1e-9
    columns["i_vdda"] = np.full_like(time, -power_uw * 1e-6 / 1.2)
    return columns


def measure(tmp_path, columns, monkeypatch):
    write(tmp_path / "column.txt", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return column.measure(waveform.read(tmp_path / "column.txt"))


CODES = [0, 214, 187, 151, 111, 75, 46, 27, 15]


def test_known_codes_and_power(tmp_path, monkeypatch):
    figures = measure(tmp_path, column_run(CODES, power_uw=2.5), monkeypatch)
    assert [figures[f"code_{level}"] for level in range(1, 9)] == CODES[1:]
    assert figures["code_overlight"] == 0
    assert figures["min_step_codes"] == 12
    assert figures["p_active_uw"] == pytest.approx(2.5, rel=1e-3)


def test_smallest_step_found_wherever_it_lies(tmp_path, monkeypatch):
    dark_end = [0, 214, 211, 151, 111, 75, 46, 27, 15]
    bright_end = [0, 214, 187, 151, 111, 75, 46, 27, 24]
    assert measure(tmp_path, column_run(dark_end), monkeypatch)["min_step_codes"] == 3
    assert measure(tmp_path, column_run(bright_end), monkeypatch)["min_step_codes"] == 3


def test_code_rising_with_light_is_a_negative_step(tmp_path, monkeypatch):
    swapped = [0, 187, 214, 151, 111, 75, 46, 27, 15]
    assert measure(tmp_path, column_run(swapped), monkeypatch)["min_step_codes"] == -27


def test_overlight_code_is_row_zero(tmp_path, monkeypatch):
    codes = [5] + CODES[1:]
    assert measure(tmp_path, column_run(codes), monkeypatch)["code_overlight"] == 5


def test_ramp_slope_and_sink_of_row_one(tmp_path, monkeypatch):
    figures = measure(tmp_path, column_run(CODES, slope=2344.0, sink_na=10.0), monkeypatch)
    assert figures["ramp_slope_v_per_s"] == pytest.approx(2344.0, rel=1e-3)
    assert figures["sink_na"] == pytest.approx(10.0, rel=1e-3)


def test_ramp_slope_is_row_one_s_whichever_row_is_faster(tmp_path, monkeypatch):
    slower = measure(tmp_path, column_run(CODES, slope=2000.0, other_slope=3000.0), monkeypatch)
    assert slower["ramp_slope_v_per_s"] == pytest.approx(2000.0, rel=1e-3)
    faster = measure(tmp_path, column_run(CODES, slope=3000.0, other_slope=2000.0), monkeypatch)
    assert faster["ramp_slope_v_per_s"] == pytest.approx(3000.0, rel=1e-3)


def test_rising_ramp_fails(tmp_path, monkeypatch):
    columns = column_run(CODES)
    count = (columns["time"] >= 286e-6) & (columns["time"] < 542e-6)
    columns["ramp"][count] = 0.6 - columns["ramp"][count]
    with pytest.raises(waveform.WaveError, match="row 1: the ramp does not fall"):
        measure(tmp_path, columns, monkeypatch)


def test_ramp_held_low_fails(tmp_path, monkeypatch):
    columns = column_run(CODES)
    columns["ramp"][(columns["time"] >= 276e-6) & (columns["time"] < 542e-6)] = 0
    with pytest.raises(waveform.WaveError, match="row 1: the ramp never comes between 0.55 V and 0.15 V"):
        measure(tmp_path, columns, monkeypatch)


def test_ramp_held_above_the_window_fails(tmp_path, monkeypatch):
    columns = column_run(CODES)
    columns["ramp"][(columns["time"] >= 286e-6) & (columns["time"] < 542e-6)] = 0.58
    with pytest.raises(waveform.WaveError, match="never comes between"):
        measure(tmp_path, columns, monkeypatch)


def test_fast_fall_is_no_count(tmp_path, monkeypatch):
    columns = column_run(CODES, slope=60000.0)
    with pytest.raises(waveform.WaveError, match="which is no count"):
        measure(tmp_path, columns, monkeypatch)


def test_ramp_that_stops_above_the_window_is_timed_to_its_stop(tmp_path, monkeypatch):
    columns = column_run(CODES, slope=2344.0, sink_na=10.0)
    count = (columns["time"] >= 286e-6) & (columns["time"] < 560e-6)
    columns["ramp"][count] = np.maximum(columns["ramp"][count], 0.3)
    figures = measure(tmp_path, columns, monkeypatch)
    assert figures["ramp_slope_v_per_s"] == pytest.approx(2344.0, rel=0.02)
    assert figures["sink_na"] == pytest.approx(10.0, rel=1e-3)


def test_slow_ramp_measured_over_the_part_it_reaches(tmp_path, monkeypatch):
    # a quarter of the slope ends row 1 near 0.45 V, short of the window's bottom
    for slope in (586.0, 1172.0):
        figures = measure(tmp_path, column_run(CODES, slope=slope, sink_na=2.5), monkeypatch)
        assert figures["ramp_slope_v_per_s"] == pytest.approx(slope, rel=1e-2)
        assert figures["sink_na"] == pytest.approx(2.5, rel=1e-3)
    codes = [0, 255, 255, 239, 153, 91, 51, 28, 15]
    assert measure(tmp_path, column_run(codes, slope=586.0), monkeypatch)["min_step_codes"] == 0


def test_ramp_reset_at_the_row_end_is_not_taken_for_its_fall(tmp_path, monkeypatch):
    columns = column_run(CODES, slope=586.0)
    columns["ramp"][(columns["time"] >= 541.8e-6) & (columns["time"] < 542e-6)] = 0
    assert measure(tmp_path, columns, monkeypatch)["ramp_slope_v_per_s"] == pytest.approx(586.0, rel=1e-2)


def test_ramp_precharged_below_the_window_top_is_measured_from_its_top(tmp_path, monkeypatch):
    columns = column_run(CODES, slope=2344.0)
    count = (columns["time"] >= 286e-6) & (columns["time"] < 542e-6)
    columns["ramp"][count] = np.clip(columns["ramp"][count] - 0.1, 0, None)
    assert measure(tmp_path, columns, monkeypatch)["ramp_slope_v_per_s"] == pytest.approx(2344.0, rel=1e-2)


def test_missing_pulse_fails(tmp_path, monkeypatch):
    with pytest.raises(waveform.WaveError, match="code_valid pulses"):
        measure(tmp_path, column_run(CODES[:8], rows_run=8), monkeypatch)


def test_rows_out_of_order_fail(tmp_path, monkeypatch):
    with pytest.raises(waveform.WaveError, match="rows"):
        measure(tmp_path, column_run(CODES, rows=[0, 2, 1, 3, 4, 5, 6, 7, 8]), monkeypatch)


def test_missing_vector_fails(tmp_path, monkeypatch):
    columns = column_run(CODES)
    del columns["sel2"]
    with pytest.raises(waveform.WaveError, match="sel2"):
        measure(tmp_path, columns, monkeypatch)
    columns = column_run(CODES)
    del columns["sink_ids"]
    with pytest.raises(waveform.WaveError, match="sink_ids"):
        measure(tmp_path, columns, monkeypatch)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "column.txt").write_text("time code_valid\n0 0\n1e-6 nonsense\n2e-6 0\n")
    with pytest.raises(waveform.WaveError, match="unreadable"):
        waveform.read(tmp_path / "column.txt")


def test_absent_file_fails(tmp_path):
    with pytest.raises(waveform.WaveError, match="no such"):
        waveform.read(tmp_path / "column.txt")



def test_require_names_every_missing_vector():
    waveform.require({"time": 1, "pwm": 2}, ["time", "pwm"], "pwm edge")
    with pytest.raises(waveform.WaveError, match="the pwm edge waveforms lack sel1, sel2$"):
        waveform.require({"time": 1}, ["time", "sel1", "sel2"], "pwm edge")
    with pytest.raises(waveform.WaveError, match="lack sel2, sel1$"):
        waveform.require({"time": 1}, ["sel2", "time", "sel1"], "pwm edge")
    with pytest.raises(waveform.WaveError, match="lack time$"):
        waveform.require({}, ["time"], "column")

# PWM EDGE
ROW_START, ROW_LENGTH = 300e-6, 266e-6  # row 1 (sel1) starts at 300 us, row r at ROW_START + (r - 1) * ROW_LENGTH


def edge_run(edges={1: (230.0, 4.0)}, pulse_in_reset=True, high_at_start=(), reach=1.0):
    """pwm over rows 1 to 8: edges maps a row to its edge's time into the row (us) and its 10 to 90 % rise (ns).
    A linear rise that stops at reach of the swing; 1 ns steps near each edge."""
    pieces = [np.arange(0, ROW_START + 8 * ROW_LENGTH + 50e-6, 50e-9)]
    for row, (at_us, rise_ns) in edges.items():
        pieces.append(ROW_START + (row - 1) * ROW_LENGTH + at_us * 1e-6 + np.arange(-50e-9, 200e-9, 1e-9))
    time = np.unique(np.concatenate(pieces))
    data = {"time": time}
    pwm = np.zeros_like(time)
    for row in range(1, 9):
        start = ROW_START + (row - 1) * ROW_LENGTH
        inside = (time >= start) & (time < start + ROW_LENGTH)
        data[f"sel{row}"] = np.where(inside, HIGH, 0.0)
        if pulse_in_reset:
            pwm[(time >= start + 9.0e-6) & (time < start + 9.5e-6)] = HIGH
        if row in high_at_start:
            pwm[(time >= start) & (time < start + ROW_LENGTH)] = HIGH
        if row in edges:
            at_us, rise_ns = edges[row]
            edge = start + at_us * 1e-6
            ramp = np.clip((time - edge) / (rise_ns * 1e-9 / 0.8) + 0.1, 0, reach)
            later = (time >= edge - 0.1 * rise_ns * 1e-9 / 0.8) & (time < start + ROW_LENGTH)
            pwm = np.maximum(pwm, np.where(later, HIGH * ramp, 0.0))
    if reach < 1.0:
        pwm[-1] = HIGH  # the swing is set by a later full pulse
    data["pwm"] = pwm
    return data


def test_pwm_edge_known_rise_time():
    assert column.pwm_edge(edge_run({1: (230.0, 4.0)})) == (pytest.approx(4.0, abs=0.1), 1)
    assert column.pwm_edge(edge_run({1: (230.0, 8.0)})) == (pytest.approx(8.0, abs=0.1), 1)


def test_pwm_edge_takes_the_darkest_row_with_an_edge_in_both_orders():
    assert column.pwm_edge(edge_run({3: (150.0, 6.0), 5: (60.0, 2.0)})) == (pytest.approx(6.0, abs=0.1), 3)
    assert column.pwm_edge(edge_run({3: (150.0, 2.0), 5: (60.0, 6.0)})) == (pytest.approx(2.0, abs=0.1), 3)


def test_pwm_edge_ignores_the_reset_and_a_high_start():
    data = edge_run({2: (200.0, 4.0)}, pulse_in_reset=True, high_at_start=(1,))
    assert column.pwm_edge(data) == (pytest.approx(4.0, abs=0.1), 2)


def test_pwm_edge_without_any_edge_in_the_count_fails():
    with pytest.raises(waveform.WaveError, match="no rising edge"):
        column.pwm_edge(edge_run({}))


def test_pwm_edge_that_stops_short_of_ninety_percent_fails():
    with pytest.raises(waveform.WaveError, match="never reaches 90"):
        column.pwm_edge(edge_run({1: (230.0, 4.0)}, reach=0.5))


def test_pwm_edge_missing_vector_fails():
    data = edge_run()
    del data["sel4"]
    with pytest.raises(waveform.WaveError, match="lack sel4"):
        column.pwm_edge(data)


def test_run_without_edge_file_fails(tmp_path, monkeypatch):
    write(tmp_path / "column.txt", column_run(CODES))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waveform.WaveError, match="no such waveform file"):
        column.measure_run(waveform.read(tmp_path / "column.txt"))

# POWER BY BLOCK
ROW_ONE = (276.55e-6, 542.55e-6)  # sel1's rise to sel2's rise


def power_run(blocks_na=None, extra_na=5.0, az_na=None, vddd_ua=0.4, vref_na=9.0):
    """Row 0 to row 2 on a 0.1 us grid, each block drawing its blocks_na from vdda in row 1 and three times
    that elsewhere, az high for the first 8.5 us of each row, and vdda's own current the blocks' sum plus
    extra_na. az_na gives a stage's current while az is high. vddd's energy grows evenly and the reference's
    in one step a row, both worth their mean current."""
    blocks_na = {block: 10.0 * (index + 1) for index, block in enumerate(column.BLOCKS)} if blocks_na is None else blocks_na
    time = np.arange(0, 820e-6, STEP)
    inside = (time >= ROW_ONE[0]) & (time < ROW_ONE[1])
    data = {"time": time, "vdda": np.full_like(time, 1.2)}
    data["sel1"] = np.where(inside, HIGH, 0.0)
    data["sel2"] = np.where((time >= ROW_ONE[1]) & (time < ROW_ONE[1] + 266e-6), HIGH, 0.0)
    data["az"] = np.zeros_like(time)
    for start in (ROW_ONE[0] - 266e-6, *ROW_ONE):
        data["az"][(time >= start + 0.05e-6) & (time < start + 8.55e-6)] = HIGH
    for block, current in blocks_na.items():
        data[f"i_{block}"] = np.where(inside, current, 3 * current) * 1e-9
    for stage, current in (az_na or {}).items():
        data[f"i_{stage}"] = np.where(data["az"] > HIGH / 2, current * 1e-9, data[f"i_{stage}"])
    data["i_vdda"] = -(sum(data[f"i_{block}"] for block in blocks_na) + extra_na * 1e-9)
    data["e_vddd"] = 1.2 * vddd_ua * 1e-6 * time
    data["e_vref"] = np.zeros_like(time)
    for start in (ROW_ONE[0] - 266e-6, *ROW_ONE):  # the reference charges C_r in a step at each row's precharge
        data["e_vref"] += np.where(time >= start + 9.55e-6, 0.6 * vref_na * 1e-9 * 266e-6, 0.0)
    return data


def test_power_of_each_block_in_row_one():
    figures = column.power(power_run())
    for index, block in enumerate(column.BLOCKS):
        assert figures[f"p_{block}_uw"] == pytest.approx(1.2 * 10.0 * (index + 1) * 1e-3, rel=2e-3)


def test_blocks_and_remainder_add_up_to_active_power():
    data = power_run(extra_na=5.0)
    figures = column.power(data)
    assert figures["p_remainder_uw"] == pytest.approx(1.2 * 5.0 * 1e-3, rel=2e-3)
    active = -column.row_mean(data, data["vdda"] * data["i_vdda"]) * 1e6
    parts = sum(figures[f"p_{block}_uw"] for block in column.BLOCKS) + figures["p_remainder_uw"]
    assert parts == pytest.approx(active, rel=1e-12)


def test_blocks_that_draw_more_than_the_supply_leave_a_negative_remainder():
    assert column.power(power_run(extra_na=-20.0))["p_remainder_uw"] == pytest.approx(-1.2 * 20.0 * 1e-3, rel=2e-3)


def test_vddd_and_ramp_reference_apart():
    figures = column.power(power_run(vddd_ua=0.4, vref_na=9.0))
    assert figures["p_vddd_uw"] == pytest.approx(1.2 * 0.4, rel=1e-3)
    assert figures["p_vref_uw"] == pytest.approx(0.6 * 9.0e-3, rel=1e-3)


def test_stage_currents_while_az_is_high_in_both_orders():
    figures = column.power(power_run(az_na={"out_first": 700.0, "out_second": 300.0}))
    assert figures["i_out_first_az_na"] == pytest.approx(700.0, rel=2e-2)
    assert figures["i_out_second_az_na"] == pytest.approx(300.0, rel=2e-2)
    figures = column.power(power_run(az_na={"out_first": 300.0, "out_second": 700.0}))
    assert figures["i_out_first_az_na"] == pytest.approx(300.0, rel=2e-2)
    assert figures["i_out_second_az_na"] == pytest.approx(700.0, rel=2e-2)


def test_az_without_its_pulse_in_row_one_fails():
    data = power_run()
    data["az"][(data["time"] >= ROW_ONE[0]) & (data["time"] < ROW_ONE[1])] = 0.0
    with pytest.raises(waveform.WaveError, match="az rises 0 times at row 1's start and falls 0 times in row 1"):
        column.power(data)


@pytest.mark.parametrize("skew", [-0.2e-6, 0.2e-6])
def test_az_rising_either_side_of_sel1(skew):
    data = power_run()
    data["az"] = np.zeros_like(data["time"])
    for start in (ROW_ONE[0] - 266e-6, *ROW_ONE):
        data["az"][(data["time"] >= start + skew) & (data["time"] < start + 8.5e-6)] = HIGH
    data["i_out_first"] = np.where(data["az"] > HIGH / 2, 700e-9, 10e-9)
    assert column.power(data)["i_out_first_az_na"] == pytest.approx(700.0, rel=2e-2)


def test_next_row_s_az_pulse_is_not_taken_for_row_one_s():
    data = power_run()
    data["az"][(data["time"] >= ROW_ONE[0] - 1e-6) & (data["time"] < ROW_ONE[0] + 9e-6)] = 0.0
    with pytest.raises(waveform.WaveError, match="az rises 0 times at row 1's start and falls 0 times"):
        column.power(data)


def test_missing_block_fails():
    data = power_run()
    del data["i_out_schmitt"]
    with pytest.raises(waveform.WaveError, match="the power waveforms lack i_out_schmitt$"):
        column.power(data)



def test_least_step_known_answer_wherever_it_lies():
    assert column.least_step([212, 185, 150, 111, 74, 46, 27, 14]) == 13
    assert column.least_step([212, 205, 150, 111, 74, 46, 27, 0]) == 7
    assert column.least_step(np.array([255, 255, 239, 153, 91, 51, 28, 15])) == 0


def test_least_step_of_a_rising_code_is_negative():
    assert column.least_step([200, 120, 140, 60]) == -20
    assert column.least_step([60, 140, 120, 40]) == -80


@pytest.mark.parametrize("codes", [[212], [], [[212, 185], [150, 111]], [212.0, float("nan"), 150.0]])
def test_least_step_fails_on_garbled_codes(codes):
    with pytest.raises(waveform.WaveError):
        column.least_step(codes)
