import math

import pytest

import noise
import waveform

PRINTED = {"c_sn": 23e-15, "gain_lf": 10.0, "v_noise_reset": 0.2e-3, "v_noise_cmp_out": 3e-3}


def test_ktc_at_70c_is_the_reset_part():
    figures = noise.measure(PRINTED, 70.0)
    assert figures["v_ktc_mv"] == pytest.approx(0.4541, rel=2e-3)
    assert figures["v_reset_mv"] == pytest.approx(figures["v_ktc_mv"])
    assert figures["v_cmp_mv"] == pytest.approx(0.3)
    assert figures["vn_sense_mv"] == pytest.approx(math.hypot(0.4541, 0.3), rel=2e-3)


def test_reset_part_takes_the_larger_of_both():
    loud = PRINTED | {"v_noise_reset": 0.9e-3}
    assert noise.measure(loud, 70.0)["v_reset_mv"] == pytest.approx(0.9)
    quiet = PRINTED | {"v_noise_reset": 0.1e-3}
    assert noise.measure(quiet, 70.0)["v_reset_mv"] == pytest.approx(0.4541, rel=2e-3)


def test_gain_divides_the_output_noise():
    assert noise.measure(PRINTED | {"gain_lf": 20.0}, 70.0)["v_cmp_mv"] == pytest.approx(0.15)


def test_missing_part_fails():
    partial = {name: value for name, value in PRINTED.items() if name != "gain_lf"}
    with pytest.raises(waveform.WaveError, match="gain_lf"):
        noise.measure(partial, 70.0)


def test_log_parsing(tmp_path):
    (tmp_path / "run.log").write_text("c_sn = 2.300000e-14\ngain_lf = 1.1e+01\nNo. of Data Rows : 1\nv_noise_reset = bad\n")
    values = waveform.printed(tmp_path / "run.log")
    assert values == {"c_sn": 2.3e-14, "gain_lf": 11.0}


def test_absent_log_fails(tmp_path):
    with pytest.raises(waveform.WaveError, match="no such log"):
        waveform.printed(tmp_path / "run.log")
