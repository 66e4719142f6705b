import math
import shutil
import signal
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import column  # noqa: E402
import column_model  # noqa: E402
import drawn  # noqa: E402
import model_bench  # noqa: E402
import records  # noqa: E402
import waveform  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model"
LEVELS = model_bench.LEVELS
PLAN_TABLE = [213.69, 186.76, 150.99, 111.45, 74.68, 46.14, 26.91, 15.13]  # us, the plan's crossing table


def plan(**changes):
    return column_model.Parameters(**({"k": 10 / 23, "a": 0.6, "s": 0.6 / 256e-6, "c_sn": 23e-15, "lead": 0.0} | changes))


# CROSSING
@pytest.mark.parametrize("index", range(8))
def test_plan_crossing_table(index):
    assert column_model.crossing(plan(), LEVELS[index]) * 1e6 == pytest.approx(PLAN_TABLE[index], abs=0.006)


@pytest.mark.parametrize("change", [{"c_sn": 46e-15}, {"c_sn": 11.5e-15}, {"s": 1.2 / 256e-6}, {"s": 0.3 / 256e-6}])
def test_factor_of_two_leaves_the_table(change):
    times = column_model.crossing(plan(**change), LEVELS) * 1e6
    assert np.max(np.abs(times - PLAN_TABLE)) > 5


def test_closed_form_without_droop():
    params = plan(v_inj=5e-3, dv_trip=12e-3, lead=1e-6, i_leak=0.2e-12)
    light = np.array(LEVELS)
    discharge = (light + params.i_leak) / params.c_sn
    expected = (params.k * params.a - params.v_inj + params.dv_trip - discharge * params.lead) / (params.k * params.s + discharge)
    assert column_model.crossing(params, light) == pytest.approx(expected, rel=1e-6)


def test_offsets_move_the_crossing_their_own_way():
    base = column_model.crossing(plan(), 4.64e-12)
    rate = plan().k * plan().s + 4.64e-12 / 23e-15
    assert column_model.crossing(plan(v_inj=5e-3), 4.64e-12) == pytest.approx(base - 5e-3 / rate, rel=1e-6)
    assert column_model.crossing(plan(dv_trip=12e-3), 4.64e-12) == pytest.approx(base + 12e-3 / rate, rel=1e-6)
    assert column_model.crossing(plan(lead=1e-6), 4.64e-12) < base
    assert column_model.crossing(plan(i_leak=1e-12), 4.64e-12) < base


def test_droop_slows_the_ramp():
    fall = column_model.fall(200e-6, 2400.0, 0.2)
    assert fall == pytest.approx((1 - math.exp(-2400 * 0.2 * 200e-6)) / 0.2, rel=1e-9)
    assert fall < 2400 * 200e-6
    assert column_model.crossing(plan(droop=0.2), 4.64e-12) > column_model.crossing(plan(), 4.64e-12) + 5e-6


# CODE
@pytest.mark.parametrize("time_us, expected", [(-3, 0), (0, 0), (0.5, 0), (0.999, 0), (1.5, 1), (99.2, 99), (252.5, 252),
                                              (252.999, 252), (253.5, 253), (254.5, 254), (255.0, 254),
                                              (255.5, 255), (400, 255), (math.inf, 255)])
def test_code_from_crossing(time_us, expected):
    assert column_model.code(time_us * 1e-6) == expected


def test_counter_saturates_at_both_ends():
    assert column_model.codes(plan(lead=1e-6), 6e-9) == 0
    assert column_model.codes(plan(s=0.3 / 256e-6), 0.0) == 255
    assert column_model.codes(plan(dv_trip=20e-3), 0.0) == 255
    assert list(column_model.codes(plan(), LEVELS)) == [213, 186, 150, 111, 74, 46, 26, 15]


def test_garbled_crossing_fails():
    with pytest.raises(column_model.ModelError):
        column_model.code(float("nan"))
    with pytest.raises(column_model.ModelError):
        column_model.crossing(plan(), -1e-12)


# PARAMETERS
FIGURES = {"k": "0.428", "ramp_step_v": "0.597", "slope_v_per_s": "2464", "c_sn_ff": "24.4", "i_leak_pa": "0.154",
           "v_inj_mv": "7.78", "dv_trip_mv": "11.28", "dv_miller_mv": "1.21", "droop_per_v": "0.194"}


def test_parameters_from_figures():
    params = column_model.Parameters.from_figures(FIGURES)
    assert params.c_sn == pytest.approx(24.4e-15)
    assert params.i_leak == pytest.approx(0.154e-12)
    assert params.v_inj == pytest.approx(7.78e-3)
    again = column_model.Parameters.from_figures({name: str(value) for name, value in params.figures().items()})
    assert again == params


@pytest.mark.parametrize("name", sorted(FIGURES))
def test_missing_parameter_fails(name):
    figures = {key: value for key, value in FIGURES.items() if key != name}
    with pytest.raises(column_model.ModelError):
        column_model.Parameters.from_figures(figures)


@pytest.mark.parametrize("value", ["2.4e", "", "nan", "inf", None])
def test_garbled_parameter_fails(value):
    with pytest.raises(column_model.ModelError):
        column_model.Parameters.from_figures(FIGURES | {"slope_v_per_s": value})


