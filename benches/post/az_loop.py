"""Phase margin of col_out's auto-zero loop by Middlebrook's double injection at the input x."""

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
{reset_loop.COLUMN_BIAS}
Xarray vdda 0 vbp col ramp {control('vddd')} {control('vddd')} {sense} pix_array
Xout vdda 0 col vddd vddd vddd vbp pwm x x_drv col_out_loop
Iph sn{ROW} 0 41p
Vinj x x_drv dc 0 ac 1
Iinj 0 x dc 0 ac 0
{reset_loop.injection(INPUT, "x_drv")}"""


def main():
    reset_loop.measure(loop_col_out, deck)


if __name__ == "__main__":
    main()
