"""Phase margin of col_out's auto-zero loop by Middlebrook's double injection at the input x."""

import os
import re
import subprocess
import sys
from pathlib import Path

import reset_loop
import waveform

ROW = 7
ROWS = range(15, -1, -1)
INPUT = "x"
GATE = "az"


def loop_col_out(text):
    """col_out, flat, with its input x and the x-side terminal of the one device gated by az brought out as new last ports x and x_drv."""
    cells = reset_loop.subcircuits(text)
    if "col_out" not in cells:
        raise waveform.WaveError("the netlist has no .subckt col_out")
    ports, body = cells["col_out"]
    if INPUT in ports or "x_drv" in ports:
        raise waveform.WaveError("col_out already has a port named x or x_drv")
    flat = reset_loop.expand(cells, body, lambda node: node, "")
    hits = []
    for index, line in enumerate(flat):
        words = line.split()
        count, model = reset_loop.terminals(words)
        mos = words[0][0].lower() == "m" or (model is not None and "mos" in model.lower())
        if mos and count == 4 and words[2] == GATE and INPUT in (words[1], words[3]):
            hits.append(index)
    if len(hits) != 1:
        raise waveform.WaveError(f"{len(hits)} devices gated by {GATE} reach {INPUT} in col_out, one expected")
    words = flat[hits[0]].split()
    words[1], words[3] = ("x_drv" if node == INPUT else node for node in (words[1], words[3]))
    flat[hits[0]] = " ".join(words)
    if not any(INPUT in line.split()[1:] for line in flat):
        raise waveform.WaveError(f"nothing but the switch reaches {INPUT} in col_out")
    return "\n".join([" ".join([".subckt col_out_loop", *ports, INPUT, "x_drv"]), *flat, ".ends col_out_loop"])


def deck(header, netlist):
    control = lambda signal: " ".join(signal if row == ROW else "0" for row in ROWS)
    sense = " ".join(f"sn{row}" for row in ROWS)
    return f"""* auto-zero loop of col_out with pixel {ROW} in reset
.include "{header}"
.include "{netlist}"
Vdda vdda 0 {{vdd}}
Vddd vddd 0 {{vddd}}
Iref ibias 0 1u
Rshunt ibias 0 100meg
Vref ref 0 0.6
Rref ref vref_ramp 1k
Xbias vdda 0 ibias vddd vbp vbn col col_bias
Xwake vdda 0 0 vbp vbn wake_bias
Xramp vdda 0 vbn vref_ramp vddd 0 ramp ramp_gen
Xarray vdda 0 vbp col ramp {control('vddd')} {control('vddd')} {sense} pix_array
Xout vdda 0 col vddd vddd vbp pwm x x_drv col_out_loop
Iph sn{ROW} 0 41p
Vinj x x_drv dc 0 ac 1
Iinj 0 x dc 0 ac 0
.save v(x) v(x_drv) i(vinj)
.control
op
ac dec 40 1k 100G
let tv = -v(x_drv) / v(x)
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


def main():
    try:
        folder = waveform.folder()
        text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        (folder / "loop_cells.spice").write_text(text + "\n" + loop_col_out(text) + "\n")
        (folder / "loop.sp").write_text(deck(os.environ["SIGNOFF_HEADER"], folder / "loop_cells.spice"))
        run = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True)
        (folder / "loop.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0 or re.search(r"(?im)^error", run.stdout + run.stderr):
            raise waveform.WaveError(f"ngspice failed on loop.sp, see {folder / 'loop.log'}")
        data = waveform.read(folder / "loop.txt")
        waveform.require(data, ["frequency", "t_re", "t_im"], "loop")
        waveform.report(reset_loop.margin(data["frequency"], data["t_re"] + 1j * data["t_im"]))
    except (waveform.WaveError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