@pytest.mark.parametrize("change", [{"c_sn": 0.0}, {"k": -0.4}, {"s": 0.0}, {"i_leak": -1e-12}, {"a": float("nan")}])
def test_impossible_parameter_fails(change):
    with pytest.raises(column_model.ModelError):
        plan(**change)


# AGREEMENT, GAIN ERROR, FPN, NOISE
def test_agreement_takes_the_worst_level_either_way():
    assert column_model.agreement_pct_fs([218, 190, 150], [217, 190, 153]) == pytest.approx(100 * 3 / 256)
    assert column_model.agreement_pct_fs([217, 190, 153], [218, 190, 150]) == pytest.approx(100 * 3 / 256)
    assert column_model.agreement_pct_fs([210, 190], [218, 189]) == pytest.approx(100 * 8 / 256)
    assert column_model.agreement_pct_fs([218, 182], [217, 190]) == pytest.approx(100 * 8 / 256)


def test_agreement_needs_equal_code_sets():
    with pytest.raises(column_model.ModelError):
        column_model.agreement_pct_fs([218, 190], [218])
    with pytest.raises(column_model.ModelError):
        column_model.agreement_pct_fs([], [])


def test_gain_error_is_zero_on_the_ideal_law_and_signed():
    assert np.max(np.abs(column_model.gain_error_pct_fs(plan(), LEVELS))) < 1e-9
    late = column_model.gain_error_pct_fs(plan(dv_trip=12e-3), LEVELS)
    assert np.all(late > 0)
    assert late[0] == pytest.approx(100 * 12e-3 / (plan().k * plan().s + 4.64e-12 / 23e-15) / 256e-6, rel=1e-6)


def test_fpn_of_the_ramp_capacitor_alone():
    spreads = column_model.Spreads(k_rel=0.01, v_inj=0, i_leak=0, dv_trip_column=0, s_rel=0)
    params = plan()
    light = 41e-12
    time = column_model.crossing(params, light)
    share = (light / params.c_sn) / (params.k * params.s + light / params.c_sn)
    expected = 100 * time * 0.01 * share / 256e-6
    assert column_model.fpn_pct_fs(params, spreads, light, samples=4000) == pytest.approx(expected, rel=0.05)
    none = column_model.Spreads(0, 0, 0, 0, 0)
    assert column_model.fpn_pct_fs(params, none, light) == pytest.approx(0, abs=1e-9)


SIZES = column_model.Sizes(c_ramp=2.53 ** 2, c_r=53.8 ** 2, reset=0.15 * 0.13, comparator=0.5 * 0.13, vbp_diode=4 * 40.0,
                           branch=8 * 40.0, vbn_diode=16 * 60.0, sink=3 * 60.0, switch=0.15 * 0.13, c_couple=50e-15)


def spread(sizes=SIZES, **changes):
    return column_model.kit_spreads(plan(), sizes, **({"gm_over_id_sink": 25.0, "gm_over_id_mirror": 15.0, "gain_trip": 20.0,
                                                       "leak_per_volt": 2e-12} | changes))


def test_kit_spreads_follow_the_drawn_sizes():
    spreads = spread()
    assert spreads.k_rel == pytest.approx(0.01 / 2.53, rel=1e-6)
    assert spreads.i_leak == pytest.approx(2e-12 * 3.9e-3 / math.sqrt(0.065), rel=1e-6)
    charge = 0.5 * 0.15 * 0.13e-12 * 3.9 * 8.854e-12 / 2.2404e-9 * 3.9e-3 / math.sqrt(0.15 * 0.13)
    assert spreads.dv_trip_column == pytest.approx(charge / 50e-15 / 20.0, rel=1e-6)
    assert spread(gain_trip=40.0).dv_trip_column == pytest.approx(spreads.dv_trip_column / 2, rel=1e-6)
    assert spread(gm_over_id_sink=50.0).s_rel > 1.5 * spreads.s_rel
    assert spread(leak_per_volt=-2e-12).i_leak == pytest.approx(-spreads.i_leak)


def test_current_factor_sets_a_floor_under_the_slope_spread():
    floor = spread(gm_over_id_sink=0.0, gm_over_id_mirror=0.0, leak_per_volt=0.0)
    units = lambda count, area, percent: percent / math.sqrt(count * area)
    expected = math.sqrt(units(4, 40, 0.0033) ** 2 + units(8, 40, 0.0033) ** 2 + units(16, 60, 0.005) ** 2
                         + units(3, 60, 0.005) ** 2 + (0.01 / 53.8) ** 2)
    assert floor.s_rel == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("change", [{"c_couple": 0.0}, {"sink": -60.0}, {"reset": float("nan")}, {"branch": True}])
def test_impossible_size_fails(change):
    with pytest.raises(column_model.ModelError):
        column_model.Sizes(**({field: getattr(SIZES, field) for field in SIZES.__dataclass_fields__} | change))


