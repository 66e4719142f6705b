"""Model bench: block runs give the model's parameters, the model predicts the column's eight codes, and one column run checks them."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))

import column  # noqa: E402
import column_model  # noqa: E402
import drawn  # noqa: E402
import reset_loop  # noqa: E402
import waveform  # noqa: E402

LEVELS = [4.64e-12, 8.69e-12, 16.3e-12, 30.4e-12, 56.9e-12, 106.6e-12, 199.5e-12, 373e-12]
IDLE_LIGHT = [6e-9, None] + LEVELS[1:] + [41e-12] * 7  # the column bench's light, pixel 1 measured dark
PIXEL = 1  # the darkest level's pixel, read in the same row as the column's first scored row
TRIP_LIGHT = 41e-12  # the pixel's light in the row that gives col_out's trip
T0 = 2e-6
COUNT_START = 10e-6  # into the row, when the ramp's precharge ends
ROW_LENGTH = 265e-6  # simulated, to just before the ramp's reset
ROW_END = T0 + ROW_LENGTH
LEAK_POINTS = 24
CELLS = ["pix_array", "col_bias", "wake_bias", "ramp_gen", "col_out"]
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


FAILED = re.compile(r"(?im)^\s*(error|fatal)\b|interrupted due to error|timestep too small|no such command|unable to open")
# ngspice goes on without the logic when the co-simulation does not load, and exits 0
COSIM_FAILED = re.compile(r"(?im)^.*(unable to open input file|mismatched xspice/co-simulator \w+ counts|d_cosim failed to load"
                          r"|cannot open shared library|\.vvp:\d+: syntax error).*$")
POLL_SECONDS = 1.0


class BenchError(Exception):
    pass


# NETLISTS
def subcircuit_names(text):
    return [name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)]


def kit_cell(name):
    """One standard cell's transistor netlist from the kit."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    path = Path(pdk) / STDCELL
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", path.read_text())
    if not match:
        raise BenchError(f"the kit's standard cells hold no {name}")
    return match[0]


def cells(netlist_text):
    """signoff's netlist of the leaf cells, with the kit buffer that the benches' drivers use."""
    names = subcircuit_names(netlist_text)
    missing = [cell for cell in CELLS if cell not in names]
    if missing:
        raise BenchError(f"the netlist has no {', '.join(missing)}")
    if "sg13g2_buf_1" not in names:
        netlist_text += "\n" + kit_cell("sg13g2_buf_1") + "\n"
    return netlist_text


def resolve(deck_path, root, seen=()):
    """A deck's text with its .include lines replaced by the files, and $ROOT by root."""
    deck_path = Path(deck_path)
    if not deck_path.is_file():
        raise BenchError(f"{deck_path}: no such deck")
    if deck_path.resolve() in seen:
        raise BenchError(f"{deck_path} includes itself")
    lines = []
    for line in deck_path.read_text().splitlines():
        match = re.match(r"(?i)^\s*\.include\s+(?:\"([^\"]+)\"|(\S+))\s*$", line)
        if match:
            target = Path((match[1] or match[2]).replace("$ROOT", str(root)))
            target = target if target.is_absolute() else deck_path.parent / target
            lines.append(resolve(target, root, seen + (deck_path.resolve(),)))
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return "\n".join(lines)


def cosim_builds(text, root, folder):
    """text with each d_cosim build copied into folder and named there by its lower-case file name.

    ngspice lowercases sim_args, so an absolute path through a folder with capitals no longer
    names the build. signoff's own benches copy it next to their deck in the same way."""
    copies = {}

    def copy(match):
        source = Path(match[1])
        source = source if source.is_absolute() else root / source
        if not source.is_file():
            raise BenchError(f"{source}: no such sequencer build (make seq)")
        name = source.name.lower()
        if not re.fullmatch(r"[a-z0-9_.-]+", name):
            raise BenchError(f"{source}: the build's name {name!r} can't pass ngspice unchanged")
        if copies.setdefault(name, source) != source:
            raise BenchError(f"{copies[name]} and {source} would share the name {name} in {folder}")
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source, folder / name)
        return f'sim_args=["{name}"]'

    text = re.sub(r'(?i)sim_args=\["([^"]+)"\]', copy, text)
    if not copies:
        raise BenchError("the column deck names no sequencer build in sim_args")
    return text


