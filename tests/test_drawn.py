import math
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import column_model  # noqa: E402
import drawn  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model"
EXTRACTED = (CASES / "cells.spice").read_text()  # the model bench's netlist, pix_array extracted
SCHEMATIC = (CASES / "cells_schematic.spice").read_text()  # the same leaves, pix_array with its pixel subcircuit
CJ, CJSW = 1.5e-15, 40e-18  # cmim_core at cap_typ


def cmim(width, length):
    return drawn.cmim_capacitance(width, length, CJ, CJSW)


def sizes(text=EXTRACTED):
    return drawn.sizes(text, cmim)


def changed(text, old, new, count=1):
    assert text.count(old) == count, f"{old!r} is in the case {text.count(old)} times"
    return text.replace(old, new)


def spreads(drawn_sizes):
    params = column_model.Parameters(k=0.428, a=0.597, s=2460.0, c_sn=24.4e-15)
    return column_model.kit_spreads(params, drawn_sizes, gm_over_id_sink=25.0, gm_over_id_mirror=16.0, gain_trip=16.0,
                                    leak_per_volt=1.8e-12)


# SIZES
def test_sizes_known_answer_from_the_extracted_array():
    found = sizes()
    assert found.c_ramp == pytest.approx(2.53 ** 2)
    assert found.c_r == pytest.approx(53.8 ** 2)
    assert found.reset == pytest.approx(0.15 * 0.13)
    assert found.comparator == pytest.approx(0.5 * 0.13)
    assert found.vbp_diode == pytest.approx(4 * 5 * 8)
    assert found.branch == pytest.approx(8 * 5 * 8)
    assert found.vbn_diode == pytest.approx(16 * 1.5 * 40)
    assert found.sink == pytest.approx(3 * 1.5 * 40)
    assert found.switch == pytest.approx(0.15 * 0.13)
    assert found.c_couple == pytest.approx(CJ * 5.77 ** 2 + CJSW * 4 * 5.77)


def test_schematic_and_extracted_array_give_the_same_sizes():
    assert sizes(SCHEMATIC) == sizes()


def test_source_units_known_answer():
    assert drawn.source_units(EXTRACTED) == pytest.approx(4.0)
    assert drawn.source_units(SCHEMATIC) == pytest.approx(4.0)
    wider = changed(SCHEMATIC, "XMdiode1 vbp vbp vdda vdda sg13_lv_pmos w=5u", "XMdiode1 vbp vbp vdda vdda sg13_lv_pmos w=10u")
    assert drawn.source_units(wider) == pytest.approx(2.0)


def test_coupling_capacitor_doubled_halves_the_switch_term():
    area = 5.77 * math.sqrt(2)
    doubled = changed(EXTRACTED, "XCc col x cap_cmim w=5.77u l=5.77u", f"XCc col x cap_cmim w={area:.6f}u l={area:.6f}u")
    before, after = spreads(sizes()), spreads(sizes(doubled))
    assert after.dv_trip_column == pytest.approx(before.dv_trip_column * cmim(5.77, 5.77) / cmim(area, area), rel=1e-9)
    assert after.dv_trip_column == pytest.approx(before.dv_trip_column / 2, rel=0.01)
    assert (after.k_rel, after.s_rel, after.v_inj) == (before.k_rel, before.s_rel, before.v_inj)


def test_larger_ramp_capacitor_narrows_the_pixel_spread():
    larger = changed(EXTRACTED, "cap_cmim l=2.53u w=2.53u", "cap_cmim l=5.06u w=5.06u", count=18)
    assert spreads(sizes(larger)).k_rel == pytest.approx(spreads(sizes()).k_rel / 2, rel=1e-9)


def test_wider_reset_device_raises_the_injection_spread():
    reset = "sn{row} rst{row} xpix{row}_mid vssa sg13_lv_nmos ad=11.1965p pd=13.52u as=0.1005p ps=1.34u w=0.15u"
    wider = EXTRACTED
    for row in range(16):
        wider = changed(wider, reset.format(row=row), reset.format(row=row).replace("w=0.15u", "w=0.6u"))
    # the charge grows with the area and its threshold spread falls with its root
    assert spreads(sizes(wider)).v_inj == pytest.approx(spreads(sizes()).v_inj * 2, rel=1e-9)


