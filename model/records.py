"""Model records: transfer curves, array FPN and noise against temperature, from the model bench's figures at each corner."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

import column_model

# the fpn bench's sigma is read as the seeds record reads it
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
from fpn_seeds import SeedError, sigmas  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
TEMPERATURE = {"tt": 27.0, "ss_cold": 0.0, "ff_hot": 70.0}
LEVELS_PA = [4.64, 8.69, 16.3, 30.4, 56.9, 106.6, 199.5, 373.0]
MID_LIGHT = 41e-12
CURVE = np.logspace(np.log10(1e-12), np.log10(10e-9), 81)
ROWS, COLUMNS, SEED = 16, 128, 1
NOISE_TEMPERATURES = np.arange(0.0, 71.0, 10.0)
SPREAD_LABELS = [("C_ramp", "%", "sigma_k_pct"), ("ramp slope", "%", "sigma_slope_pct"), ("V_inj", "mV", "sigma_v_inj_mv"),
                 ("I_leak", "pA", "sigma_i_leak_pa"), ("col_out's switch, at SN", "mV", "sigma_dv_trip_column_mv")]
SIZE_LABELS = [("C_ramp", "um2", "drawn_c_ramp_um2"), ("C_r", "um2", "drawn_c_r_um2"), ("M_rst1", "um2", "drawn_reset_um2"),
               ("M_cmp", "um2", "drawn_comparator_um2"), ("vbp diode", "um2", "drawn_vbp_diode_um2"),
               ("vbn branch", "um2", "drawn_branch_um2"), ("vbn diode", "um2", "drawn_vbn_diode_um2"),
               ("ramp sink", "um2", "drawn_sink_um2"), ("col_out's switch", "um2", "drawn_switch_um2"),
               ("Cc", "fF", "drawn_c_couple_ff")]
NEEDED = ["err_pct_fs", "gm_cmp_us", "gm_pol_us", "c_col_ff", "a_v_small", "a_v_trip"] \
    + [name for _, _, name in SPREAD_LABELS + SIZE_LABELS] \
    + [f"{side}_code_{level}" for side in ("model", "column") for level in range(1, 9)]
GENERATOR = "model/records.py (make model-records)"
FPN_AGREEMENT = 0.2  # the model's array FPN against the fpn bench's sigma, relative

class RecordError(Exception):
    pass


# FIGURES
def read_figures(log_path):
    """The model bench's printed figures ("name = number") from its command log; a garbled line fails."""
    path = Path(log_path)
    if not path.is_file():
        raise RecordError(f"{path}: no such log")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        if " = " not in line:
            continue
        name, _, value = line.partition(" = ")
        name = name.strip()
        if not name.isidentifier():
            continue
        try:
            figures[name] = float(value)
        except ValueError:
            raise RecordError(f"{path}: {name} is {value.strip()!r}, not a number") from None
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    return figures


def fpn_bench(values_path):
    """The fpn row's sigma (% FS) and sample count at each corner of one run's values.csv."""
    try:
        found = sigmas(values_path)
    except SeedError as error:
        raise RecordError(str(error)) from None
    bench = {}
    for corner, sigma, samples in found:
        if corner in bench:
            raise RecordError(f"{values_path}: row fpn twice at {corner}")
        bench[corner] = (sigma, samples)
    missing = [corner for corner in CORNERS if corner not in bench]
    if missing:
        raise RecordError(f"{values_path}: no fpn sigma at {', '.join(missing)}")
    return bench


def corner_logs(out_folder):
    """Each corner's command log of the model bench in a signoff sim out folder."""
    logs = {corner: Path(out_folder) / "spec" / "model" / corner / "command.log" for corner in CORNERS}
    missing = [corner for corner, path in logs.items() if not path.is_file()]
    if missing:
        raise RecordError(f"{out_folder}: no model run at {', '.join(missing)}")
    return logs