def column_deck(header, cells_path, root, folder):
    """benches/column.sp as signoff runs it: the header and the cells first, then the deck's own lines,
    with the sequencer build copied into folder, where the deck runs."""
    text = resolve(root / "benches" / "column.sp", root)
    title, _, body = text.partition("\n")
    names = subcircuit_names(body) + subcircuit_names(Path(cells_path).read_text())
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise BenchError(f"the column deck defines {', '.join(twice)} more than once")
    body = cosim_builds(body, root, folder)
    return f'{title}\n.include "{header}"\n.include "{cells_path}"\n{body}\n'


def ports(selected, signal, idle):
    """Row ports of salpix_col and pix_array, 15 down to 0."""
    return " ".join(signal if row == selected else idle for row in range(15, -1, -1))


def row_deck(header, cells_path, root, lit=None):
    """One row of pixel PIXEL, dark unless lit gives its photocurrent."""
    light = "\n".join(f"Iph{row} sn{row} 0 {(lit or 0) if current is None else current:.4g}" for row, current in enumerate(IDLE_LIGHT))
    sense = " ".join(f"sn{row}" for row in range(15, -1, -1))
    return f"""* model block run: one row of pixel {PIXEL} in the column, ramp and sense node
.include "{header}"
.include "{cells_path}"
.include "{root}/design/salpix_col.spice"
.include "{root}/benches/include/supplies.spice"
Xdrive vddd sel rst ramp_rst ramp_pre az pd_n low row_drivers t0={T0:g}
{light}
Xcol vdda 0 vddd ibias vref_ramp pd_n low
+ {ports(PIXEL, 'rst', 'low')}
+ {ports(PIXEL, 'sel', 'low')}
+ ramp_rst ramp_pre az
+ {sense}
+ pwm salpix_col
XBpwm pwm_d pwm vddd 0 sg13g2_buf_1
.option abstol=1e-13
.ic v(xcol.xout.x)=0.2 v(xcol.xout.y)={{vdd}} v(pwm)=0 v(xcol.xout.mid)={{vddd}} v(xcol.xout.y2)=0 v(xcol.xout.pwm_n)={{vdd}}
.tran 20n {ROW_END:g}
.save v(sn{PIXEL}) v(xcol.ramp) v(xcol.col) v(pwm)
.control
run
linearize sn{PIXEL} xcol.ramp xcol.col pwm
let sn = sn{PIXEL}
let ramp = xcol.ramp
let col = xcol.col
set wr_singlescale
set wr_vecnames
wrdata row.txt sn ramp col pwm
quit
.endc
.end
"""


def column_set(name, reset, ramped=False):
    """Leaf cells wired as in salpix_col, pixel PIXEL selected, the idle sense nodes at vdda, where
    their idle clamps hold them.

    col_out is held in power-down, its stages cut and their outputs parked, because with az high
    its two matched stages sit at their trip points and the operating point fails. col reaches
    col_out through the coupling capacitor alone, so col's DC levels are the same. The copies take
    col_out_parked, which gives x and the switch's far side a DC path (parked_col_out). A ramped set
    brings its reference up with the supplies, for the settling run."""
    control = "vddd" if reset else "0"
    current, level = ("pwl(0 0 1u 1u)", "pwl(0 0 1u 0.6)") if ramped else ("1u", "0.6")
    return f"""Iref_{name} ibias_{name} 0 {current}
Rshunt_{name} ibias_{name} 0 100meg
Vref_{name} ref_{name} 0 {level}
Rref_{name} ref_{name} vref_{name} 1k
Xbias_{name} vdda 0 ibias_{name} vddd vbp_{name} vbn_{name} col_{name} col_bias
Xwake_{name} vdda 0 0 vbp_{name} vbn_{name} wake_bias
Xramp_{name} vdda 0 vbn_{name} vref_{name} {control} 0 ramp_{name} ramp_gen
Xarray_{name} vdda 0 vbp_{name} col_{name} ramp_{name} {ports(PIXEL, control, '0')} {ports(PIXEL, 'vddd', '0')} {ports(PIXEL, f'sn_{name}', 'vdda')} pix_array
Xout_{name} vdda 0 col_{name} 0 0 0 vbp_{name} pwm_{name} col_out_parked
XBpwm_{name} pwmd_{name} pwm_{name} vddd 0 sg13g2_buf_1
"""


PARK_OHMS = 1e12


