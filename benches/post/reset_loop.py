"""Phase margin of the auto-zero loop by Middlebrook's double injection at the sense node of pixel 7."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import waveform

ROW = 7
ROWS = range(15, -1, -1)
GLOBAL_NETS = {"0", "gnd"}

# supplies, reference and the bias and ramp cells of a column held in reset
COLUMN_BIAS = """Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref ibias 0 1u
Rshunt ibias 0 100meg
Vref ref 0 0.6
Rref ref vref_ramp 1k
Xbias vdda 0 ibias vddd vbp vbn col col_bias
Xwake vdda 0 0 vbp vbn wake_bias
Xramp vdda 0 vbn vref_ramp vddd 0 ramp ramp_gen"""
TWO_TERMINALS = set("cdilrv")


def subcircuits(text):
    """Each .subckt of text by lower-case name: its lower-case ports and its body lines, continuations joined."""
    cells = {}
    joined = re.sub(r"\n\s*\+", " ", text)
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends\b[^\n]*", joined):
        ports = match[2].lower().split()
        if "params:" in ports or any("=" in port for port in ports):
            raise waveform.WaveError(f"subcircuit {match[1]} takes parameters, which the loop cut can't carry")
        body = [line.strip() for line in match[3].splitlines() if line.strip() and not line.lstrip().startswith("*")]
        cells[match[1].lower()] = (ports, body)
    return cells


def terminals(words):
    """How many nodes follow the element name, and the model or subcircuit after them (None for a value)."""
    letter = words[0][0].lower()
    if letter == "m":
        return 4, words[5] if len(words) > 5 else None
    if letter in TWO_TERMINALS:
        return 2, None
    if letter == "x":
        named = [index for index, word in enumerate(words) if "=" in word or word.lower() == "params:"]
        last = (named[0] if named else len(words)) - 1
        if last < 1:
            raise waveform.WaveError(f"no subcircuit name in: {' '.join(words)}")
        return last - 1, words[last]
    raise waveform.WaveError(f"the loop cut does not know element {words[0]}")


def expand(cells, lines, rename, prefix):
    """Lines with every instance of a subcircuit in cells expanded in place; inner nets become INSTANCE_NET, as an extractor names them."""
    flat = []
    for line in lines:
        words = line.split()
        if words[0].startswith("."):
            raise waveform.WaveError(f"the loop cut can't carry {words[0]} inside a subcircuit")
        count, model = terminals(words)
        nodes = [rename(node.lower()) for node in words[1:count + 1]]
        if words[0][0].lower() == "x" and model.lower() in cells:
            ports, body = cells[model.lower()]
            if len(ports) != count or len(words) > count + 2:
                raise waveform.WaveError(f"{words[0]} does not match subcircuit {model}'s {len(ports)} ports")
            inner = f"{prefix}{words[0].lower()}_"
            outer = dict(zip(ports, nodes))
            flat += expand(cells, body, lambda node, outer=outer, inner=inner: outer.get(node, node if node in GLOBAL_NETS else inner + node), inner)
        else:
            name = f"{words[0]}_{prefix[:-1]}" if prefix else words[0]
            flat.append(" ".join([name, *nodes, *words[count + 1:]]))
    return flat


def loop_array(text):
    """pix_array, flat, with the terminal on sn ROW of the one device gated by rst ROW brought out as a new last port sn_drv.

    The same cut serves the schematic netlist, whose pixels are expanded first, and the flat extracted one."""
    cells = subcircuits(text)
    if "pix_array" not in cells:
        raise waveform.WaveError("the netlist has no .subckt pix_array")
    ports, body = cells["pix_array"]
    flat = expand(cells, body, lambda node: node, "")
    sense, gate = f"sn{ROW}", f"rst{ROW}"
    hits = []
    for index, line in enumerate(flat):
        words = line.split()
        count, model = terminals(words)
        mos = words[0][0].lower() == "m" or (model is not None and "mos" in model.lower())
        if mos and count == 4 and words[2] == gate and sense in (words[1], words[3]):
            hits.append(index)
    if len(hits) != 1:
        raise waveform.WaveError(f"{len(hits)} devices gated by {gate} reach {sense} in pix_array, one expected")
    words = flat[hits[0]].split()
    words[1], words[3] = ("sn_drv" if node == sense else node for node in (words[1], words[3]))
    flat[hits[0]] = " ".join(words)
    return "\n".join([" ".join([".subckt pix_array_loop", *ports, "sn_drv"]), *flat, ".ends pix_array_loop"])


def deck(header, netlist):
    control = lambda signal: " ".join(signal if row == ROW else "0" for row in ROWS)
    sense = " ".join(f"sn{row}" for row in ROWS)
    return f"""* auto-zero loop of pixel {ROW}
.include "{header}"
.include "{netlist}"
{COLUMN_BIAS}
Xarray vdda 0 vbp col ramp {control('vddd')} {control('vddd')} {sense} sn_drv{ROW} pix_array_loop
Xout vdda 0 col vddd vddd vddd vbp pwm col_out
Iph sn{ROW} 0 41p
Vinj sn{ROW} sn_drv{ROW} dc 0 ac 1
Iinj 0 sn{ROW} dc 0 ac 0
{injection(f"sn{ROW}", f"sn_drv{ROW}")}"""


def injection(node, drive):
    """Middlebrook's double injection at node, cut from drive by Vinj and fed by Iinj, written to loop.txt."""
    return f""".save v({node}) v({drive}) i(vinj)
.control
op
ac dec 40 1k 100G
let tv = -v({drive}) / v({node})
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1k 100G
let ix = i(vinj)
let ti = ix / (1 - ix)
let tloop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let t_re = real(tloop)
let t_im = imag(tloop)
set wr_singlescale
set wr_vecnames
wrdata loop.txt t_re t_im
.endc
.end
"""


def margin(frequency, loop):
    """Phase margin in degrees where |loop| falls through 1, with that frequency and the low-frequency gain."""
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if magnitude[0] <= 1 or len(falls) == 0:
        raise waveform.WaveError("the loop gain never falls through 1")
    index = falls[0]
    share = np.log(magnitude[index]) / (np.log(magnitude[index]) - np.log(magnitude[index + 1]))
    crossing = np.exp(np.log(frequency[index]) + share * (np.log(frequency[index + 1]) - np.log(frequency[index])))
    angle = phase[index] + share * (phase[index + 1] - phase[index])
    return {"pm_deg": 180.0 + angle, "f_unity_mhz": crossing / 1e6, "loop_gain_db": 20 * np.log10(magnitude[0])}


def measure(cut, deck_writer):
    """Runs the loop deck on signoff's netlist with the cut cell added, and reports the margin."""
    try:
        folder = waveform.folder()
        text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        (folder / "loop_cells.spice").write_text(text + "\n" + cut(text) + "\n")
        (folder / "loop.sp").write_text(deck_writer(os.environ["SIGNOFF_HEADER"], folder / "loop_cells.spice"))
        run = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True)
        (folder / "loop.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0 or re.search(r"(?im)^error", run.stdout + run.stderr):
            raise waveform.WaveError(f"ngspice failed on loop.sp, see {folder / 'loop.log'}")
        data = waveform.read(folder / "loop.txt")
        waveform.require(data, ["frequency", "t_re", "t_im"], "loop")
        waveform.report(margin(data["frequency"], data["t_re"] + 1j * data["t_im"]))
    except (waveform.WaveError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


def main():
    measure(loop_array, deck)


if __name__ == "__main__":
    main()
