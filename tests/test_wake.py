import numpy as np
import pytest

import waveform
import wake

HIGH = 1.2
STEP = 0.1e-6
RELEASE = 5e-6
ROW = 266e-6


def wake_run(vbp_start=0.0, vbn_start=0.0, codes=(214, 150, 213), vbp_diode_vds=0.5, vbn_diode_vds=0.3, step=STEP):
    """A synthetic wake run: biases that settle exponentially after release, then three rows."""
    time = np.arange(0, RELEASE + 5e-6 + 3 * ROW, step)
    after = np.clip(time - RELEASE, 0, None)
    columns = {"time": time, "pd_n": HIGH * np.clip((time - RELEASE) / 0.2e-6 + 0.5, 0, 1)}
    columns["vbp"] = 0.75 + vbp_start * np.exp(-after / 1e-6)
    columns["vbn"] = 0.30 + vbn_start * np.exp(-after / 1e-6)
    row2 = RELEASE + 5e-6 + 2 * ROW
    columns["sel2"] = HIGH * np.clip((time - row2) / 0.2e-6 + 0.5, 0, 1) * (time < row2 + ROW)
    count = np.clip(time - row2 - 10e-6, 0, None)
    columns["ramp"] = np.where(time > row2 + 10e-6, 0.6 - 2344 * count, 0.0)
    columns |= {"vbp_diode_gm": np.full_like(time, 4e-6), "vbp_diode_ids": np.full_like(time, 0.25e-6),
                "vbp_diode_vds": np.full_like(time, vbp_diode_vds), "vbp_diode_vdss": np.full_like(time, 0.14),
                "vbn_diode_gm": np.full_like(time, 3e-6), "vbn_diode_ids": np.full_like(time, 100e-9),
                "vbn_diode_vds": np.full_like(time, vbn_diode_vds), "vbn_diode_vdss": np.full_like(time, 0.1)}
    columns["code_valid"] = np.zeros_like(time)
    columns |= {f"code{bit}": np.zeros_like(time) for bit in range(8)}
    columns |= {f"row{bit}": np.zeros_like(time) for bit in range(4)}
    for row, code in enumerate(codes):
        valid = RELEASE + 5e-6 + row * ROW + 10e-6 + code * 1e-6 + 3e-6
        columns["code_valid"][(time >= valid) & (time < valid + 1e-6)] = HIGH
        for bit in range(8):
            columns[f"code{bit}"][time >= valid] = HIGH * ((code >> bit) & 1)
        for bit in range(4):
            columns[f"row{bit}"][time >= valid] = HIGH * ((row >> bit) & 1)
    return columns