def parked_col_out(netlist_text):
    """A copy of the netlist's col_out, named col_out_parked, with x and the auto-zero switch's far
    side tied to vssa through PARK_OHMS.

    In power-down with az low these two nodes float on femtoamps of leakage, and no analysis
    converged with them. At 1 pA per volt they keep a DC level, while at 100 kHz x's own
    capacitance is about 3 Mohm, so the AC figures do not move."""
    cells = reset_loop.subcircuits(netlist_text)
    _, x, far = drawn.auto_zero_switch(cells)
    ground = drawn.port(cells, "col_out", "vssa")
    match = re.search(r"(?ims)^\.subckt\s+col_out\s.*?^\.ends\b[^\n]*", netlist_text)
    if not match:
        raise BenchError("the netlist has no .subckt col_out")
    body, _, _ = match[0].rpartition("\n")
    body = re.sub(r"(?i)^\.subckt\s+col_out\b", ".subckt col_out_parked", body)
    return f"{body}\nRpark_x {x} {ground} {PARK_OHMS:g}\nRpark_far {far} {ground} {PARK_OHMS:g}\n.ends col_out_parked\n"


def static_circuit(header, cells_path, ramped=False):
    """The copies of the static block runs: the pixel in reset for V_T, and copies in their count
    with SN, col or ramp held.

    The held nodes follow the reset copy's V_T and col through controlled sources outside the
    cells, so that one operating point serves every analysis."""
    supply = lambda name: f"pwl(0 0 1u {{{name}}})" if ramped else f"{{{name}}}"
    return f""".include "{header}"
.include "{cells_path}"
Vdda vdda 0 {supply('vdd')}
Vddd vddd 0 {supply('vddd')}

* RESET
{column_set('r', True, ramped)}
* COUNT, COL FREE
{column_set('c', False, ramped)}
Esn_c sn_c_dc 0 sn_r 0 1
Vsn_c sn_c sn_c_dc dc 0 ac 1
Vramp_c ramp_c 0 dc 0.3 ac 0

* COUNT, COL HELD
{column_set('h', False, ramped)}
Esn_h sn_h_dc 0 sn_r 0 1
Vsn_h sn_h sn_h_dc dc 0 ac 1
Ecol_h col_h_dc 0 col_r 0 1
Vcol_h col_h col_h_dc dc 0 ac 0
Vramp_h ramp_h 0 dc 0.3
"""


SETTLE_TIME = 20e-6


def settle_deck(header, cells_path):
    """The static copies powered up from zero with their supplies and references ramped over 1 us.

    Newton from ngspice's zero start overshoots into nodes that only off devices hold, where the
    PSP models have no limiting, and fails. The node voltages at the end of this run start every
    static analysis instead (.nodeset)."""
    return f"""* model block run: the static copies powered up, for the static runs' starting point
{static_circuit(header, cells_path, ramped=True)}
.control
tran 0.5u {SETTLE_TIME:g} {SETTLE_TIME - 1e-6:g} uic
set filetype=ascii
write settle.raw
quit
.endc
.end
"""


def final_voltages(raw_path):
    """Every circuit node's voltage at the last point of an ASCII rawfile; device-internal nodes are left out."""
    raw_path = Path(raw_path)
    if not raw_path.is_file():
        raise BenchError(f"{raw_path}: no such rawfile")
    head, found, body = raw_path.read_text(errors="replace").partition("\nValues:\n")
    count = re.search(r"(?m)^No\. Variables:\s*(\d+)", head)
    points = re.search(r"(?m)^No\. Points:\s*(\d+)", head)
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+(\S+)", head.partition("\nVariables:\n")[2])
    if not found or not count or not points or len(names) != int(count[1]) or int(points[1]) < 1:
        raise BenchError(f"{raw_path}: not an ASCII rawfile")
    words = body.split()
    width = len(names) + 1
    if len(words) != int(points[1]) * width:
        raise BenchError(f"{raw_path}: {len(words)} values for {points[1]} points of {len(names)} vectors")
    try:
        last = [float(word) for word in words[-width + 1:]]
    except ValueError as error:
        raise BenchError(f"{raw_path}: unreadable value ({error})") from None
    voltages = {}
    for (name, kind), value in zip(names, last):
        node = re.fullmatch(r"(?i)v\((.+)\)", name)
        node = node[1] if node else name
        if kind == "voltage" and "#" not in node:
            voltages[node.lower()] = value
    if not voltages:
        raise BenchError(f"{raw_path}: no node voltages")
    return voltages