def test_long_sink_units_narrow_the_slope_spread_by_their_share():
    longer = changed(SCHEMATIC, "vssa sg13_lv_nmos w=1.5u l=40u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u\nXMsink2",
                     "vssa sg13_lv_nmos w=1.5u l=160u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u\nXMsink2")
    longer = changed(longer, "XMsink2 sink1 vbn sink2 vssa sg13_lv_nmos w=1.5u l=40u", "XMsink2 sink1 vbn sink2 vssa sg13_lv_nmos w=1.5u l=160u")
    longer = changed(longer, "XMsink3 sink2 vbn vssa vssa sg13_lv_nmos w=1.5u l=40u", "XMsink3 sink2 vbn vssa vssa sg13_lv_nmos w=1.5u l=160u")
    assert sizes(longer).sink == pytest.approx(4 * sizes().sink)
    nmos = lambda area: column_model.mirror_current(25.0, column_model.nmos_vth(area), 0.005 / math.sqrt(area))
    before, after = spreads(sizes()).s_rel, spreads(sizes(longer)).s_rel
    assert before ** 2 - after ** 2 == pytest.approx(nmos(180) ** 2 - nmos(720) ** 2, rel=1e-9)
    assert nmos(720) == pytest.approx(nmos(180) / 2, rel=1e-9)


def test_a_pixel_drawn_apart_fails():
    apart = changed(EXTRACTED, "X37 ramp sn7 cap_cmim l=2.53u w=2.53u", "X37 ramp sn7 cap_cmim l=2.6u w=2.53u")
    with pytest.raises(drawn.DrawnError, match="drawn in 2 ways"):
        sizes(apart)


@pytest.mark.parametrize("line, message", [
    ("XCc col x cap_cmim w=5.77u l=5.77u m=1\n", "0 cap_cmim on col"),
    ("XCr ramp vssa cap_cmim w=53.8u l=53.8u m=1\n", "0 cap_cmim from ramp to vssa"),
    ("XMaz1 x az mid vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u\n", "0 nMOS gated by az on x"),
])
def test_a_netlist_without_the_device_fails(line, message):
    with pytest.raises(drawn.DrawnError, match=message):
        sizes(changed(EXTRACTED, line, ""))


def test_a_netlist_without_a_diode_or_a_cell_fails():
    no_diode = SCHEMATIC
    for unit in range(1, 17):
        no_diode = changed(no_diode, f"XMvbn{unit} vbn vbn vssa", f"XMvbn{unit} vbn_open vbn vssa")
    with pytest.raises(drawn.DrawnError, match="no nMOS diode on vbn"):
        sizes(no_diode)
    with pytest.raises(drawn.DrawnError, match="no subcircuit ramp_gen"):
        sizes(changed(EXTRACTED, ".subckt ramp_gen", ".subckt ramp_other"))


@pytest.mark.parametrize("size", ["w=5.7.7u", "w=", "w={W}", "w=abc"])
def test_a_garbled_size_fails(size):
    with pytest.raises(drawn.DrawnError, match="w of XCc"):
        sizes(changed(EXTRACTED, "XCc col x cap_cmim w=5.77u", f"XCc col x cap_cmim {size}"))


def test_a_multiplied_coupling_capacitor_fails():
    with pytest.raises(drawn.DrawnError, match="m=2"):
        sizes(changed(EXTRACTED, "XCc col x cap_cmim w=5.77u l=5.77u m=1", "XCc col x cap_cmim w=5.77u l=5.77u m=2"))


@pytest.mark.parametrize("text, value", [("5.77u", 5.77e-6), ("0.1005p", 0.1005e-12), ("1meg", 1e6), ("2", 2.0),
                                         ("30f", 30e-15), ("1e-15", 1e-15), ("0.13um", 0.13e-6)])
def test_number_known_answer(text, value):
    assert drawn.number(text) == pytest.approx(value)


# KIT CAPACITANCE
def test_cmim_capacitance_known_answer():
    assert drawn.cmim_capacitance(5.77, 5.77, CJ, CJSW) == pytest.approx(50.8625e-15, rel=1e-6)
    assert drawn.cmim_capacitance(17.32, 17.32, CJ, CJSW) == pytest.approx(CJ * 300.0 + CJSW * 69.28, rel=1e-6)
    with pytest.raises(drawn.DrawnError):
        drawn.cmim_capacitance(0.0, 5.77, CJ, CJSW)


def header(section):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the kit's folder"
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    return f"* corner\n.lib {kit}/cornerMOSlv.lib mos_tt\n.lib {kit}/cornerCAP.lib {section}\n"


@pytest.mark.parametrize("section, per_area", [("cap_typ", 1.5e-15), ("cap_wcs", 1.65e-15), ("cap_bcs", 1.35e-15)])
def test_cmim_figures_from_the_kit_at_each_corner(section, per_area):
    assert drawn.cmim_figures(header(section)) == (pytest.approx(per_area), pytest.approx(40e-18))


def test_cmim_figures_fail_without_the_kit_or_its_section():
    with pytest.raises(drawn.DrawnError, match="no section"):
        drawn.cmim_figures("* corner\n.lib /nokit/models/cornerMOSlv.lib mos_tt\n")
    with pytest.raises(drawn.DrawnError, match="no such file"):
        drawn.cmim_figures("* corner\n.lib /nokit/models/cornerCAP.lib cap_typ\n")
