import pytest

import az_loop
import waveform

COL_OUT = """.subckt col_out vdda vssa col az ramp_rst pd_n vbp pwm
*.PININFO vdda:B vssa:B col:I az:I ramp_rst:I pd_n:I vbp:I pwm:O
XMload y vbp vdda vdda sg13_lv_pmos w=1u l=8u
XMin1 y x vssa vssa sg13_lv_nmos w=0.15u
+ l=0.13u
XMaz1 x az mid vssa sg13_lv_nmos w=0.15u l=0.13u
XMaz2 mid az y vssa sg13_lv_nmos w=0.3u l=0.13u
XMhold mid az pd_n pd_n sg13_lv_pmos w=0.15u l=0.13u
XMp pwm y vdda vdda sg13_lv_pmos w=0.3u l=0.13u
XMn pwm y vssa vssa sg13_lv_nmos w=0.15u l=0.13u
XMblank y ramp_rst vssa vssa sg13_lv_nmos w=0.15u l=0.13u
XCc col x cap_cmim w=4.08u l=4.08u m=1
XCx x vssa cap_cmim w=12.25u l=12.25u m=1
.ends
"""


def device(text, name):
    return next(line for line in text.splitlines() if line.split()[0] == name)


def test_switch_is_cut_on_its_x_side():
    loop = az_loop.loop_col_out(COL_OUT)
    assert device(loop, "XMaz1").startswith("XMaz1 x_drv az mid vssa sg13_lv_nmos")
    assert device(loop, "XMaz2").startswith("XMaz2 mid az y vssa")
    assert device(loop, "XMin1").startswith("XMin1 y x vssa vssa sg13_lv_nmos w=0.15u l=0.13u")
    assert device(loop, "XCc") == "XCc col x cap_cmim w=4.08u l=4.08u m=1"
    assert loop.splitlines()[0] == ".subckt col_out_loop vdda vssa col az ramp_rst pd_n vbp pwm x x_drv"
    assert loop.splitlines()[-1] == ".ends col_out_loop"
    assert loop.count("x_drv") == 2


def test_switch_with_x_on_its_source():
    text = COL_OUT.replace("XMaz1 x az mid", "XMaz1 mid az x")
    assert device(az_loop.loop_col_out(text), "XMaz1").startswith("XMaz1 mid az x_drv vssa")


def test_exactly_one_switch_must_reach_x():
    with pytest.raises(waveform.WaveError, match="0 devices gated by az reach x"):
        az_loop.loop_col_out(COL_OUT.replace("XMaz1 x az", "XMaz1 other az"))
    doubled = COL_OUT.replace("XCc col", "XMaz3 x az y vssa sg13_lv_nmos w=0.15u l=0.13u\nXCc col")
    with pytest.raises(waveform.WaveError, match="2 devices gated by az reach x"):
        az_loop.loop_col_out(doubled)


def test_switch_gated_by_another_line_is_not_the_cut():
    with pytest.raises(waveform.WaveError, match="0 devices gated by az reach x"):
        az_loop.loop_col_out(COL_OUT.replace("XMaz1 x az mid", "XMaz1 x pd_n mid"))


def test_input_reached_by_the_switch_alone_fails():
    text = COL_OUT.replace("XMin1 y x ", "XMin1 y col ").replace("XCc col x", "XCc col vssa").replace("XCx x vssa", "XCx col vssa")
    with pytest.raises(waveform.WaveError, match="nothing but the switch reaches x"):
        az_loop.loop_col_out(text)


def test_missing_subcircuit_fails():
    with pytest.raises(waveform.WaveError, match="no .subckt col_out"):
        az_loop.loop_col_out(COL_OUT.replace("col_out", "col_buf"))


def test_port_named_x_fails():
    with pytest.raises(waveform.WaveError, match="already has a port named x"):
        az_loop.loop_col_out(COL_OUT.replace("vbp pwm\n", "vbp pwm x\n", 1))


def test_unknown_element_fails():
    with pytest.raises(waveform.WaveError, match="does not know element"):
        az_loop.loop_col_out(COL_OUT.replace("XCc col", "E1 y vssa x vssa 10\nXCc col"))


def test_deck_drives_az_and_injects_at_x():
    text = az_loop.deck("header.spice", "cells.spice")
    assert "Xout vdda 0 col vddd vddd vddd vbp pwm x x_drv col_out_loop" in text
    assert "Vinj x x_drv dc 0 ac 1" in text
    assert "let tv = -v(x_drv) / v(x)" in text
    assert "Iph sn7 0 41p" in text