def static_deck(header, cells_path, span, nodesets, pol_units):
    """DC and AC block runs: V_T, trip point, gain, capacitances, gm and leakage.

    Each analysis makes a new plot, so every figure is printed at once. Each DC sweep starts where
    the operating point lies and runs outward from it, so that its first point starts on the
    nodesets."""
    starts = "\n".join(f".nodeset v({node})={value:.9g}" for node, value in sorted(nodesets.items()))
    return f"""* model block runs: V_T, trip point, gain, V_inv, capacitances, gm and leakage
{static_circuit(header, cells_path)}
{starts}

* A transfer sweep's points converge slowly, about 40 Newton iterations each at tt and about 50
* with the sink's long-unit slip, where the first step from the operating point took 201. A point
* is allowed 1000 instead of 50 (ngspice raises that to 100) before the sweep stops.
.option itl2=1000

.control
* Newton only: gmin and source stepping and the transient fallback are off, so that an analysis
* that does not converge directly stops the run instead of taking a 10 us transient's state.
optran 1 0 0 0 10u 0
op
let v_t = v(sn_r)
let col_t = v(col_r)
let col_free = v(col_c)
let gm_over_id_sink = abs(@n.xramp_c.xmsink1.nsg13_lv_nmos[gm] / @n.xramp_c.xmsink1.nsg13_lv_nmos[ids])
let gm_over_id_mirror = abs(@n.xbias_c.xmdiode1.nsg13_lv_pmos[gm] / @n.xbias_c.xmdiode1.nsg13_lv_pmos[ids])
let gm_pol = {pol_units:.6g} * abs(@n.xbias_c.xmdiode1.nsg13_lv_pmos[gm])
print v_t col_t col_free gm_over_id_sink gm_over_id_mirror gm_pol

* sense node at the trip point with col free and with col held, and M_cmp's gm
ac lin 1 100k 100k
let c_sn_free = abs(imag(i(vsn_c))) / (2 * pi * 100k)
let c_sn = abs(imag(i(vsn_h))) / (2 * pi * 100k)
let gain_ac = abs(v(col_c))
let gm_cmp = abs(real(i(vcol_h)))
print c_sn_free c_sn gain_ac gm_cmp

* col and the ramp capacitor, with SN held
alter @vsn_h[acmag] = 0
alter @vcol_h[acmag] = 1
alter @vsn_c[acmag] = 0
alter @vramp_c[acmag] = 1
ac lin 1 100k 100k
let c_col = abs(imag(i(vcol_h))) / (2 * pi * 100k)
let c_ramp = abs(imag(i(vsn_c))) / (2 * pi * 100k)
let g_out = abs(real(i(vcol_h)))
print c_col c_ramp g_out

set wr_singlescale
set wr_vecnames

* comparator into the loaded column, SN from V_T down to V_T - 80 mV and up to V_T + 20 mV
dc vsn_c 0 -0.08 -0.0005
let sn = v(sn_c)
let col = v(col_c)
wrdata transfer_below.txt sn col
dc vsn_c 0 0.02 0.0005
let sn = v(sn_c)
let col = v(col_c)
wrdata transfer_above.txt sn col

* leakage over the count's span
dc vsn_c 0 {span:.5f} {span / LEAK_POINTS:.6f}
let sn = v(sn_c)
let leak = -i(vsn_c)
wrdata leak.txt sn leak
quit
.endc
.end
"""


