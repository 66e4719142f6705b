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


def subcircuit(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text)
    if not match:
        raise waveform.WaveError(f"the netlist has no .subckt {name}")
    return match[0]


def joined(block):
    return block.replace("\n+", " ")


def split_pixel(text):
    """The pixel with the reset switch's sense-node terminal brought out as sn_drv."""
    lines = joined(subcircuit(text, "pixel")).splitlines()
    header = lines[0].split()
    found = []
    for index, line in enumerate(lines[1:], 1):
        words = line.split()
        if len(words) > 5 and words[0][0] in "xXmM" and words[2].lower() == "rst" and "sn" in (words[1].lower(), words[3].lower()):
            found.append(index)
    if len(found) != 1:
        raise waveform.WaveError(f"{len(found)} reset switches reach sn in the pixel, one expected")
    words = lines[found[0]].split()
    words[1:4] = ["sn_drv" if node.lower() == "sn" else node for node in words[1:4]]
    lines[found[0]] = " ".join(words)
    lines[0] = " ".join([".subckt", "pixel_loop", *header[2:], "sn_drv"])
    lines[-1] = ".ends pixel_loop"
    return "\n".join(lines)


def split_array(text):
    """The pixel array with pixel ROW replaced by the split pixel, its sn_drv a new last port."""
    lines = joined(subcircuit(text, "pix_array")).splitlines()
    lines[0] = lines[0].replace(lines[0].split()[1], "pix_array_loop", 1) + " sn_drv"
    hits = [index for index, line in enumerate(lines) if re.match(rf"(?i)x\S*\s+\S+\s+\S+\s+rst{ROW}\s+sel{ROW}\s+sn{ROW}\s", line)]
    if len(hits) != 1:
        raise waveform.WaveError(f"pixel {ROW} appears {len(hits)} times in pix_array")
    words = lines[hits[0]].split()
    lines[hits[0]] = " ".join(words[:-1] + ["sn_drv", "pixel_loop"])
    lines[-1] = ".ends pix_array_loop"
    return "\n".join(lines)


def deck(header, netlist):
    control = lambda signal: " ".join(signal if row == ROW else "0" for row in ROWS)
    sense = " ".join(f"sn{row}" for row in ROWS)
    return f"""* auto-zero loop of pixel {ROW}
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
Xarray vdda 0 vbp col ramp {control('vddd')} {control('vddd')} {sense} sn_drv{ROW} pix_array_loop
Xout vdda 0 col pwm col_out
Iph sn{ROW} 0 41p
Vinj sn{ROW} sn_drv{ROW} dc 0 ac 1
Iinj 0 sn{ROW} dc 0 ac 0
.save v(sn{ROW}) v(sn_drv{ROW}) i(vinj)
.control
op
ac dec 40 1k 100G
let tv = -v(sn_drv{ROW}) / v(sn{ROW})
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


def main():
    try:
        folder = waveform.folder()
        text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        (folder / "loop_cells.spice").write_text(text + "\n" + split_pixel(text) + "\n" + split_array(text) + "\n")
        (folder / "loop.sp").write_text(deck(os.environ["SIGNOFF_HEADER"], folder / "loop_cells.spice"))
        run = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True)
        (folder / "loop.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0 or re.search(r"(?im)^error", run.stdout + run.stderr):
            raise waveform.WaveError(f"ngspice failed on loop.sp, see {folder / 'loop.log'}")
        data = waveform.read(folder / "loop.txt")
        waveform.report(margin(data["frequency"], data["t_re"] + 1j * data["t_im"]))
    except (waveform.WaveError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