def test_spreads_come_back_from_their_figures():
    spreads = spread()
    again = column_model.Spreads.from_figures({name: f"{value:.6g}" for name, value in spreads.figures().items()})
    for field in ("k_rel", "v_inj", "i_leak", "dv_trip_column", "s_rel"):
        assert getattr(again, field) == pytest.approx(getattr(spreads, field), rel=1e-5)
    figures = spreads.figures()
    with pytest.raises(column_model.ModelError):
        column_model.Spreads.from_figures({name: value for name, value in figures.items() if name != "sigma_slope_pct"})
    with pytest.raises(column_model.ModelError):
        column_model.Spreads.from_figures(figures | {"sigma_k_pct": "0.3.9"})
    with pytest.raises(column_model.ModelError):
        column_model.Spreads.from_figures(figures | {"sigma_v_inj_mv": -0.1})


def test_noise_known_answer():
    parts = column_model.noise(plan(c_sn=25e-15), 27.0, gm_cmp=20e-6, gm_pol=10e-6, c_col=100e-15, a_v=15.0)
    kt = column_model.BOLTZMANN * 300.15
    assert parts["v_reset"] == pytest.approx(math.sqrt(kt / 25e-15), rel=1e-9)
    assert parts["v_cmp"] == pytest.approx(math.sqrt(2 / 3 * kt * 1.5 / (15 * 100e-15)), rel=1e-9)
    assert parts["v_sense"] == pytest.approx(math.hypot(parts["v_reset"], parts["v_cmp"]), rel=1e-9)
    larger = column_model.noise(plan(c_sn=50e-15), 27.0, gm_cmp=20e-6, gm_pol=10e-6, c_col=100e-15, a_v=15.0)
    assert larger["v_reset"] == pytest.approx(parts["v_reset"] / math.sqrt(2), rel=1e-9)
    with pytest.raises(column_model.ModelError):
        column_model.noise(plan(), 27.0, gm_cmp=0.0, gm_pol=10e-6, c_col=100e-15, a_v=15.0)


# BENCH MEASUREMENTS
def ramp_wave(time, count, step=0.597, s=2460.0, droop=0.19, base=0.0):
    tau = np.clip(time - count, 0, None)
    level = base + step - column_model.fall(tau, s, droop)
    # a sink that leaves saturation below 0.12 V
    return np.where(level < 0.12, 0.12 * np.exp((level - 0.12) / 0.12), level)


def row_wave(v_t=0.46, v_inj=7.8e-3, k=0.42, step=0.597, s=2460.0, droop=0.19, t0=2e-6, col_az=0.52, shift=0.03, trip_at=100e-6):
    time = np.arange(0, t0 + 262e-6, 20e-9)
    ramp = np.where(time < t0 + 9.5e-6, 0.0, np.where(time < t0 + 10e-6, step, ramp_wave(time, t0 + 10e-6, step, s, droop)))
    sn = np.where(time < t0 + 9e-6, v_t, v_t - v_inj) + k * ramp
    trip = t0 + trip_at
    rising = np.clip(col_az + shift + 0.015e6 * (time - trip), 0.05, 1.2)
    col = np.where(time < t0 + 9e-6, col_az, np.where(time < t0 + 10e-6, col_az + 15 * v_inj, rising))
    # pwm pulses after the reset opens and rises at the trip
    pulse = (time >= t0 + 9e-6) & (time < t0 + 9.5e-6)
    pwm = np.where(pulse | (time >= trip), 1.2, 0.0)
    return {"time": time, "sn": sn, "ramp": ramp, "col": col, "pwm": pwm}


def test_row_figures_known_answer():
    figures = model_bench.row_figures(row_wave(), 2e-6)
    assert figures["v_t"] == pytest.approx(0.46, abs=1e-6)
    assert figures["v_inj"] == pytest.approx(7.8e-3, abs=1e-6)
    assert figures["k_step"] == pytest.approx(0.42, rel=1e-4)
    assert figures["ramp_step"] == pytest.approx(0.597, abs=1e-4)
    assert figures["slope"] == pytest.approx(2460.0, rel=2e-3)
    assert figures["droop"] == pytest.approx(0.19, abs=0.01)
    assert figures["col_release"] == pytest.approx(0.52 + 15 * 7.8e-3, abs=1e-6)
    levels = model_bench.trip_levels(row_wave(), 2e-6)
    assert levels["col_az"] == pytest.approx(0.52, abs=1e-6)
    assert levels["col_trip"] == pytest.approx(0.55, abs=1e-3)


def test_row_figures_catch_a_factor_of_two_and_a_sign():
    assert model_bench.row_figures(row_wave(s=4920.0), 2e-6)["slope"] == pytest.approx(4920.0, rel=5e-3)
    assert model_bench.row_figures(row_wave(v_inj=-7.8e-3), 2e-6)["v_inj"] == pytest.approx(-7.8e-3, abs=1e-6)
    assert model_bench.row_figures(row_wave(k=0.21), 2e-6)["k_step"] == pytest.approx(0.21, rel=1e-4)
    assert model_bench.trip_levels(row_wave(shift=-0.03), 2e-6)["col_trip"] == pytest.approx(0.49, abs=1e-3)
    assert model_bench.trip_levels(row_wave(shift=0.06), 2e-6)["col_trip"] == pytest.approx(0.58, abs=1e-3)