# MEASUREMENTS
def window_mean(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise waveform.WaveError(f"fewer than two samples from {start * 1e6:.3g} to {stop * 1e6:.3g} us")
    return float(np.mean(signal[inside]))


def ramp_fit(time, ramp, start, stop):
    """Step A, slope s and droop of the ramp where the sink is saturated, as a fall from the count start,
    in the row from start to stop.

    The fit spans what the column bench times its slope over, the part of its window that the ramp
    reaches, so that a slow ramp is fitted too. Below the window the sink leaves saturation, which
    the model leaves out."""
    (top_time, _), (bottom_time, _) = column.count_span(time, ramp, start, stop)
    inside = (time >= top_time) & (time <= bottom_time)
    if np.count_nonzero(inside) < 10:
        raise waveform.WaveError("fewer than ten ramp samples in the saturated span")
    micro, level = (time[inside] - start - COUNT_START) * 1e6, ramp[inside]
    slope, offset = np.polyfit(micro, level, 1)
    if slope >= 0:
        raise waveform.WaveError("the ramp does not fall during the count")
    shape = lambda micro, step, s, droop: step - column_model.fall(micro, s, droop)
    (step, s, droop), _ = curve_fit(shape, micro, level, p0=[offset, -slope, 0.0])
    return float(step), float(s) * 1e6, float(droop)


def row_figures(data, t0):
    """V_T, injection, k from the step, and the ramp's step, slope and droop, of one row starting at t0."""
    waveform.require(data, ["time", "sn", "ramp", "col"], "row")
    time, sn, ramp = data["time"], data["sn"], data["ramp"]
    v_t = window_mean(time, sn, t0 + 8.0e-6, t0 + 8.9e-6)
    released = window_mean(time, sn, t0 + 9.3e-6, t0 + 9.45e-6)
    col_released = window_mean(time, data["col"], t0 + 9.3e-6, t0 + 9.45e-6)
    ramp_base = window_mean(time, ramp, t0 + 9.3e-6, t0 + 9.45e-6)
    stepped = window_mean(time, sn, t0 + 9.9e-6, t0 + 9.98e-6)
    ramp_top = window_mean(time, ramp, t0 + 9.9e-6, t0 + 9.98e-6)
    if ramp_top - ramp_base < 0.1:
        raise waveform.WaveError(f"the ramp steps by {ramp_top - ramp_base:.3g} V at the precharge")
    step, slope, droop = ramp_fit(time, ramp, t0, t0 + ROW_LENGTH)
    return {"v_t": v_t, "v_inj": v_t - released, "col_release": col_released, "k_step": (stepped - released) / (ramp_top - ramp_base),
            "ramp_step": step - ramp_base, "slope": slope, "droop": droop}


def trip_levels(data, t0):
    """col while col_out stores it, just before az falls, and col at pwm's first rise in the count.

    The rise is looked for from 2 us into the count, so that the injection's pulse is left out."""
    waveform.require(data, ["time", "col", "pwm"], "lit row")
    time, col, pwm = data["time"], data["col"], data["pwm"]
    col_az = window_mean(time, col, t0 + 8.0e-6, t0 + 8.45e-6)
    counting = time > t0 + 12e-6
    if np.count_nonzero(counting) < 2:
        raise waveform.WaveError("the lit row ends before the count")
    low, high = float(np.min(pwm[counting])), float(np.max(pwm[counting]))
    if high - low < 0.5:
        raise waveform.WaveError(f"pwm swings only {high - low:.3g} V in the count, so the row has no edge")
    rises = waveform.rising(time[counting], pwm[counting], (low + high) / 2)
    if len(rises) == 0:
        raise waveform.WaveError("pwm does not rise in the count")
    return {"col_az": col_az, "col_trip": float(np.interp(rises[0], time, col))}


def trip(data, v_t, col_shift):
    """SN below V_T at which col has risen col_shift above its level at V_T, and the gain there and at V_T.

    col_out stores col while the pixel is in reset and trips col_shift above it, so SN trips
    where the comparator's static transfer gives that rise."""
    waveform.require(data, ["sn", "col"], "transfer sweep")
    sn, col = data["sn"], data["col"]
    if not sn[0] < v_t < sn[-1]:
        raise waveform.WaveError(f"the transfer sweep does not span V_T = {v_t:.4f} V")
    gain = -np.gradient(col, sn)
    gain_reset = float(np.interp(v_t, sn, gain))
    if gain_reset <= 0:
        raise waveform.WaveError("col does not fall as SN rises at V_T, so the comparator does not invert")
    col_t = float(np.interp(v_t, sn, col))
    falls = waveform.rising(sn, -col, -(col_t + col_shift))
    if len(falls) != 1:
        raise waveform.WaveError(f"col passes {col_t + col_shift:.4f} V {len(falls)} times in the transfer sweep, once expected")
    return {"dv_trip": v_t - float(falls[0]), "a_v_trip": float(np.interp(falls[0], sn, gain)), "a_v_small": gain_reset, "col_t": col_t}


def leakage(data):
    """Mean sense-node leakage over the span, and the slope of its logarithm against V_SN."""
    for name in ("sn", "leak"):
        if name not in data:
            raise waveform.WaveError(f"the leakage sweep lacks {name}")
    sn, leak = data["sn"], data["leak"]
    mean = float(np.trapezoid(leak, sn) / (sn[-1] - sn[0]))
    positive = leak > 0
    if np.count_nonzero(positive) < 3:
        raise waveform.WaveError("the sense node does not leak towards vssa over the span")
    slope = float(np.polyfit(sn[positive], np.log(leak[positive]), 1)[0])
    return {"i_leak": mean, "leak_log_slope": slope}


def printed(log_path, names):
    values = waveform.printed(log_path)
    missing = [name for name in names if name not in values]
    if missing:
        raise waveform.WaveError(f"{log_path} printed no {', '.join(missing)}")
    return {name: values[name] for name in names}


# RUNS
def start(deck_text, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck_text)
    log = open(folder / f"{name}.log", "w")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=environment), log