# RECORDS
def fpn_rows(fpn, bench):
    """The model's array FPN against the fpn bench's sigma at each corner, with the ratio and the verdict."""
    rows = []
    for corner in CORNERS:
        model, (sigma, samples) = fpn[corner]["all"], bench[corner]
        if sigma <= 0:
            raise RecordError(f"the fpn bench's sigma at {corner} is {sigma}")
        ratio = model / sigma
        rows.append([corner, f"{model:.3f}", f"{sigma:.3f}", str(samples), f"{ratio:.2f}",
                     "yes" if abs(ratio - 1) <= FPN_AGREEMENT else "no"])
    return rows


def transfer_rows(params):
    times = column_model.crossing(params, CURVE)
    codes = column_model.code(times)
    ideal = column_model.code(column_model.ideal_crossing(CURVE))
    error = column_model.gain_error_pct_fs(params, CURVE)
    return [[f"{light * 1e12:.4g}", f"{time * 1e6:.3f}", int(code), int(plan), f"{gain:.3f}"]
            for light, time, code, plan, gain in zip(CURVE, times, codes, ideal, error)]


def array_fpn(params, figures):
    """Sigma of the crossing time over a 16-row, 128-column array at mid light, in % FS: all, within columns, between columns."""
    sample = column_model.draw(params, column_model.Spreads.from_figures(figures), ROWS, COLUMNS, SEED)
    times = column_model.array_crossing(params, sample, MID_LIGHT) / (column_model.FULL_SCALE * column_model.CLOCK) * 100
    codes = column_model.code(times * column_model.FULL_SCALE * column_model.CLOCK / 100)
    within = float(np.sqrt(np.mean(np.var(times, axis=0))))
    between = float(np.std(np.mean(times, axis=0)))
    return {"all": float(np.std(times)), "within": within, "between": between, "codes": float(np.std(codes))}


def noise_rows(params, figures):
    rows = []
    for temp in NOISE_TEMPERATURES:
        parts = column_model.noise(params, temp, figures["gm_cmp_us"] * 1e-6, figures["gm_pol_us"] * 1e-6,
                                   figures["c_col_ff"] * 1e-15, figures["a_v_small"])
        rows.append([f"{temp:g}", f"{parts['v_reset'] * 1e3:.4f}", f"{parts['v_cmp'] * 1e3:.4f}", f"{parts['v_sense'] * 1e3:.4f}"])
    return rows


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow([f"# written by {GENERATOR} from the model; do not edit"])
        writer.writerow(header)
        writer.writerows(rows)


