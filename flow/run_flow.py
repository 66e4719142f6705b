#!/usr/bin/env python3
import json
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

FLOW = Path(__file__).resolve().parent
TOP = "salpix_seq"
# Each corner's Liberty, and the factor on the flow's nominal R and C. The factors put the
# parasitics about 11 % either side of nominal, where sign-off takes its RC corners on this kit.
CORNERS = {"slow": ("SLOW_LIB_FILES", 1.11), "fast": ("FAST_LIB_FILES", 0.89)}
SETTINGS = ("SLOW_LIB_FILES", "FAST_LIB_FILES", "RCX_RULES", "KLAYOUT_DRC_FILE")
KIT_DECK = "ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc"


def fail(message):
    sys.exit(f"error: {message}")


def run(command, log, **options):
    with open(log, "w") as out:
        status = subprocess.run([str(part) for part in command], stdout=out,
                                stderr=subprocess.STDOUT, **options).returncode
    if status:
        fail(f"{Path(command[0]).name} exited with {status} (see {log})")


def drc_items(report):
    if not report.is_file():
        fail(f"{report} was not written")
    try:
        return sum(1 for _ in ElementTree.parse(report).getroot().iter("item"))
    except ElementTree.ParseError as error:
        fail(f"{report} can't be read: {error}")


def metric(path, key):
    try:
        value = json.loads(path.read_text())[key]
    except (OSError, ValueError, KeyError) as error:
        fail(f"{key} not found in {path}: {error}")
    if not isinstance(value, (int, float)):
        fail(f"{key} in {path} is not a number: {value!r}")
    return value


def figures(log, names):
    text = Path(log).read_text()
    found = {}
    for name in names:
        values = re.findall(rf"^{name} = (-?\d+(?:\.\d+)?)$", text, re.M)
        if not values:
            fail(f"{log} has no line '{name} = number'")
        found[name] = float(values[-1])
    return found


def die_size(def_file):
    text = def_file.read_text()
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    area = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", text, re.M)
    if not units or not area:
        fail(f"{def_file} has no UNITS or DIEAREA line")
    x0, y0, x1, y1 = (int(value) / int(units.group(1)) for value in area.groups())
    return x1 - x0, y1 - y0


def main():
    run_dir = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not run_dir:
        fail("give the run folder, or set SIGNOFF_DIR")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)

    for tool in ("make", "yosys", "openroad", "klayout"):
        if not shutil.which(tool):
            fail(f"{tool} is not on PATH")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.path.isdir(os.environ.get(name, "")):
            fail(f"{name} must name the folder of the stock flow and of the kit")
    kit_deck = Path(os.environ["PDK_ROOT"]) / KIT_DECK
    if not kit_deck.is_file():
        fail(f"{kit_deck} is missing")

    # STOCK FLOW
    work = run_dir / "orfs"
    if work.exists():
        shutil.rmtree(work)
    make = ["make", "-f", Path(os.environ["FLOW_HOME"]) / "Makefile",
            f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", "NUM_CORES=2"]
    start = time.monotonic()
    run(make + ["finish"], run_dir / "flow.log", cwd=run_dir)
    run(make + ["drc"], run_dir / "flow_drc.log", cwd=run_dir)
    minutes = (time.monotonic() - start) / 60

    setting = {}
    printed = subprocess.run(make + ["-s"] + [f"print-{name}" for name in SETTINGS],
                             cwd=run_dir, capture_output=True, text=True)
    for line in printed.stdout.splitlines():
        name, _, value = line.partition(": ")
        setting[name] = value.split()
    if printed.returncode or any(len(setting.get(name, [])) != 1 for name in SETTINGS):
        fail(f"the flow's settings can't be read: {printed.stdout}{printed.stderr}")

    results = work / "results/ihp-sg13g2" / TOP / "base"
    reports = work / "reports/ihp-sg13g2" / TOP / "base"
    logs = work / "logs/ihp-sg13g2" / TOP / "base"
    gds = results / "6_final.gds"

    # DRC
    # The global density rules are the chip's, checked after its own fill, so the block's count
    # runs the flow's deck without them and the difference is printed on its own.
    route_drc = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    with_density = drc_items(reports / "6_drc.lyrdb")
    block_report = run_dir / "drc_block.lyrdb"
    run(["klayout", "-b", "-r", setting["KLAYOUT_DRC_FILE"][0], "-rd", f"in_gds={gds}",
         "-rd", f"report_file={block_report}", "-rd", "densityRules=false", "-rd", "threads=1"],
        run_dir / "drc_block.log", cwd=run_dir)
    flow_drc = drc_items(block_report)
    density = with_density - flow_drc
    if density < 0:
        fail(f"the deck found {flow_drc} errors without its density rules but {with_density} with them")

    kit_report = run_dir / "drc_kit.lyrdb"
    run(["klayout", "-b", "-r", kit_deck, "-rd", f"input={gds}", "-rd", f"report={kit_report}",
         "-rd", f"topcell={TOP}", "-rd", "thr=1", "-rd", "run_mode=flat", "-rd", "no_recommended=false"],
        run_dir / "drc_kit.log", cwd=run_dir)
    kit_drc = drc_items(kit_report)

    # TIMING
    timing = {}
    for corner, (library, scale) in CORNERS.items():
        environment = dict(os.environ, SALPIX_CORNER=corner, SALPIX_LIB=setting[library][0],
                           SALPIX_RCX=setting["RCX_RULES"][0], SALPIX_RC_SCALE=str(scale),
                           SALPIX_ODB=str(results / "6_final.odb"), SALPIX_SDC=str(FLOW / "salpix_seq.sdc"),
                           SALPIX_SPEF=str(run_dir / f"{corner}.spef"))
        log = run_dir / f"sta_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", FLOW / "sta.tcl"], log,
            cwd=run_dir, env=environment)
        timing[corner] = figures(log, ["antenna_nets", f"electrical_violations_{corner}",
                                       f"setup_slack_{corner}_ns", f"hold_slack_{corner}_ns"])

    antenna = max(int(found["antenna_nets"]) for found in timing.values())
    report = logs / "6_report.json"
    width, height = die_size(results / "6_final.def")

    print(f"violations = {int(route_drc) + flow_drc + kit_drc + antenna}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {timing[corner][f'setup_slack_{corner}_ns']:.3f}")
        print(f"hold_slack_{corner}_ns = {timing[corner][f'hold_slack_{corner}_ns']:.3f}")
    print(f"route_drc_errors = {int(route_drc)}")
    print(f"flow_drc_errors = {flow_drc}")
    print(f"kit_drc_errors = {kit_drc}")
    print(f"antenna_nets = {antenna}")
    print(f"density_errors = {density}")
    for corner in CORNERS:
        print(f"electrical_violations_{corner} = {int(timing[corner][f'electrical_violations_{corner}'])}")
    print(f"cells = {int(metric(report, 'finish__design__instance__count__stdcell'))}")
    print(f"cell_area_um2 = {metric(report, 'finish__design__instance__area__stdcell'):.0f}")
    print(f"utilisation_pct = {100 * metric(report, 'finish__design__instance__utilization'):.1f}")
    print(f"die_width_um = {width:.2f}")
    print(f"die_height_um = {height:.2f}")
    print(f"flow_minutes = {minutes:.1f}")


if __name__ == "__main__":
    main()