def stop(process, log):
    process.kill()
    process.wait()
    log.close()


def cosim_loaded(log_path):
    """Fails on the first line of log_path that shows the co-simulation not loaded."""
    log_path = Path(log_path)
    if not log_path.is_file():
        raise BenchError(f"{log_path}: no such log")
    match = COSIM_FAILED.search(log_path.read_text(errors="replace"))
    if match:
        raise BenchError(f"the co-simulation did not load, so the sequencer is not in the run: {match[0].strip()!r} in {log_path}")


def finish(process, log, folder, name, watched=()):
    """Waits for one run. The co-simulated logs in watched are read as it goes, and a failure there stops the run."""
    try:
        while True:
            try:
                status = process.wait(timeout=POLL_SECONDS)
                break
            except subprocess.TimeoutExpired:
                for path in watched:
                    cosim_loaded(path)
        for path in watched:
            cosim_loaded(path)
    except BaseException:
        stop(process, log)
        raise
    log.close()
    own = folder / f"{name}.log"
    if status != 0 or FAILED.search(own.read_text(errors="replace")):
        raise BenchError(f"ngspice failed on {name}.sp, see {own}")


def run(deck_text, folder, name, watched=()):
    finish(*start(deck_text, folder, name), folder, name, watched)


def parameters(row, static, transfer, leak):
    c_sn = static["c_sn"]
    k = static["c_ramp"] / c_sn
    # M_cmp's drain swings with SN from the release to the trip and pulls on SN through C_gd
    dv_miller = (static["c_sn_free"] - c_sn) / c_sn * (transfer["dv_trip"] - row["v_inj"])
    return column_model.Parameters(k=k, a=row["ramp_step"], s=row["slope"], droop=row["droop"], c_sn=c_sn, i_leak=max(leak["i_leak"], 0.0),
                                   v_inj=row["v_inj"], dv_trip=transfer["dv_trip"], dv_miller=dv_miller)


def blocks(folder, header, cells_path, pol_units, watched=()):
    """The model's parameters from the block runs, with the side figures that the noise and FPN parts need."""
    lit = start(row_deck(header, cells_path, ROOT, lit=TRIP_LIGHT), folder / "lit", "row")
    try:
        run(row_deck(header, cells_path, ROOT), folder / "row", "row", watched)
    except BaseException:
        stop(*lit)
        raise
    finish(*lit, folder / "lit", "row", watched)
    row = row_figures(waveform.read(folder / "row" / "row.txt"), T0) | trip_levels(waveform.read(folder / "lit" / "row.txt"), T0)
    span = row["k_step"] * row["ramp_step"] - row["v_inj"]

    run(settle_deck(header, cells_path), folder / "settle", "settle", watched)
    nodesets = final_voltages(folder / "settle" / "settle.raw")
    static_folder = folder / "static"
    run(static_deck(header, cells_path, span, nodesets, pol_units), static_folder, "static", watched)
    static = printed(static_folder / "static.log", ["v_t", "col_t", "c_sn_free", "c_sn", "gain_ac", "gm_cmp", "c_col",
                                                    "c_ramp", "g_out", "gm_pol", "gm_over_id_sink", "gm_over_id_mirror"])
    transfer = trip(joined(static_folder / "transfer_below.txt", static_folder / "transfer_above.txt"), static["v_t"],
                    row["col_trip"] - row["col_az"])
    leak = leakage(waveform.read(static_folder / "leak.txt"))
    params = parameters(row, static, transfer, leak)
    side = {"k_step": row["k_step"], "c_ramp_ff": static["c_ramp"] * 1e15, "c_sn_free_ff": static["c_sn_free"] * 1e15,
            "v_t_v": static["v_t"], "v_t_row_v": row["v_t"], "col_az_v": row["col_az"], "col_trip_v": row["col_trip"], "col_t_v": transfer["col_t"], "col_release_v": row["col_release"],
            "a_v_small": transfer["a_v_small"], "a_v_trip": transfer["a_v_trip"], "gm_cmp_us": static["gm_cmp"] * 1e6,
            "gm_pol_us": static["gm_pol"] * 1e6, "c_col_ff": static["c_col"] * 1e15, "gm_over_id_sink": static["gm_over_id_sink"],
            "gm_over_id_mirror": static["gm_over_id_mirror"], "leak_log_slope_per_v": leak["leak_log_slope"]}
    return params, side