# NOTE
def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def note(figures, params, fpn, noise, comparison, run):
    parameter_rows = [
        ["k", ""] + [f"{params[corner].k:.4f}" for corner in CORNERS],
        ["A", "V"] + [f"{params[corner].a:.4f}" for corner in CORNERS],
        ["s", "V/s"] + [f"{params[corner].s:.1f}" for corner in CORNERS],
        ["droop", "1/V"] + [f"{params[corner].droop:.3f}" for corner in CORNERS],
        ["C_SN", "fF"] + [f"{params[corner].c_sn * 1e15:.2f}" for corner in CORNERS],
        ["I_leak", "pA"] + [f"{params[corner].i_leak * 1e12:.3f}" for corner in CORNERS],
        ["V_inj", "mV"] + [f"{params[corner].v_inj * 1e3:.2f}" for corner in CORNERS],
        ["dV_trip", "mV"] + [f"{params[corner].dv_trip * 1e3:.2f}" for corner in CORNERS],
        ["dV_miller", "mV"] + [f"{params[corner].dv_miller * 1e3:.2f}" for corner in CORNERS],
        ["A_v at V_T", ""] + [f"{figures[corner]['a_v_small']:.1f}" for corner in CORNERS],
        ["A_v at the trip", ""] + [f"{figures[corner]['a_v_trip']:.1f}" for corner in CORNERS],
    ]
    code_rows = [[corner, side] + [str(int(figures[corner][f"{side}_code_{level}"])) for level in range(1, 9)]
                 + [f"{figures[corner]['err_pct_fs']:.2f}" if side == "model" else ""]
                 for corner in CORNERS for side in ("model", "column")]
    gain_rows = [[corner] + [f"{float(column_model.gain_error_pct_fs(params[corner], light)):.2f}" for light in (4.64e-12, 41e-12, 373e-12)]
                 + [first_zero(params[corner])] for corner in CORNERS]
    fpn_rows = [[corner] + [f"{fpn[corner][key]:.3f}" for key in ("all", "within", "between")] + [f"{fpn[corner]['codes']:.2f}"]
                for corner in CORNERS]
    spread_rows = [[label, unit] + [f"{figures[corner][name]:.4g}" for corner in CORNERS] for label, unit, name in SPREAD_LABELS]
    size_rows = [[label, unit] + [f"{figures[corner][name]:.4g}" for corner in CORNERS] for label, unit, name in SIZE_LABELS]
    parts = [
        "# Model records",
        "",
        f"This note and the CSV files in doc/model/ are generated by {GENERATOR}. Every figure in them comes "
        "from the Python model of the column (model/column_model.py). Its parameters were printed by the model "
        f"testbench in one run, `signoff sim signoff/salpix.toml model fpn --corner tt,ss_cold,ff_hot --out {run}`, "
        "which measures them at each corner on block runs of the extracted "
        "pix_array with col_bias, ramp_gen and col_out from their schematics. The codes marked column come from "
        "the transistor column run that the same testbench makes at that corner, and the FPN it is held to comes "
        "from the fpn testbench in the same run.",
        "",
        "## Model",
        "",
        "After the reset opens, SN sits V_inj below V_T. The ramp step couples k A onto it, and the ramp and the "
        "photocurrent then carry it down until it is dV_trip below V_T, where col has come back to the level "
        "that col_out stored while the pixel was in reset, plus the first stage's own offset. "
        "The photocurrent and the leakage integrate from the release, 1 us before the count starts. The ramp's "
        "slope s loses droop per volt of fall, fitted where the sink is saturated (0.55 V to 0.15 V). The sink's "
        "knee below that is left out. dV_miller is the charge that M_cmp's drain pulls through C_gd between the "
        "release and the trip. The code follows the sequencer, so an edge between n and n + 1 us after the count "
        "start reads n, an edge later than 255 us reads 255, and a pixel already high at the count start reads 0.",
        "",
        table(["parameter", "unit"] + CORNERS, parameter_rows),
        "",
        "## Codes against the column",
        "",
        "The specification holds the model to 2 % of full scale at typical. The other corners are recorded.",
        "",
        table(["corner", "side"] + [f"{level:g} pA" for level in LEVELS_PA] + ["difference (% FS)"], code_rows),
        "",
        "## Transfer curve and gain error",
        "",
        "doc/model/transfer_CORNER.csv holds the model's crossing time and code from 1 pA to 10 nA, the code of the "
        "ideal law t_x = k A / (k s + I / C_SN) with the plan's values (k = 10/23, A = 0.6 V, s = A / 256 us, "
        "C_SN = 23 fF), and the gain error. The gain error is the model's crossing time less the ideal one, in % of "
        "full scale.",
        "",
        table(["corner", "gain error at 4.64 pA (% FS)", "at 41 pA", "at 373 pA", "code 0 from"], gain_rows),
        "",
        "## Array FPN",
        "",
        f"The model draws a {ROWS}-row, {COLUMNS}-column array at mid light (41 pA) with seed {SEED}. The spreads "
        "come from the kit's mismatch figures applied to the drawn sizes, which the testbench reads from the "
        "netlists that it simulates. A cap_cmim's capacitance is taken from its sides with cmim_core's CJ (the "
        "corner's cap_carea) and CJSW:",
        "",
        "- C_ramp per pixel, from cap_cmim's 1 %/sqrt(area).",
        "- The ramp slope per column, from the threshold mismatch of the mirror chain (A_VT 3.9 mV um for the lv "
        "nMOS, 2.2 mV um for the lv pMOS) through the gm/I that the testbench reads on the schematic col_bias and "
        "ramp_gen, and C_r's own spread.",
        "- The current-factor mismatch of the same devices (0.5 % um for the lv nMOS, 0.33 % um for the lv pMOS).",
        "- M_cmp's threshold per pixel, which moves the leakage through its slope against V_SN from the block run. "
        "It no longer moves the trip, because col_out trips where it stored col during the reset.",
        "- col_out's switch per column: half its channel charge on its threshold spread, referred to col through "
        "the coupling capacitor and to SN through the gain at the trip.",
        "- The injection per pixel, as half of M_rst1's channel charge on its threshold spread.",
        "",
        "The fpn testbench samples every device of the column instead.",
        "",
        table(["size", "unit"] + CORNERS, size_rows),
        "",
        table(["spread", "unit"] + CORNERS, spread_rows),
        "",
        table(["corner", "sigma, all pixels (% FS)", "within columns (% FS)", "between columns (% FS)", "sigma of codes (LSB)"], fpn_rows),
        "",
        f"The model's sigma over all pixels must lie within {FPN_AGREEMENT * 100:.0f} % of the fpn testbench's "
        "sigma over its mismatch samples of the whole column on the extracted array at the same corner. With 30 "
        "samples that sigma is itself uncertain by about 13 % (one standard error).",
        "",
        table(["corner", "model (% FS)", "fpn testbench (% FS)", "samples", "ratio", f"within {FPN_AGREEMENT * 100:.0f} %"], comparison),
        "",
        "## Noise",
        "",
        "The reset part is kT/C_SN. The comparator part is the channel noise of M_cmp and M_pol (gamma = 2/3) "
        "integrated over col's own pole and referred to SN through the gain at V_T. doc/model/noise.csv sweeps the "
        "temperature with the typical corner's gm, C_col and C_SN, so only kT follows it. The model leaves out "
        "flicker noise, which the noise testbench's .noise integrates from 1 Hz.",
        "",
        table(["temperature (C)", "reset (mV rms)", "comparator (mV rms)", "total (mV rms)"], noise),
        "",
    ]
    return "\n".join(parts)