def ramp_row(s, droop=0.19, step=0.597, t0=2e-6):
    time = np.arange(0, t0 + 265e-6, 20e-9)
    return time, np.where(time < t0 + 10e-6, step, ramp_wave(time, t0 + 10e-6, step, s, droop))


@pytest.mark.parametrize("s", [2460.0, 615.0])
def test_ramp_fit_known_answer_for_a_normal_and_a_slow_ramp(s):
    step, slope, droop = model_bench.ramp_fit(*ramp_row(s), 2e-6, 267e-6)
    assert step == pytest.approx(0.597, abs=1e-4)
    assert slope == pytest.approx(s, rel=2e-3)
    assert droop == pytest.approx(0.19, abs=0.01)


def test_ramp_fit_of_the_slow_ramp_ends_where_the_row_does():
    time, ramp = ramp_row(615.0)
    assert ramp[-1] > column.RAMP_BOTTOM + 0.2
    _, slope, _ = model_bench.ramp_fit(time, ramp, 2e-6, 267e-6)
    assert slope == pytest.approx(615.0, rel=2e-3)
    assert model_bench.ramp_fit(*ramp_row(1230.0), 2e-6, 267e-6)[1] == pytest.approx(1230.0, rel=2e-3)


@pytest.mark.parametrize("shape", ["rising", "flat", "above", "below"])
def test_ramp_fit_fails_on_a_ramp_that_can_t_be_measured(shape):
    time, ramp = ramp_row(2460.0)
    ramp = {"rising": 0.6 - ramp, "flat": np.full_like(ramp, 0.3), "above": np.full_like(ramp, 0.597),
            "below": np.full_like(ramp, 0.1)}[shape]
    with pytest.raises(waveform.WaveError):
        model_bench.ramp_fit(time, ramp, 2e-6, 267e-6)


def test_row_figures_fail_on_missing_or_flat_waves():
    wave = row_wave()
    with pytest.raises(waveform.WaveError):
        model_bench.row_figures({name: value for name, value in wave.items() if name != "col"}, 2e-6)
    with pytest.raises(waveform.WaveError):
        model_bench.row_figures(wave | {"ramp": np.zeros_like(wave["time"])}, 2e-6)
    with pytest.raises(waveform.WaveError):
        model_bench.row_figures({name: value[:2000] for name, value in wave.items()}, 2e-6)
    with pytest.raises(waveform.WaveError):
        model_bench.trip_levels({name: value for name, value in wave.items() if name != "pwm"}, 2e-6)
    with pytest.raises(waveform.WaveError):
        model_bench.trip_levels(row_wave(trip_at=400e-6), 2e-6)


def comparator(sn, v_t=0.462, gain=15.0):
    return np.clip(v_t + gain * (v_t - sn), 0.0, 1.2)


def test_trip_known_answer():
    sn = np.arange(0.382, 0.482, 0.0005)
    figures = model_bench.trip({"sn": sn, "col": comparator(sn)}, 0.462, 0.212)
    assert figures["dv_trip"] == pytest.approx(0.212 / 15, rel=1e-3)
    assert figures["a_v_trip"] == pytest.approx(15.0, rel=1e-3)
    assert figures["a_v_small"] == pytest.approx(15.0, rel=1e-3)
    assert figures["col_t"] == pytest.approx(0.462, abs=1e-6)
    doubled = model_bench.trip({"sn": sn, "col": comparator(sn, gain=30.0)}, 0.462, 0.212)
    assert doubled["dv_trip"] == pytest.approx(figures["dv_trip"] / 2, rel=1e-3)


def test_trip_above_v_t_when_col_out_trips_below_its_stored_level():
    sn = np.arange(0.382, 0.482, 0.0005)
    figures = model_bench.trip({"sn": sn, "col": comparator(sn) + 0.3}, 0.462, -0.09)
    assert figures["dv_trip"] == pytest.approx(-0.09 / 15, rel=1e-3)
    assert figures["col_t"] == pytest.approx(0.762, abs=1e-6)


def test_trip_fails_on_a_follower_or_a_short_sweep():
    sn = np.arange(0.382, 0.482, 0.0005)
    with pytest.raises(waveform.WaveError):
        model_bench.trip({"sn": sn, "col": 0.924 - comparator(sn)}, 0.462, 0.212)
    with pytest.raises(waveform.WaveError):
        model_bench.trip({"sn": sn[:100], "col": comparator(sn[:100])}, 0.462, 0.212)
    with pytest.raises(waveform.WaveError):
        model_bench.trip({"sn": sn}, 0.462, 0.212)


def test_leakage_known_answer():
    sn = np.linspace(0.46, 0.72, 25)
    leak = 0.05e-12 * np.exp(12 * (sn - 0.46))
    figures = model_bench.leakage({"sn": sn, "leak": leak})
    expected = 0.05e-12 * (math.exp(12 * 0.26) - 1) / 12 / 0.26
    assert figures["i_leak"] == pytest.approx(expected, rel=5e-3)
    assert figures["leak_log_slope"] == pytest.approx(12.0, rel=1e-6)
    assert model_bench.leakage({"sn": sn, "leak": 2 * leak})["i_leak"] == pytest.approx(2 * expected, rel=5e-3)