def joined(below_path, above_path):
    """A DC sweep run in two halves from one start, below it and above it, as one rising sweep."""
    below, above = waveform.read(below_path, falling=True), waveform.read(above_path)
    if set(below) != set(above):
        raise waveform.WaveError(f"{below_path} and {above_path} hold other vectors")
    scale = next(iter(below))
    if not np.isclose(below[scale][-1], above[scale][0], rtol=0, atol=1e-9):
        raise waveform.WaveError(f"{below_path} ends at {below[scale][-1]:.6g}, {above_path} starts at {above[scale][0]:.6g}")
    return {name: np.concatenate([below[name], above[name][1:]]) for name in below}


def estimates(params, side, sizes):
    """The model's noise at 70 C and FPN at mid light, from the same parameters."""
    noise = column_model.noise(params, 70.0, side["gm_cmp_us"] * 1e-6, side["gm_pol_us"] * 1e-6, side["c_col_ff"] * 1e-15, side["a_v_small"])
    spreads = column_model.kit_spreads(params, sizes, side["gm_over_id_sink"], side["gm_over_id_mirror"], side["a_v_trip"],
                                       side["leak_log_slope_per_v"] * params.i_leak)
    return {"model_fpn_pct_fs": column_model.fpn_pct_fs(params, spreads, 41e-12), "model_noise_mv": noise["v_sense"] * 1e3,
            "model_v_reset_mv": noise["v_reset"] * 1e3, "model_v_cmp_mv": noise["v_cmp"] * 1e3} | spreads.figures() | sizes.figures()


def main():
    try:
        folder = waveform.folder()
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not header or not netlist:
            raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        netlist_text = Path(netlist).read_text()
        per_area, per_perimeter = drawn.cmim_figures(Path(header).read_text())
        sizes = drawn.sizes(netlist_text, lambda width, length: drawn.cmim_capacitance(width, length, per_area, per_perimeter))
        pol_units = drawn.source_units(netlist_text)
        cells_path = folder / "model_cells.spice"
        cells_path.write_text(cells(netlist_text) + "\n" + parked_col_out(netlist_text))

        # The column runs beside the block runs, which watch its log and stop everything if the
        # sequencer did not load.
        column_folder = folder / "column"
        column_log = column_folder / "column.log"
        process, log = start(column_deck(header, cells_path, ROOT, column_folder), column_folder, "column")
        try:
            params, side = blocks(folder, header, cells_path, pol_units, watched=[column_log])
        except BaseException:
            stop(process, log)
            raise
        model_codes = column_model.codes(params, LEVELS)

        finish(process, log, column_folder, "column", watched=[column_log])
        measured = column.measure(waveform.read(column_folder / "column.txt"))
        column_codes = np.array([measured[f"code_{level}"] for level in range(1, 9)])

        figures = {"err_pct_fs": column_model.agreement_pct_fs(model_codes, column_codes)}
        figures |= params.figures() | side | {"column_slope_v_per_s": measured["ramp_slope_v_per_s"]}
        figures |= {f"model_code_{level}": value for level, value in enumerate(model_codes, 1)}
        figures["model_min_step_codes"] = column.least_step(model_codes)
        figures |= {f"column_code_{level}": value for level, value in enumerate(column_codes, 1)}
        figures |= estimates(params, side, sizes)
        waveform.report(figures)
    except (BenchError, waveform.WaveError, column_model.ModelError, drawn.DrawnError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