def first_zero(params):
    light = CURVE[column_model.codes(params, CURVE) == 0]
    return f"{light[0] * 1e9:.2f} nA" if len(light) else "above 10 nA"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out_folder", help="the out folder of signoff sim ... model --corner tt,ss_cold,ff_hot")
    parser.add_argument("note", help="the note to write, doc/model_records.md")
    parser.add_argument("curves", help="the folder for the CSV files, doc/model")
    args = parser.parse_args(argv)
    try:
        figures = {corner: read_figures(path) for corner, path in corner_logs(args.out_folder).items()}
        params = {corner: column_model.Parameters.from_figures(figures[corner]) for corner in CORNERS}
        curves = Path(args.curves)
        curves.mkdir(parents=True, exist_ok=True)
        for corner in CORNERS:
            write_csv(curves / f"transfer_{corner}.csv", ["light_pa", "crossing_us", "code", "ideal_code", "gain_error_pct_fs"],
                      transfer_rows(params[corner]))
        fpn = {corner: array_fpn(params[corner], figures[corner]) for corner in CORNERS}
        write_csv(curves / "fpn.csv", ["corner", "sigma_pct_fs", "within_columns_pct_fs", "between_columns_pct_fs", "sigma_codes"],
                  [[corner] + [f"{fpn[corner][key]:.4f}" for key in ("all", "within", "between", "codes")] for corner in CORNERS])
        noise = noise_rows(params["tt"], figures["tt"])
        write_csv(curves / "noise.csv", ["temp_c", "v_reset_mv", "v_cmp_mv", "v_sense_mv"], noise)
        comparison = fpn_rows(fpn, fpn_bench(Path(args.out_folder) / "spec" / "values.csv"))
        for corner, model, sigma, samples, ratio, verdict in comparison:
            print(f"fpn at {corner}: model {model} % FS, fpn bench {sigma} % FS over {samples} samples, ratio {ratio}, "
                  f"{'within' if verdict == 'yes' else 'MISSES'} {FPN_AGREEMENT * 100:.0f} %")
        Path(args.note).write_text(note(figures, params, fpn, noise, comparison, args.out_folder))
    except (RecordError, column_model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
