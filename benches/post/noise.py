"""Sense-node noise from the noise bench's printed parts, as an estimate from .noise plus kT/C."""

import math
import os
import sys

import waveform

BOLTZMANN = 1.380649e-23
PARTS = ("c_sn", "gain_lf", "v_noise_reset", "v_noise_cmp_out")


def measure(printed, temp_c):
    missing = [name for name in PARTS if name not in printed]
    if missing:
        raise waveform.WaveError(f"the noise bench printed no {', '.join(missing)}")
    if printed["c_sn"] <= 0 or printed["gain_lf"] <= 0:
        raise waveform.WaveError("c_sn and gain_lf must be positive")
    v_ktc = math.sqrt(BOLTZMANN * (temp_c + 273.15) / printed["c_sn"])
    v_reset = max(v_ktc, printed["v_noise_reset"])
    v_cmp = printed["v_noise_cmp_out"] / printed["gain_lf"]
    return {
        "vn_sense_mv": 1e3 * math.hypot(v_reset, v_cmp),
        "v_reset_mv": 1e3 * v_reset,
        "v_ktc_mv": 1e3 * v_ktc,
        "v_noise_reset_mv": 1e3 * printed["v_noise_reset"],
        "v_cmp_mv": 1e3 * v_cmp,
        "c_sn_ff": 1e15 * printed["c_sn"],
    }


def main():
    try:
        temp = os.environ.get("SIGNOFF_TEMP")
        if temp is None:
            raise waveform.WaveError("SIGNOFF_TEMP is not set")
        printed = waveform.printed(waveform.folder() / "run.log")
        waveform.report(measure(printed, float(temp)))
    except (waveform.WaveError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
