from pathlib import Path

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
*.PININFO col:B ramp:B rst:I sel:I sn:B vssa:B
XMsel col sel drain vssa sg13_lv_nmos w=2u l=0.13u
XMcmp drain sn vssa vssa sg13_lv_nmos w=0.8u l=0.13u
XMrst2 drain rst mid vssa sg13_lv_nmos w=0.15u l=0.13u
XMrst1 mid rst sn vssa sg13_lv_nmos w=0.15u
+ l=0.13u
XMhold mid rst sel sel sg13_lv_pmos w=0.15u l=0.13u
XCramp ramp sn cap_cmim w=2.53u l=2.53u m=1
XCsn sn vssa cparasitic C=1f
.ends
"""
ARRAY = ".subckt pix_array vdda vssa vbp col ramp\n+ " + " ".join(f"rst{row}" for row in range(15, -1, -1)) + "\n" + "".join(
    f"Xpix{row} col ramp rst{row} sel{row} sn{row} vssa pixel\n" for row in range(16)) + """XMpol1 col vbp vdda vdda sg13_lv_pmos w=5u l=8u
.ends pix_array
"""
FLAT = Path(__file__).parent / "cases" / "pix_array_flat.spice"


def device(text, name):
    return next(line for line in text.splitlines() if line.split()[0] == name)


def test_schematic_pixel_seven_is_cut_at_its_reset_switch():
    loop = reset_loop.loop_array(PIXEL + ARRAY)
    assert device(loop, "XMrst1_xpix7").startswith("XMrst1_xpix7 xpix7_mid rst7 sn_drv vssa sg13_lv_nmos")
    assert device(loop, "XMcmp_xpix7").startswith("XMcmp_xpix7 xpix7_drain sn7 vssa vssa")
    assert device(loop, "XCramp_xpix7").startswith("XCramp_xpix7 ramp sn7 cap_cmim")
    assert device(loop, "XMrst1_xpix6").startswith("XMrst1_xpix6 xpix6_mid rst6 sn6 vssa")
    assert device(loop, "XMpol1").startswith("XMpol1 col vbp vdda vdda")
    assert loop.count("sn_drv") == 2
    assert loop.splitlines()[0].startswith(".subckt pix_array_loop vdda vssa vbp col ramp rst15")
    assert loop.splitlines()[0].endswith("rst0 sn_drv")
    assert loop.splitlines()[-1] == ".ends pix_array_loop"


def test_flat_netlist_is_cut_on_the_drain_side_too():
    loop = reset_loop.loop_array(FLAT.read_text())
    assert device(loop, "X9").startswith("X9 sn_drv rst7 xpix7_mid vssa")
    assert device(loop, "X3").startswith("X3 sn6 rst6 xpix6_mid vssa")
    assert device(loop, "X7").startswith("X7 vssa sn7 xpix7_drain vssa")
    assert device(loop, "C0") == "C0 sn7 vssa 1.21f"
    assert device(loop, "C1") == "C1 xpix7_mid sn7 0.08f"
    assert loop.splitlines()[0].endswith("sn1 sn0 sn_drv")


def test_source_side_switch_in_a_flat_netlist():
    text = FLAT.read_text().replace("X9 sn7 rst7 xpix7_mid", "X9 xpix7_mid rst7 sn7")
    assert device(reset_loop.loop_array(text), "X9").startswith("X9 xpix7_mid rst7 sn_drv vssa")


def test_exactly_one_switch_must_reach_the_sense_node():
    with pytest.raises(waveform.WaveError, match="0 devices gated by rst7 reach sn7"):
        reset_loop.loop_array(FLAT.read_text().replace("X9 sn7 rst7", "X9 xpix7_other rst7"))
    doubled = FLAT.read_text().replace("C0 sn7", "X13 xpix7_mid rst7 sn7 vssa sg13_lv_nmos w=0.15u l=0.13u\nC0 sn7")
    with pytest.raises(waveform.WaveError, match="2 devices gated by rst7 reach sn7"):
        reset_loop.loop_array(doubled)


def test_missing_subcircuit_fails():
    with pytest.raises(waveform.WaveError, match="no .subckt pix_array"):
        reset_loop.loop_array(PIXEL)


def test_unknown_element_fails():
    with pytest.raises(waveform.WaveError, match="does not know element"):
        reset_loop.loop_array(FLAT.read_text().replace("C2 col", "E1 col vssa sn7 vssa 1\nC2 col"))


def test_instance_with_a_port_missing_fails():
    text = PIXEL + ARRAY.replace("Xpix3 col ramp rst3 sel3 sn3 vssa pixel", "Xpix3 col ramp rst3 sel3 sn3 pixel")
    with pytest.raises(waveform.WaveError, match="Xpix3 does not match"):
        reset_loop.loop_array(text)
