import numpy as np
import pytest

import scene
import waveform

HIGH = 1.2
ROW_ZERO, ROW_LENGTH = 10.55e-6, 266e-6
ROW_THREE = ROW_ZERO + 3 * ROW_LENGTH
COUNT = ROW_THREE + 10e-6


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def scene_run(bright_us=215.16, mid_us=214.0, bright_slope=2338.5, mid_slope=2348.4, pulse_in_reset=True):
    """Rows 0 to 3 of both columns: sel3, ramp_pre in every row, each pwm pulsed early in rows 0 to 2 and
    rising at its time (us from the count start) in row 3, each ramp falling from 0.6 V at its slope in row 3.
    0.1 us steps, 2 ns steps around each edge in row 3."""
    pieces = [np.arange(0, ROW_ZERO + 4 * ROW_LENGTH + 2e-6, 0.1e-6)]
    for at_us in (bright_us, mid_us):
        pieces.append(COUNT + at_us * 1e-6 + np.arange(-0.2e-6, 0.2e-6, 2e-9))
    time = np.unique(np.round(np.concatenate(pieces), 12))
    data = {"time": time, "sel3": np.where((time >= ROW_THREE) & (time < ROW_THREE + ROW_LENGTH), HIGH, 0.0)}
    data["ramp_pre"] = np.zeros_like(time)
    for row in range(4):
        start = ROW_ZERO + row * ROW_LENGTH
        data["ramp_pre"][(time >= start + 9.5e-6) & (time < start + 10e-6)] = HIGH
    for history, at_us, slope in (("bright", bright_us, bright_slope), ("mid", mid_us, mid_slope)):
        pwm = np.zeros_like(time)
        for row in range(3):
            start = ROW_ZERO + row * ROW_LENGTH
            pwm[(time >= start + 60e-6) & (time < start + ROW_LENGTH)] = HIGH
        if pulse_in_reset:
            pwm[(time >= ROW_THREE + 9e-6) & (time < ROW_THREE + 9.4e-6)] = HIGH
        edge = COUNT + at_us * 1e-6
        rise = np.clip((time - edge) / 1e-9 + 0.5, 0, 1)  # through half its swing at the edge
        pwm = np.maximum(pwm, np.where((time >= edge - 1e-9) & (time < ROW_THREE + ROW_LENGTH), HIGH * rise, 0.0))
        data[f"pwm_{history}"] = pwm
        count = (time >= COUNT) & (time < ROW_THREE + ROW_LENGTH)
        ramp = np.zeros_like(time)
        ramp[count] = np.clip(0.6 - slope * (time[count] - COUNT), 0, None)
        data[f"ramp_{history}"] = ramp
    return data


def measure(tmp_path, data):
    write(tmp_path / "scene.txt", data)
    return scene.measure(waveform.read(tmp_path / "scene.txt"))


def test_known_shift(tmp_path):
    figures = measure(tmp_path, scene_run(bright_us=215.16, mid_us=214.0))
    assert figures["t_cross_bright_us"] == pytest.approx(215.16, abs=2e-3)
    assert figures["t_cross_mid_us"] == pytest.approx(214.0, abs=2e-3)
    assert figures["streak_pct_fs"] == pytest.approx(100 * 1.16 / 256, abs=1e-3)


def test_shift_is_bright_minus_mid_in_both_orders(tmp_path):
    assert measure(tmp_path, scene_run(bright_us=214.0, mid_us=216.32))["streak_pct_fs"] == pytest.approx(-100 * 2.32 / 256, abs=1e-3)
    assert measure(tmp_path, scene_run(bright_us=216.32, mid_us=214.0))["streak_pct_fs"] == pytest.approx(100 * 2.32 / 256, abs=1e-3)


def test_ramp_slopes_in_row_three(tmp_path):
    figures = measure(tmp_path, scene_run(bright_slope=2338.5, mid_slope=2348.4))
    assert figures["ramp_slope_bright_v_per_s"] == pytest.approx(2338.5, rel=1e-4)
    assert figures["ramp_slope_mid_v_per_s"] == pytest.approx(2348.4, rel=1e-4)
    assert figures["ramp_slope_shift_pct"] == pytest.approx(100 * (2338.5 / 2348.4 - 1), abs=1e-3)
    swapped = measure(tmp_path, scene_run(bright_slope=2348.4, mid_slope=2338.5))
    assert swapped["ramp_slope_shift_pct"] == pytest.approx(100 * (2348.4 / 2338.5 - 1), abs=1e-3)


def test_reset_pulse_is_not_the_crossing(tmp_path):
    assert measure(tmp_path, scene_run(pulse_in_reset=True))["t_cross_mid_us"] == pytest.approx(214.0, abs=2e-3)


BROKEN = [  # vector, span set from and to (s), level set, error
    ("pwm_mid", ROW_THREE, COUNT + 5e-6, HIGH, "pwm_mid is high at row 3's count start"),
    ("pwm_bright", ROW_THREE, ROW_THREE + ROW_LENGTH, 0.0, "pwm_bright does not rise in row 3's count"),
    ("pwm_mid", 0.0, 1.0, 0.0, "pwm_mid never rises"),
    ("ramp_pre", ROW_THREE, 1.0, 0.0, "ramp_pre falls 0 times in row 3"),
    ("sel3", ROW_THREE + 100e-6, 1.0, HIGH, "sel3 has 1 rising and 0 falling edges"),
    ("ramp_mid", COUNT, 1.0, 0.6, "ramp_mid: the ramp never comes between"),
]


@pytest.mark.parametrize("vector, begin, end, level, error", BROKEN)
def test_broken_waveform_fails(tmp_path, vector, begin, end, level, error):
    data = scene_run()
    data[vector][(data["time"] >= begin) & (data["time"] < end)] = level
    with pytest.raises(waveform.WaveError, match=error):
        measure(tmp_path, data)


def test_missing_vector_fails(tmp_path):
    data = scene_run()
    del data["pwm_mid"]
    with pytest.raises(waveform.WaveError, match="the scene waveforms lack pwm_mid"):
        measure(tmp_path, data)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "scene.txt").write_text("time pwm_bright\n0 0\n1e-6 x\n2e-6 0\n")
    with pytest.raises(waveform.WaveError, match="unreadable"):
        waveform.read(tmp_path / "scene.txt")


def test_absent_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        waveform.main(scene.measure, "scene.txt")
    assert stop.value.code == 1
    assert "no such waveform file" in capsys.readouterr().err
