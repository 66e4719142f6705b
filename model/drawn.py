"""Drawn sizes of the column's devices, read from the leaf netlists and the kit's capacitor models."""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import column_model

# the netlists are read and flattened as the loop benches read them
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "post"))
import reset_loop  # noqa: E402

NMOS, PMOS, CMIM = "sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim"
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.IGNORECASE)


class DrawnError(Exception):
    pass


def number(text, what="value"):
    """A SPICE number with its scale suffix, 5.77u as 5.77e-6."""
    match = NUMBER.fullmatch(str(text).strip())
    if not match:
        raise DrawnError(f"{what} is {text!r}, not a number")
    value = float(match[1]) * SUFFIX.get((match[2] or "").lower(), 1.0)
    if not math.isfinite(value):
        raise DrawnError(f"{what} is {text!r}, not a number")
    return value


# NETLISTS
@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple
    kind: str
    params: dict

    def size(self, key, default=None):
        if key not in self.params:
            if default is None:
                raise DrawnError(f"{self.name} ({self.kind}) has no {key}")
            return default
        return number(self.params[key], f"{key} of {self.name}")

    def sides(self):
        """W and L in um, and m."""
        width, length, count = self.size("w"), self.size("l"), self.size("m", 1.0)
        if min(width, length, count) <= 0:
            raise DrawnError(f"{self.name} is drawn {width:g} by {length:g}, m={count:g}")
        if self.kind == CMIM and count != 1:
            raise DrawnError(f"{self.name} is a cap_cmim with m={count:g}, which the model does not take")
        return width * 1e6, length * 1e6, count

    def area(self):
        """Gate area m W L of a MOS instance, or plate area W L of a cap_cmim, in um2."""
        width, length, count = self.sides()
        return count * width * length

    def aspect(self):
        """m W / L of a MOS instance."""
        width, length, count = self.sides()
        return count * width / length

    def terminal(self, index):
        return self.nodes[index].lower()


def device(line):
    words = line.split()
    positional = [word for word in words if "=" not in word]
    params = dict(word.lower().split("=", 1) for word in words if "=" in word)
    if len(positional) < 3:
        raise DrawnError(f"unreadable instance: {line!r}")
    return Device(positional[0], tuple(positional[1:-1]), positional[-1].lower(), params)


def flat_devices(cells, cell):
    """The kit devices under cell, through its own subcircuits, with the nodes named as in cell
    (cells as reset_loop.subcircuits reads them; its flattening names the inner nodes)."""
    if cell not in cells:
        raise DrawnError(f"the netlist has no subcircuit {cell}")
    _, body = cells[cell]
    return [device(line) for line in reset_loop.expand(cells, body, lambda node: node, "")]


def port(cells, cell, name):
    if name not in cells[cell][0]:
        raise DrawnError(f"{cell} has no port {name}")
    return name


def mos(devices, kind, gate=None, diffusion=None, exclude=None):
    """MOS devices of kind (d g s b) with the given gate and a drain or source on diffusion."""
    return [item for item in devices if item.kind == kind
            and (gate is None or item.terminal(1) == gate)
            and (diffusion is None or diffusion in (item.terminal(0), item.terminal(2)))
            and (exclude is None or exclude not in (item.terminal(0), item.terminal(2)))]


def capacitors(devices, one, other=None):
    return [item for item in devices if item.kind == CMIM and one in item.nodes[:2]
            and (other is None or other in item.nodes[:2])]


def total(group, what, cell):
    if not group:
        raise DrawnError(f"{cell} has no {what}")
    return sum(item.area() for item in group)


def single(group, what, cell):
    if len(group) != 1:
        raise DrawnError(f"{cell} has {len(group)} {what}, one expected")
    return group[0]


def pixel_sizes(cells):
    """C_ramp, M_rst1 and M_cmp of every pixel of pix_array, which must all be drawn alike."""
    devices = flat_devices(cells, "pix_array")
    rows = sorted(int(name[2:]) for name in cells["pix_array"][0] if re.fullmatch(r"sn\d+", name))
    if not rows:
        raise DrawnError("pix_array has no sense-node ports")
    sizes = set()
    for row in rows:
        sn, rst = f"sn{row}", port(cells, "pix_array", f"rst{row}")
        c_ramp = single(capacitors(devices, "ramp", sn), f"cap_cmim from ramp to {sn}", "pix_array")
        reset = single(mos(devices, NMOS, gate=rst, diffusion=sn), f"reset nMOS on {sn}", "pix_array")
        comparator = single(mos(devices, NMOS, gate=sn), f"nMOS with its gate on {sn}", "pix_array")
        sizes.add((c_ramp.area(), reset.area(), comparator.area()))
    if len(sizes) != 1:
        raise DrawnError(f"the pixels of pix_array are drawn in {len(sizes)} ways, the model takes one")
    return sizes.pop()


def coupling(cells):
    """col_out's coupling capacitor from col, and the node x on its other plate."""
    devices = flat_devices(cells, "col_out")
    c_couple = single(capacitors(devices, port(cells, "col_out", "col")), "cap_cmim on col", "col_out")
    x = next(node for node in c_couple.nodes[:2] if node != "col")
    return devices, c_couple, x


