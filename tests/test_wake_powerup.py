import numpy as np
import pytest

import waveform
import wake_powerup

HIGH = 1.2
STEP = 0.1e-6
ROW_START = 11.5e-6
COUNT = ROW_START + 10e-6
ROW = 266e-6


def edge_run(first=236.3, settled=240.2, step=STEP):
    """Clock, controls and both columns' pwm on a grid, crossings given in us after the count start.

    The clock's rising edges cross half of HIGH at 0.5 us + n us, as the bench's clock does."""
    time = np.arange(0, ROW_START + ROW + 2e-6, step)
    # a grid point just after each edge, as the simulator's own points are dense there
    time = np.unique(np.concatenate([time, COUNT + np.array([first, settled]) * 1e-6 + 1e-9]))

    def edge(moment):
        return np.clip((time - moment) / 10e-9 + 0.5, 0, 1)

    phase = np.mod(time - 0.5e-6, 1e-6)
    return {
        "time": time,
        "clk": HIGH * (phase < 0.5e-6),
        "sel0": HIGH * (edge(ROW_START) - edge(ROW_START + ROW)),
        "ramp_pre": HIGH * (edge(COUNT - 0.5e-6) - edge(COUNT)),
        "pwm_d": HIGH * edge(COUNT + first * 1e-6),
        "pwm_d_s": HIGH * edge(COUNT + settled * 1e-6),
    }


def code_run(code=236, row=0):
    """The sequencer's outputs: one code_valid pulse with the code and its row."""
    time = np.arange(0, ROW_START + ROW + 2e-6, STEP)
    valid = COUNT + code * 1e-6 + 3e-6
    columns = {"time": time, "pd_n": np.full_like(time, HIGH), "code_valid": HIGH * ((time >= valid) & (time < valid + 1e-6))}
    for bit in range(8):
        columns[f"code{bit}"] = HIGH * ((code >> bit) & 1) * (time >= valid)
    for bit in range(4):
        columns[f"row{bit}"] = HIGH * ((row >> bit) & 1) * (time >= valid)
    return columns


def test_known_answer():
    # first at 236.3 us, settled at 240.2 us: clock edges at 258.5, 259.5, 260.5 and 261.5 us lie between
    figures = wake_powerup.measure(code_run(236), edge_run(236.3, 240.2))
    assert figures["code_first"] == 236
    assert figures["code_settled"] == 240
    assert figures["code_err_lsb"] == 4
    assert figures["cross_first_us"] == pytest.approx(236.3, abs=2e-3)
    assert figures["cross_settled_us"] == pytest.approx(240.2, abs=2e-3)
    assert figures["first_row_err_signed_lsb"] == pytest.approx(-3.9, abs=2e-3)
    assert figures["first_row_err_lsb"] == pytest.approx(3.9, abs=2e-3)


def test_settled_earlier_reads_lower_code():
    figures = wake_powerup.measure(code_run(240), edge_run(240.2, 236.3))
    assert figures["code_settled"] == 236
    assert figures["code_err_lsb"] == 4
    assert figures["first_row_err_signed_lsb"] == pytest.approx(3.9, abs=2e-3)


def test_codes_follow_clock_edges_not_time():
    # 0.2 us apart across the edge at 258.5 us: one code apart
    across = wake_powerup.measure(code_run(236), edge_run(236.9, 237.1))
    assert across["code_err_lsb"] == 1
    assert across["first_row_err_lsb"] == pytest.approx(0.2, abs=2e-3)
    # 0.8 us apart between the edges at 257.5 and 258.5 us: the same code
    within = wake_powerup.measure(code_run(236), edge_run(236.05, 236.85))
    assert within["code_err_lsb"] == 0


def test_first_code_from_another_row_fails():
    with pytest.raises(waveform.WaveError, match="from row 1, not 0"):
        wake_powerup.measure(code_run(236, row=1), edge_run())


def test_no_code_fails():
    columns = code_run()
    columns["code_valid"][:] = 0
    with pytest.raises(waveform.WaveError, match="no code_valid pulse"):
        wake_powerup.measure(columns, edge_run())


def test_settled_pwm_never_rising_fails():
    columns = edge_run()
    columns["pwm_d_s"][:] = 0
    with pytest.raises(waveform.WaveError, match="never rises"):
        wake_powerup.measure(code_run(), columns)


def test_pwm_high_at_count_start_fails():
    columns = edge_run()
    columns["pwm_d"][(columns["time"] > COUNT - 1e-6) & (columns["time"] < COUNT + 1e-6)] = HIGH
    with pytest.raises(waveform.WaveError, match="already high"):
        wake_powerup.measure(code_run(), columns)


def test_second_count_start_fails():
    columns = edge_run()
    later = columns["time"] > COUNT + 100e-6
    columns["ramp_pre"][later & (columns["time"] < COUNT + 100.5e-6)] = HIGH
    with pytest.raises(waveform.WaveError, match="2 falls of ramp_pre"):
        wake_powerup.measure(code_run(), columns)


@pytest.mark.parametrize("name", ["pwm_d", "pwm_d_s", "clk", "ramp_pre", "sel0"])
def test_missing_edge_vector_fails(name):
    columns = {key: value for key, value in edge_run().items() if key != name}
    with pytest.raises(waveform.WaveError, match=f"lack {name}"):
        wake_powerup.measure(code_run(), columns)


def test_missing_code_vector_fails():
    columns = code_run()
    del columns["code3"]
    with pytest.raises(waveform.WaveError, match="lack code3"):
        wake_powerup.measure(columns, edge_run())


def test_missing_edge_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waveform.WaveError, match="wake_powerup_edges.txt: no such waveform file"):
        wake_powerup.measure_run(code_run())


def test_garbled_edge_file_fails(tmp_path, monkeypatch):
    (tmp_path / "wake_powerup_edges.txt").write_text("time pwm_d pwm_d_s clk ramp_pre sel0\n0 0 0 0 0 0\n1e-6 0 x 0 0 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waveform.WaveError, match="unreadable sample"):
        wake_powerup.measure_run(code_run())