def test_settled_bias_reads_zero():
    figures = wake.measure(wake_run())
    assert figures["bias_err_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["code_err_lsb"] == 1


def test_vbp_error_through_diode_gm_over_i():
    # 10 mV left at release, e^-4.9 of it on the last 0.1 us sample before 5 us - 20 ns, times gm/I = 16 per volt
    figures = wake.measure(wake_run(vbp_start=0.010))
    assert figures["bias_err_vbp_pct"] == pytest.approx(100 * 0.010 * np.exp(-4.9) * 16, rel=0.01)
    assert figures["bias_err_pct"] == figures["bias_err_vbp_pct"]


def test_worse_of_both_either_way():
    vbn_worse = wake.measure(wake_run(vbp_start=0.001, vbn_start=0.010))
    assert vbn_worse["bias_err_pct"] == pytest.approx(vbn_worse["bias_err_vbn_pct"])
    assert vbn_worse["bias_err_vbn_pct"] == pytest.approx(100 * 0.010 * np.exp(-4.9) * 30, rel=0.01)
    vbp_worse = wake.measure(wake_run(vbp_start=0.030, vbn_start=0.001))
    assert vbp_worse["bias_err_pct"] == pytest.approx(vbp_worse["bias_err_vbp_pct"])


def test_code_error_is_unsigned():
    assert wake.measure(wake_run(codes=(210, 150, 214)))["code_err_lsb"] == 4
    assert wake.measure(wake_run(codes=(214, 150, 210)))["code_err_lsb"] == 4


def test_vbp_diode_out_of_saturation_fails():
    with pytest.raises(waveform.WaveError, match="vbp_diode is out of saturation"):
        wake.measure(wake_run(vbp_diode_vds=0.05))


def test_vbn_diode_out_of_saturation_fails():
    with pytest.raises(waveform.WaveError, match="vbn_diode is out of saturation"):
        wake.measure(wake_run(vbn_diode_vds=0.05))


def test_missing_row_fails():
    with pytest.raises(waveform.WaveError, match="code_valid pulses"):
        wake.measure(wake_run(codes=(214, 150)))


def test_missing_vector_fails():
    columns = wake_run()
    del columns["ramp"]
    with pytest.raises(waveform.WaveError, match="ramp"):
        wake.measure(columns)


def test_row_edge_kick_is_no_wake_error():
    """A kick from each row's own edges is no wake-up error: the state is read just ahead of row 0."""
    columns = wake_run(step=5e-9)
    for start in (RELEASE + 5e-6, RELEASE + 5e-6 + ROW, RELEASE + 5e-6 + 2 * ROW):
        kick = (columns["time"] >= start - 5e-9) & (columns["time"] < start + 0.5e-6)
        columns["vbp"][kick] -= 0.5e-3
    assert wake.measure(columns)["bias_err_pct"] == pytest.approx(0, abs=1e-6)


def test_kick_between_samples_is_no_wake_error():
    """On the 0.1 us grid of the bench, a kick at row 0's start must not be interpolated back onto the reading."""
    columns = wake_run()
    kick = (columns["time"] >= RELEASE + 5e-6 - 1e-9) & (columns["time"] < RELEASE + 5.5e-6)
    assert np.count_nonzero(kick) > 0
    columns["vbp"][kick] -= 10e-3
    assert wake.measure(columns)["bias_err_pct"] == pytest.approx(0, abs=1e-6)


def test_sample_before_takes_no_later_sample():
    time = np.array([0.0, 1.0, 2.0])
    signal = np.array([5.0, 7.0, 11.0])
    assert waveform.sample_before(time, signal, 1.99) == 7.0
    assert waveform.sample_before(time, signal, 2.0) == 11.0
    with pytest.raises(waveform.WaveError, match="no sample before"):
        waveform.sample_before(time, signal, -0.5)


def edge_run(row0=(238.85, 0.5), row2=(238.0, 0.5)):
    """Controls and pwm of a synthetic wake run on an uneven grid, dense at each edge as the
    simulator's own time points are.

    Each row is given as (crossing after its count start in us, ramp_pre's width in us). Row 2
    starts 0.07 us late against the 266 us row, as an edge can reach the sequencer a step late."""
    edges = []
    for row, (cross, width) in ((0, row0), (2, row2)):
        start = 10e-6 + row * ROW + (0.07e-6 if row == 2 else 0)
        count = start + 10e-6
        edges.append((row, start, count, count - width * 1e-6, count + cross * 1e-6))
    moments = [moment for edge in edges for moment in edge[1:]] + [edge[1] + delay for edge in edges for delay in (1e-6, 1.3e-6, ROW - 0.5e-6, ROW)]
    dense = np.concatenate([moment + np.arange(-30e-9, 30e-9, 1e-9) for moment in moments])
    time = np.unique(np.concatenate([np.arange(0, 3 * ROW + 20e-6, STEP), dense]))
    columns = {"time": time, "pwm": np.zeros_like(time), "ramp_pre": np.zeros_like(time)}

    def edge(moment):
        return np.clip((time - moment) / 10e-9 + 0.5, 0, 1)

    for row, start, count, precharge, cross in edges:
        columns[f"sel{row}"] = HIGH * (edge(start) - edge(start + ROW))
        columns["ramp_pre"] += HIGH * (edge(precharge) - edge(count))
        # pwm pulses at the reset, then rises at the crossing and falls with the ramp's reset
        columns["pwm"] += HIGH * (edge(start + 1e-6) - edge(start + 1.3e-6))
        columns["pwm"] += HIGH * (edge(cross) - edge(start + ROW - 0.5e-6))
    return columns


def test_first_row_error_known_answer():
    figures = wake.first_row(edge_run())
    assert figures["first_row_err_lsb"] == pytest.approx(0.85, abs=2e-3)
    assert figures["first_row_err_signed_lsb"] == pytest.approx(0.85, abs=2e-3)
    assert figures["cross_row0_us"] == pytest.approx(238.85, abs=2e-3)
    assert figures["cross_row2_us"] == pytest.approx(238.0, abs=2e-3)


def test_first_row_error_sign_follows_row_zero():
    early = wake.first_row(edge_run(row0=(237.7, 0.5), row2=(238.0, 0.5)))
    assert early["first_row_err_signed_lsb"] == pytest.approx(-0.3, abs=2e-3)
    assert early["first_row_err_lsb"] == pytest.approx(0.3, abs=2e-3)


def test_first_row_error_counts_from_ramp_pre_fall():
    """Unequal ramp_pre pulses: timing from their rising edges would read 0.85 + 0.3 LSB."""
    figures = wake.first_row(edge_run(row0=(238.85, 0.2), row2=(238.0, 0.5)))
    assert figures["first_row_err_lsb"] == pytest.approx(0.85, abs=2e-3)


def test_pwm_high_at_count_start_fails():
    columns = edge_run()
    columns["pwm"][(columns["time"] > 19e-6) & (columns["time"] < 21e-6)] = HIGH
    with pytest.raises(waveform.WaveError, match="already high at row 0"):
        wake.first_row(columns)


def test_row_without_crossing_fails():
    columns = edge_run()
    columns["pwm"][columns["time"] > 2 * ROW] = 0
    with pytest.raises(waveform.WaveError, match="pwm never rises in row 2"):
        wake.first_row(columns)


@pytest.mark.parametrize("name", ["pwm", "ramp_pre", "sel0", "sel2"])
def test_missing_edge_vector_fails(name):
    columns = {key: value for key, value in edge_run().items() if key != name}
    with pytest.raises(waveform.WaveError, match=f"wake edge waveforms lack {name}"):
        wake.first_row(columns)


def test_row_without_count_start_fails():
    columns = edge_run()
    columns["ramp_pre"][columns["time"] < ROW] = 0
    with pytest.raises(waveform.WaveError, match="0 falls of ramp_pre in row 0"):
        wake.first_row(columns)


def test_missing_edge_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waveform.WaveError, match="wake_edges.txt: no such waveform file"):
        wake.measure_run(wake_run())


def test_garbled_edge_file_fails(tmp_path, monkeypatch):
    (tmp_path / "wake_edges.txt").write_text("time pwm sel0 sel2 ramp_pre\n0 0 0 0 0\n1e-6 0 0 x 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waveform.WaveError, match="unreadable sample"):
        wake.measure_run(wake_run())
