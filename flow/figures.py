"""Routed violations, per-corner slack and KLayout DRC of the sequencer's flow run."""

import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
LOGS = WORK / "logs" / "ihp-sg13g2" / "wake_seq" / "base"
RESULTS = WORK / "results" / "ihp-sg13g2" / "wake_seq" / "base"
DRC_DECK = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def last_value(pairs):
    # the antenna counts appear again after the repair, and the last pair is the routed state
    return dict(pairs)


def routed_counts():
    path = LOGS / "5_2_route.json"
    try:
        report = json.loads(path.read_text(), object_pairs_hook=last_value)
    except (OSError, ValueError) as error:
        fail(f"cannot read {path}: {error}")
    counts = {}
    for name, key in (("route_drc", "detailedroute__route__drc_errors"),
                      ("antenna_nets", "detailedroute__antenna__violating__nets"),
                      ("antenna_pins", "detailedroute__antenna__violating__pins")):
        value = report.get(key)
        if not isinstance(value, int) or value < 0:
            fail(f"{path} has no count under {key}")
        counts[name] = value
    return counts


def slacks(out):
    command = ["make", "-s", "-C", os.environ["FLOW_HOME"],
               f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"SCHKOMP_ROOT={ROOT}",
               f"WORK_HOME={WORK}", f"LOG_DIR={out}", "run",
               f"RUN_SCRIPT={ROOT}/flow/slack.tcl", "RUN_LOG_NAME_STEM=slack"]
    run = subprocess.run(command, capture_output=True, text=True)
    if run.returncode != 0:
        fail(f"timing run failed:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    found = {}
    for scene, check, value in re.findall(r"^slack (slow|fast) (setup|hold) (\S+)$", run.stdout, re.M):
        try:
            found[(scene, check)] = float(value)
        except ValueError:
            fail(f"unparsed slack '{value}' at {scene} {check}")
    for scene in ("slow", "fast"):
        for check in ("setup", "hold"):
            if (scene, check) not in found:
                fail(f"no {check} slack at the {scene} corner in the timing run")
    return found


def klayout_counts(out, name, switch):
    run_dir = out / name
    command = [os.environ.get("PYTHON_EXE", "python3"), str(DRC_DECK),
               f"--path={RESULTS / '6_final.gds'}", f"--run_dir={run_dir}",
               "--topcell=wake_seq", "--mp=1", "--density_thr=1", switch]
    # the kit's wrapper exits non-zero on violations too, so its report decides
    with open(out / f"{name}.log", "w") as log:
        subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    reports = sorted(run_dir.glob("*.lyrdb"))
    if not reports:
        fail(f"KLayout wrote no report in {run_dir}")
    counts = Counter()
    for report in reports:
        try:
            tree = ElementTree.parse(report)
        except ElementTree.ParseError as error:
            fail(f"cannot parse {report}: {error}")
        items = tree.getroot().find("items")
        if items is None:
            fail(f"{report} has no item list")
        for item in items.iter("item"):
            category = item.findtext("category")
            if not category:
                fail(f"{report} has an item without a rule")
            counts[category.strip("'")] += 1
    return counts


def figure_name(rule):
    return re.sub(r"\W", "_", rule)


def main():
    if not os.environ.get("FLOW_HOME"):
        fail("FLOW_HOME is not set")
    if not (RESULTS / "6_final.odb").is_file():
        fail(f"{RESULTS / '6_final.odb'} is missing; run make build")
    out = Path(os.environ.get("SIGNOFF_DIR", WORK / "report")).resolve()
    out.mkdir(parents=True, exist_ok=True)

    routed = routed_counts()
    timing = slacks(out)
    rules = klayout_counts(out, "drc_main", "--no_density")
    density = klayout_counts(out, "drc_density", "--density_only")

    for name, value in routed.items():
        print(f"{name} = {value}")
    for rule, count in sorted(rules.items()):
        print(f"klayout_{figure_name(rule)} = {count}")
    klayout = sum(rules.values())
    print(f"klayout_violations = {klayout}")

    # density is judged on the whole chip, and a block this small cannot
    # meet the minimum densities alone, so these rules are listed, not summed
    print("density rules left to the chip, because a block of this size cannot meet them alone:")
    for rule, count in sorted(density.items()):
        print(f"  {rule}: {count}")
    print(f"density_markers = {sum(density.values())}")

    print(f"violations = {routed['route_drc'] + routed['antenna_nets'] + klayout}")
    for scene in ("slow", "fast"):
        setup, hold = timing[(scene, "setup")], timing[(scene, "hold")]
        print(f"setup_{scene}_ns = {setup:.4f}")
        print(f"hold_{scene}_ns = {hold:.4f}")
        print(f"slack_{scene}_ns = {min(setup, hold):.4f}")


if __name__ == "__main__":
    main()