def test_leakage_fails_when_the_node_charges_or_data_is_missing():
    sn = np.linspace(0.46, 0.72, 25)
    with pytest.raises(waveform.WaveError):
        model_bench.leakage({"sn": sn, "leak": -0.1e-12 * np.ones_like(sn)})
    with pytest.raises(waveform.WaveError):
        model_bench.leakage({"leak": np.ones_like(sn)})


def test_parameters_from_block_figures():
    row = {"v_inj": 7.8e-3, "ramp_step": 0.597, "slope": 2460.0, "droop": 0.19}
    static = {"c_sn": 24.4e-15, "c_ramp": 10.4e-15, "c_sn_free": 30.1e-15}
    params = model_bench.parameters(row, static, {"dv_trip": 11.3e-3}, {"i_leak": 0.15e-12})
    assert params.k == pytest.approx(10.4 / 24.4)
    assert params.dv_miller == pytest.approx((30.1 - 24.4) / 24.4 * (11.3e-3 - 7.8e-3), rel=1e-9)
    assert model_bench.parameters(row, static, {"dv_trip": -0.7e-3}, {"i_leak": 0.15e-12}).dv_miller < 0


# DECKS
def test_resolve_inlines_includes_and_root(tmp_path):
    (tmp_path / "include").mkdir()
    (tmp_path / "include" / "inner.spice").write_text(".subckt inner a b\nR1 a b 1k\n.ends inner\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include include/inner.spice\n.model m d_cosim sim_args=[\"$ROOT/seq.vvp\"]\n")
    text = model_bench.resolve(deck, tmp_path)
    assert ".subckt inner a b" in text
    assert ".include" not in text
    assert f'"{tmp_path}/seq.vvp"' in text


def test_resolve_fails_on_a_missing_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include nowhere.spice\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.resolve(deck, tmp_path)


def test_resolve_takes_a_quoted_include_with_a_space(tmp_path):
    (tmp_path / "inner folder").mkdir()
    (tmp_path / "inner folder" / "inner.spice").write_text("R1 a b 1k\n")
    deck = tmp_path / "deck.sp"
    deck.write_text('title\n.include "inner folder/inner.spice"\n')
    assert model_bench.resolve(deck, tmp_path).splitlines() == ["title", "R1 a b 1k"]


ROOT = Path(__file__).resolve().parents[1]
BUILD = b"#! vvp stand-in\n"


def project(tmp_path, build=True):
    """The column bench's decks under a root with capitals and a space, as a clone may lie."""
    root = tmp_path / "Chip Work" / "Model_Bench"
    shutil.copytree(ROOT / "benches", root / "benches", ignore=shutil.ignore_patterns("post"))
    (root / "design").mkdir()
    shutil.copy(ROOT / "design" / "salpix_col.spice", root / "design")
    if build:
        (root / "build" / "seq").mkdir(parents=True)
        (root / "build" / "seq" / "salpix_seq.vvp").write_bytes(BUILD)
    cells = tmp_path / "cells.spice"
    cells.write_text("".join(f".subckt {name} a b\n.ends {name}\n" for name in model_bench.CELLS + ["sg13g2_buf_1"]))
    return root, cells


def test_column_deck_is_the_bench_deck_after_header_and_cells(tmp_path):
    root, cells = project(tmp_path)
    folder = tmp_path / "Run" / "column"
    text = model_bench.column_deck("header.spice", cells, root, folder)
    lines = text.splitlines()
    assert lines[0] == (root / "benches" / "column.sp").read_text().splitlines()[0]
    assert lines[1:3] == ['.include "header.spice"', f'.include "{cells}"']
    assert ".subckt salpix_col" in text and ".subckt row_drivers" in text
    assert "$ROOT" not in text


def test_column_deck_names_a_copy_of_the_sequencer_build_by_a_lower_case_name(tmp_path):
    root, cells = project(tmp_path)
    folder = tmp_path / "Run" / "column"
    text = model_bench.column_deck("header.spice", cells, root, folder)
    cosim = [line for line in text.splitlines() if "d_cosim" in line]
    assert len(cosim) == 1
    assert 'sim_args=["salpix_seq.vvp"]' in cosim[0]
    assert cosim[0].lower() == cosim[0] and str(root) not in cosim[0]
    assert (folder / "salpix_seq.vvp").read_bytes() == BUILD


def test_column_deck_fails_without_the_sequencer_build(tmp_path):
    root, cells = project(tmp_path, build=False)
    folder = tmp_path / "Run" / "column"
    with pytest.raises(model_bench.BenchError, match="make seq"):
        model_bench.column_deck("header.spice", cells, root, folder)
    assert not (folder / "salpix_seq.vvp").exists()


def test_cosim_builds_take_a_relative_path_from_the_root_and_need_one_build(tmp_path):
    (tmp_path / "Seq").mkdir()
    (tmp_path / "Seq" / "Logic.vvp").write_bytes(BUILD)
    text = model_bench.cosim_builds('.model u d_cosim simulation="ivlng" sim_args=["Seq/Logic.vvp"]', tmp_path, tmp_path / "run")
    assert text == '.model u d_cosim simulation="ivlng" sim_args=["logic.vvp"]'
    assert (tmp_path / "run" / "logic.vvp").read_bytes() == BUILD
    with pytest.raises(model_bench.BenchError):
        model_bench.cosim_builds(".model u d_cosim simulation=\"ivlng\"", tmp_path, tmp_path / "run")