def auto_zero_switch(cells):
    """col_out's switch from x, gated by az, and the node on its other side."""
    devices, _, x = coupling(cells)
    switch = single(mos(devices, NMOS, gate=port(cells, "col_out", "az"), diffusion=x), f"nMOS gated by az on {x}", "col_out")
    other = switch.terminal(2) if switch.terminal(0) == x else switch.terminal(0)
    return switch, x, other


def sizes(text, cmim):
    """The model's drawn sizes from a netlist that holds pix_array, col_bias, ramp_gen and col_out,
    pix_array extracted or with its pixel subcircuit; cmim gives a cap_cmim's capacitance from its sides."""
    cells = reset_loop.subcircuits(text)
    c_ramp, reset, comparator = pixel_sizes(cells)

    bias = flat_devices(cells, "col_bias")
    vbp, vbn = port(cells, "col_bias", "vbp"), port(cells, "col_bias", "vbn")
    vbp_diode = total(mos(bias, PMOS, gate=vbp, diffusion=vbp), "pMOS diode on vbp", "col_bias")
    branch = total(mos(bias, PMOS, gate=vbp, exclude=vbp), "pMOS branch gated by vbp", "col_bias")
    vbn_diode = total(mos(bias, NMOS, gate=vbn, diffusion=vbn), "nMOS diode on vbn", "col_bias")

    ramp = flat_devices(cells, "ramp_gen")
    sink = total(mos(ramp, NMOS, gate=port(cells, "ramp_gen", "vbn")), "sink gated by vbn", "ramp_gen")
    c_r = single(capacitors(ramp, port(cells, "ramp_gen", "ramp"), port(cells, "ramp_gen", "vssa")),
                 "cap_cmim from ramp to vssa", "ramp_gen").area()

    _, c_couple, _ = coupling(cells)
    switch, _, _ = auto_zero_switch(cells)
    return column_model.Sizes(c_ramp=c_ramp, c_r=c_r, reset=reset, comparator=comparator, vbp_diode=vbp_diode,
                              branch=branch, vbn_diode=vbn_diode, sink=sink, switch=switch.area(),
                              c_couple=cmim(*c_couple.sides()[:2]))


def source_units(text, unit="xmdiode1"):
    """M_pol's m W / L over that of col_bias's device unit, the diode device whose gm the static runs read."""
    cells = reset_loop.subcircuits(text)
    sources = mos(flat_devices(cells, "pix_array"), PMOS, gate=port(cells, "pix_array", "vbp"), diffusion=port(cells, "pix_array", "col"))
    if not sources:
        raise DrawnError("pix_array has no pMOS source gated by vbp on col")
    diode = single([item for item in flat_devices(cells, "col_bias") if item.name.lower() == unit], f"device {unit}", "col_bias")
    return sum(item.aspect() for item in sources) / diode.aspect()


# KIT CAPACITANCE
def library_section(path, section):
    text = Path(path).read_text(errors="replace")
    match = re.search(rf"(?ims)^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", text)
    if not match:
        raise DrawnError(f"{path} has no section {section}")
    return match[1]


def product(expression, what):
    """A kit parameter written as a product of numbers, 0.9*1.5E-15."""
    value = 1.0
    for factor in expression.split("*"):
        value *= number(factor, what)
    return value


def cmim_figures(header_text):
    """cap_cmim's capacitance per plate area (F/um2) and per perimeter (F/um) at the header's corner.

    The header's section of the kit's cornerCAP.lib sets cap_carea, which cmim_core takes as CJ
    (1.5 fF/um2 at cap_typ, 0.9 and 1.1 times that at cap_bcs and cap_wcs), and the
    capacitors_mod.lib that it includes gives cmim_core's CJSW (40 aF/um)."""
    match = re.search(r"(?im)^\.lib\s+\"?(\S*?cornerCAP\.lib)\"?\s+(\S+)\s*$", header_text)
    if not match:
        raise DrawnError("the header calls no section of the kit's cornerCAP.lib")
    library, section = Path(match[1]), match[2]
    if not library.is_file():
        raise DrawnError(f"{library}: no such file")
    body = library_section(library, section)
    area = re.search(r"(?im)^\.param\s+cap_carea\s*=\s*(\S+)\s*$", body)
    include = re.search(r"(?im)^\.include\s+\"?(\S+?)\"?\s*$", body)
    if not area or not include:
        raise DrawnError(f"{library}, section {section}, sets no cap_carea or includes no models")
    models = library.parent / include[1]
    core = re.search(r"(?im)^\.model\s+cmim_core\s+c\s*\((.*)\)", models.read_text(errors="replace") if models.is_file() else "")
    if not core:
        raise DrawnError(f"{models} has no cmim_core model")
    values = dict(item.split("=", 1) for item in core[1].lower().split() if "=" in item)
    if values.get("cj") != "cap_carea" or "cjsw" not in values:
        raise DrawnError(f"{models}: cmim_core does not take CJ from cap_carea with a CJSW")
    return product(area[1], f"cap_carea of {section}"), number(values["cjsw"], "CJSW of cmim_core")


def cmim_capacitance(width, length, per_area, per_perimeter):
    """A cap_cmim's capacitance (F) from its sides in um, as cmim_core takes them: CJ on W L and CJSW on 2 (W + L)."""
    if min(width, length) <= 0:
        raise DrawnError(f"a cap_cmim drawn {width:g} by {length:g} um")
    return per_area * width * length + per_perimeter * 2 * (width + length)
