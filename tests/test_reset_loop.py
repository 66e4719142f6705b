import numpy as np
import pytest

import reset_loop
import waveform

FREQUENCY = np.logspace(3, 11, 2001)


def two_pole(gain, first, second):
    s = 2j * np.pi * FREQUENCY
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def expected(gain, first, second):
    """Phase margin of the two-pole loop, from its exact unity crossing."""
    magnitude = lambda f: gain / np.sqrt((1 + (f / first) ** 2) * (1 + (f / second) ** 2))
    low, high = first, 1e12
    for _ in range(200):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    return 180 - np.degrees(np.arctan(low / first) + np.arctan(low / second)), low


def test_two_pole_margin():
    figures = reset_loop.margin(FREQUENCY, two_pole(100, 1e5, 1e8))
    pm, crossing = expected(100, 1e5, 1e8)
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.3)
    assert figures["f_unity_mhz"] == pytest.approx(crossing / 1e6, rel=0.01)
    assert figures["loop_gain_db"] == pytest.approx(40, abs=0.01)


def test_close_poles_give_a_small_margin():
    figures = reset_loop.margin(FREQUENCY, two_pole(1000, 1e6, 2e6))
    assert figures["pm_deg"] == pytest.approx(expected(1000, 1e6, 2e6)[0], abs=0.3)
    assert figures["pm_deg"] < 10


def test_three_poles_can_be_unstable():
    s = 2j * np.pi * FREQUENCY
    loop = 1000 / (1 + s / 2e6) ** 3
    assert reset_loop.margin(FREQUENCY, loop)["pm_deg"] < 0


def test_loop_below_one_fails():
    with pytest.raises(waveform.WaveError, match="never falls"):
        reset_loop.margin(FREQUENCY, two_pole(0.5, 1e5, 1e8))


def test_middlebrook_recovers_a_loaded_loop():
    """Tv and Ti of a transconductor loop with finite impedances on both sides of the break."""
    s = 2j * np.pi * FREQUENCY
    gm, driver, load = 20e-6, 1 / (1e-6 + s * 200e-15), 1 / (s * 23e-15 + 1e-12)
    tv = gm * driver + driver / load
    ti = gm * load + load / driver
    loop = (tv * ti - 1) / (tv + ti + 2)
    assert np.allclose(loop, gm * driver * load / (driver + load))


PIXEL = """.subckt pixel col ramp rst sel sn vssa
XMsel col sel drain vssa sg13_lv_nmos w=0.5u l=0.13u
XMrst1 mid rst sn vssa sg13_lv_nmos w=0.15u l=0.13u
XMcmp drain sn vssa vssa sg13_lv_nmos w=0.8u l=0.13u
.ends
"""
ARRAY = ".subckt pix_array vdda vssa vbp col ramp\n+ " + " ".join(f"rst{row}" for row in range(15, -1, -1)) + "\n" + "".join(
    f"Xpix{row} col ramp rst{row} sel{row} sn{row} vssa pixel\n" for row in range(16)) + ".ends pix_array\n"


def test_split_pixel_moves_only_the_reset_switch():
    split = reset_loop.split_pixel(PIXEL)
    assert "XMrst1 mid rst sn_drv vssa" in split
    assert "XMcmp drain sn vssa vssa" in split
    assert split.splitlines()[0] == ".subckt pixel_loop col ramp rst sel sn vssa sn_drv"


def test_split_pixel_needs_exactly_one_switch():
    with pytest.raises(waveform.WaveError, match="0 reset switches"):
        reset_loop.split_pixel(PIXEL.replace("mid rst sn", "mid rst other"))
    doubled = PIXEL.replace(".ends", "XMrst3 sn rst mid2 vssa sg13_lv_nmos w=0.15u l=0.13u\n.ends")
    with pytest.raises(waveform.WaveError, match="2 reset switches"):
        reset_loop.split_pixel(doubled)


def test_split_array_replaces_pixel_seven():
    split = reset_loop.split_array(ARRAY)
    assert "Xpix7 col ramp rst7 sel7 sn7 vssa sn_drv pixel_loop" in split
    assert "Xpix6 col ramp rst6 sel6 sn6 vssa pixel" in split
    assert split.splitlines()[0].endswith("rst0 sn_drv")


def test_missing_subcircuit_fails():
    with pytest.raises(waveform.WaveError, match="no .subckt pix_array"):
        reset_loop.split_array(PIXEL)