def test_column_deck_fails_on_a_cell_defined_twice(tmp_path):
    root, cells = project(tmp_path)
    cells.write_text(".subckt salpix_col a b\n.ends salpix_col\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.column_deck("header.spice", cells, root, tmp_path / "column")


# CO-SIMULATION WATCH
UNLOADED = ["/tmp/salpix_root/build/seq/salpix_seq.vvp: Unable to open input file.",
            "Instance: a.xseq.aseq   Message: Warning: mismatched XSPICE/co-simulator input counts: 4/0.",
            "Instance: a.xseq.aseq   Message: Warning: mismatched XSPICE/co-simulator output counts: 50/0.",
            "d_cosim failed to load simulation binary ivlng.",
            "salpix_seq.vvp:1: syntax error"]


def test_cosim_loaded_passes_the_column_s_own_start():
    model_bench.cosim_loaded(CASES / "column_seq_loaded.log")


def test_cosim_loaded_fails_on_a_column_without_its_sequencer():
    with pytest.raises(model_bench.BenchError, match="salpix_seq.vvp:1: syntax error"):
        model_bench.cosim_loaded(CASES / "column_seq_unloaded.log")


@pytest.mark.parametrize("line", UNLOADED)
def test_cosim_loaded_fails_on_each_failure_line(tmp_path, line):
    log = tmp_path / "column.log"
    lines = (CASES / "column_seq_loaded.log").read_text().splitlines()
    log.write_text("\n".join(lines[:10] + [line] + lines[10:]) + "\n")
    with pytest.raises(model_bench.BenchError, match="did not load"):
        model_bench.cosim_loaded(log)


def test_cosim_loaded_fails_without_a_log(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.cosim_loaded(tmp_path / "column.log")


def test_a_run_is_stopped_when_the_watched_column_does_not_load(tmp_path):
    watched = tmp_path / "column.log"
    watched.write_text((CASES / "column_seq_unloaded.log").read_text())
    log = open(tmp_path / "row.log", "w")
    process = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(120)"], stdout=log)
    with pytest.raises(model_bench.BenchError, match="did not load"):
        model_bench.finish(process, log, tmp_path, "row", watched=[watched])
    assert process.returncode == -signal.SIGKILL
    assert log.closed


def test_a_run_ends_normally_beside_a_loaded_column(tmp_path):
    watched = tmp_path / "column.log"
    watched.write_text((CASES / "column_seq_loaded.log").read_text())
    log = open(tmp_path / "row.log", "w")
    process = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(1.5); print('done')"], stdout=log)
    model_bench.finish(process, log, tmp_path, "row", watched=[watched])
    assert process.returncode == 0 and (tmp_path / "row.log").read_text() == "done\n"


def test_cells_add_the_kit_buffer_once(tmp_path, monkeypatch):
    library = tmp_path / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice"
    library.mkdir(parents=True)
    (library / "sg13g2_stdcell.spice").write_text(".subckt sg13g2_buf_1 X A VDD VSS\nR1 X A 1\n.ends\n.subckt sg13g2_buf_2 X A VDD VSS\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    leaves = "".join(f".subckt {name} a\n.ends\n" for name in model_bench.CELLS)
    text = model_bench.cells(leaves)
    assert model_bench.subcircuit_names(text).count("sg13g2_buf_1") == 1
    assert "sg13g2_buf_2" not in text
    assert model_bench.cells(text) == text
    with pytest.raises(model_bench.BenchError):
        model_bench.cells(leaves.replace("ramp_gen", "ramp_other"))


# RECORDS

def test_records_read_the_bench_log():
    figures = records.read_figures(CASES / "command_tt.log")
    assert figures["err_pct_fs"] == pytest.approx(0.390625)
    assert figures["column_code_1"] == 212
    params = column_model.Parameters.from_figures(figures)
    assert list(column_model.codes(params, LEVELS)) == [int(figures[f"model_code_{level}"]) for level in range(1, 9)]


def test_records_fail_on_a_missing_or_garbled_figure(tmp_path):
    text = (CASES / "command_tt.log").read_text()
    (tmp_path / "short.log").write_text(text.replace("gm_cmp_us = ", "gm_cmp = "))
    with pytest.raises(records.RecordError):
        records.read_figures(tmp_path / "short.log")
    (tmp_path / "garbled.log").write_text(text.replace("c_col_ff = 142.836", "c_col_ff = 142.8.36"))
    with pytest.raises(records.RecordError):
        records.read_figures(tmp_path / "garbled.log")
    with pytest.raises(records.RecordError):
        records.read_figures(tmp_path / "none.log")
    with pytest.raises(records.RecordError):
        records.corner_logs(tmp_path)


def test_records_transfer_curve_on_the_ideal_law():
    rows = records.transfer_rows(plan())
    assert len(rows) == len(records.CURVE)
    assert all(row[2] == row[3] for row in rows)
    assert all(abs(float(row[4])) < 1e-6 for row in rows)
    codes = [row[2] for row in rows]
    assert codes == sorted(codes, reverse=True) and codes[-1] == 0


def test_records_array_fpn_splits_pixels_and_columns():
    figures = records.read_figures(CASES / "command_tt.log")
    params = column_model.Parameters.from_figures(figures)
    fpn = records.array_fpn(params, figures)
    assert fpn["all"] ** 2 == pytest.approx(fpn["within"] ** 2 + fpn["between"] ** 2, rel=0.05)
    assert records.array_fpn(params, figures) == fpn
    flat = figures | {"sigma_slope_pct": 0.0}
    assert records.array_fpn(params, flat)["between"] < fpn["between"]


def test_printed_figures_must_all_be_there(tmp_path):
    log = tmp_path / "static.log"
    log.write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nv_t = 4.62e-01\nc_sn = 2.43e-14\n")
    assert model_bench.printed(log, ["v_t", "c_sn"]) == {"v_t": pytest.approx(0.462), "c_sn": pytest.approx(2.43e-14)}
    with pytest.raises(waveform.WaveError):
        model_bench.printed(log, ["v_t", "c_col"])
    with pytest.raises(waveform.WaveError):
        model_bench.printed(tmp_path / "none.log", ["v_t"])


# STATIC RUNS
CELLS = (CASES / "cells.spice").read_text()


def test_parked_col_out_ties_x_and_the_switch_s_far_side_to_vssa():
    text = model_bench.parked_col_out(CELLS)
    lines = text.strip().splitlines()
    assert lines[0].startswith(".subckt col_out_parked vdda vssa col az ramp_rst pd_n vbp pwm")
    assert lines[-3:] == ["Rpark_x x vssa 1e+12", "Rpark_far mid vssa 1e+12", ".ends col_out_parked"]
    own = CELLS[CELLS.index(".subckt col_out "):]
    assert len(lines) == len(own[:own.index(".ends")].strip().splitlines()) + 3


def test_parked_col_out_follows_a_renamed_node_and_fails_without_the_switch():
    renamed = CELLS.replace("XCc col x cap_cmim", "XCc col xin cap_cmim").replace("XMaz1 x az mid", "XMaz1 xin az mid")
    assert "Rpark_x xin vssa" in model_bench.parked_col_out(renamed)
    with pytest.raises(drawn.DrawnError):
        model_bench.parked_col_out(CELLS.replace("XMaz1 x az mid", "XMaz1 x pd_n mid"))


# An ASCII rawfile as ngspice writes one: a divider's mid node and its top, and the source's
# current, over the last three points of a transient. The known answer is the last point.
SETTLE_RAW = """Title: * raw case
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 3
Variables:
\t0\ttime\ttime
\t1\tv(mid)\tvoltage
\t2\tv(top)\tvoltage
\t3\ti(v1)\tcurrent
Values:
 0\t1.970000000000000e-06
\t7.999999242105779e-01
\t1.200000000000000e+00
\t-4.000000757894222e-04

 1\t1.990000000000000e-06
\t8.000000663157445e-01
\t1.200000000000000e+00
\t-3.999999336842556e-04

 2\t2.000000000000000e-06
\t7.999999492879601e-01
\t1.200000000000000e+00
\t-4.000000507120400e-04


"""


def settle_raw(folder, text=SETTLE_RAW):
    path = folder / "settle.raw"
    path.write_text(text)
    return path


def test_final_voltages_of_the_settling_run(tmp_path):
    voltages = model_bench.final_voltages(settle_raw(tmp_path))
    assert voltages == {"mid": pytest.approx(0.7999999492879601, abs=1e-15), "top": pytest.approx(1.2)}


def test_final_voltages_leave_out_internal_nodes(tmp_path):
    path = settle_raw(tmp_path, SETTLE_RAW.replace("v(top)", "n.xm1.nsg13_lv_nmos#gp"))
    assert set(model_bench.final_voltages(path)) == {"mid"}


@pytest.mark.parametrize("garble", [lambda text: text[:text.rindex("\t")], lambda text: text.replace("No. Points: 3", "No. Points: 4"),
                                    lambda text: text.replace("Values:", "Data:"), lambda text: text.replace("7.999999492879601e-01", "7.99.9e-01")])
def test_final_voltages_fail_on_a_garbled_or_missing_file(tmp_path, garble):
    with pytest.raises(model_bench.BenchError):
        model_bench.final_voltages(settle_raw(tmp_path, garble(SETTLE_RAW)))
    with pytest.raises(model_bench.BenchError):
        model_bench.final_voltages(tmp_path / "none.raw")


def sweep_file(path, scale, sn, col):
    path.write_text("v-sweep sn col\n" + "".join(f"{a:.6e} {b:.6e} {c:.6e}\n" for a, b, c in zip(scale, sn, col)))


def test_sweep_halves_join_into_one_rising_sweep(tmp_path):
    below, above = np.arange(0, -0.0805, -0.0005), np.arange(0, 0.0205, 0.0005)
    sweep_file(tmp_path / "below.txt", below, 0.46 + below, comparator(0.46 + below, 0.46))
    sweep_file(tmp_path / "above.txt", above, 0.46 + above, comparator(0.46 + above, 0.46))
    joined = model_bench.joined(tmp_path / "below.txt", tmp_path / "above.txt")
    assert len(joined["sn"]) == 201 and np.all(np.diff(joined["sn"]) > 0)
    assert joined["sn"][0] == pytest.approx(0.38) and joined["sn"][-1] == pytest.approx(0.48)
    assert model_bench.trip(joined, 0.46, 0.212)["dv_trip"] == pytest.approx(0.212 / 15, rel=1e-3)


def test_sweep_halves_fail_when_they_do_not_meet_or_the_lower_one_rises(tmp_path):
    below, above = np.arange(0, -0.0805, -0.0005), np.arange(0.001, 0.0205, 0.0005)
    sweep_file(tmp_path / "below.txt", below, 0.46 + below, 0.46 - below)
    sweep_file(tmp_path / "above.txt", above, 0.46 + above, 0.46 - above)
    with pytest.raises(waveform.WaveError, match="starts at"):
        model_bench.joined(tmp_path / "below.txt", tmp_path / "above.txt")
    with pytest.raises(waveform.WaveError, match="does not fall"):
        model_bench.joined(tmp_path / "above.txt", tmp_path / "above.txt")


def test_static_deck_starts_on_the_nodesets_with_newton_alone():
    deck = model_bench.static_deck("header.spice", "cells.spice", 0.25, {"col_r": 0.4635, "xout_c.x": 0.07}, 4.0)
    assert ".nodeset v(col_r)=0.4635\n.nodeset v(xout_c.x)=0.07" in deck
    assert "\noptran 1 0 0 0 10u 0\nop\n" in deck
    assert "gminsteps" not in deck and ".option itl2=1000\n" in deck
    assert "dc vsn_c 0 -0.08 -0.0005" in deck and "dc vsn_c 0 0.02 0.0005" in deck and "dc vsn_c 0 0.25000 0.010417" in deck
    assert deck.count("col_out_parked") == 3 and "let gm_pol = 4 * abs(" in deck


def test_settling_deck_ramps_every_supply_and_reference():
    deck = model_bench.settle_deck("header.spice", "cells.spice")
    assert "Vdda vdda 0 pwl(0 0 1u {vdd})" in deck and "Vddd vddd 0 pwl(0 0 1u {vddd})" in deck
    for name in "rch":
        assert f"Iref_{name} ibias_{name} 0 pwl(0 0 1u 1u)" in deck and f"Vref_{name} ref_{name} 0 pwl(0 0 1u 0.6)" in deck
    assert "tran 0.5u 2e-05 1.9e-05 uic" in deck and "write settle.raw" in deck


# FPN AGAINST THE FPN BENCH
def values_csv(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f'{row},"{where}",{value},% FS,extracted\n' for row, where, value in rows))
    return path


FPN_VALUES = [("model_agreement", "tt", 0.39), ("fpn", "tt, sigma of 30 samples", 0.136), ("fpn_stretch", "tt, sigma of 30 samples", 0.136),
              ("fpn", "ss_cold, sigma of 30 samples", 0.166), ("fpn", "ff_hot, sigma of 30 samples", 0.124)]


def test_fpn_bench_read_at_each_corner(tmp_path):
    bench = records.fpn_bench(CASES / "values.csv")
    assert {corner: (round(sigma, 4), samples) for corner, (sigma, samples) in bench.items()} == \
        {"tt": (0.1364, 30), "ss_cold": (0.1657, 30), "ff_hot": (0.1241, 30)}
    assert records.fpn_bench(values_csv(tmp_path / "values.csv", FPN_VALUES))["ff_hot"] == (0.124, 30)


@pytest.mark.parametrize("rows, message", [(FPN_VALUES[:3], "no fpn sigma at ss_cold, ff_hot"),
                                           (FPN_VALUES + [("fpn", "tt, sigma of 30 samples", 0.2)], "twice"),
                                           (FPN_VALUES[:1] + [("fpn", "tt", 0.136)] + FPN_VALUES[3:], "unreadable place")])
def test_fpn_bench_fails_on_a_missing_doubled_or_garbled_row(tmp_path, rows, message):
    with pytest.raises(records.RecordError, match=message):
        records.fpn_bench(values_csv(tmp_path / "values.csv", rows))
    with pytest.raises(records.RecordError):
        records.fpn_bench(tmp_path / "none.csv")


def test_fpn_rows_judge_the_ratio_either_way():
    bench = {"tt": (0.136, 30), "ss_cold": (0.166, 30), "ff_hot": (0.124, 30)}
    fpn = {"tt": {"all": 0.150}, "ss_cold": {"all": 0.205}, "ff_hot": {"all": 0.098}}
    rows = records.fpn_rows(fpn, bench)
    assert [row[4] for row in rows] == ["1.10", "1.23", "0.79"]
    assert [row[5] for row in rows] == ["yes", "no", "no"]
    assert records.fpn_rows({"tt": {"all": 0.136 * 1.19}, "ss_cold": {"all": 0.166 * 0.81}, "ff_hot": {"all": 0.124}}, bench)[0][5] == "yes"
    with pytest.raises(records.RecordError):
        records.fpn_rows(fpn, bench | {"tt": (0.0, 30)})
