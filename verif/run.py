#!/usr/bin/env python3
"""Compiles the sequencer with one of its Icarus benches, runs it and passes its figures on."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "rtl/salpix_seq.sv"

BENCHES = {
    "tb": (["verif/salpix_seq_ref.sv", "verif/salpix_seq_tb.sv"], "failures"),
    "reset": (["verif/salpix_seq_reset_tb.sv"], "unknown_outputs"),
}


class BenchError(Exception):
    pass


def final_figure(text, name):
    """The bench's closing figure, printed exactly once as 'name = integer'."""
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(.*)$")
    found = [match.group(1).strip() for match in map(pattern.match, text.splitlines()) if match]
    if not found:
        raise BenchError(f"the bench printed no '{name} = N', so it did not reach its end")
    if len(found) > 1:
        raise BenchError(f"the bench printed '{name} =' {len(found)} times")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"'{name} = {found[0]}' is not a count")
    return int(found[0])


def run_bench(sources, figure, work):
    """Compiles and runs one bench in work; returns its output and its closing figure."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    image = work / "bench.vvp"
    files = [str(ROOT / source) for source in sources]

    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + files,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed ({compiled.returncode}):\n{compiled.stdout}{compiled.stderr}")

    ran = subprocess.run(["vvp", "-n", str(image)], cwd=work, capture_output=True, text=True)
    output = ran.stdout + ran.stderr
    if ran.returncode != 0:
        raise BenchError(f"vvp failed ({ran.returncode}):\n{output}")
    return output, final_figure(ran.stdout, figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder for the compiled bench (default $SIGNOFF_DIR)")
    arguments = parser.parse_args()
    if not arguments.work:
        parser.error("give --work or set SIGNOFF_DIR")

    benches, figure = BENCHES[arguments.bench]
    try:
        output, _ = run_bench([DESIGN] + benches, figure, arguments.work)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(output, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
