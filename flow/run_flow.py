#!/usr/bin/env python3
import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
FLOW_HOME = Path(os.environ["FLOW_HOME"])
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
PLATFORM = FLOW_HOME / "platforms/ihp-sg13g2"
DESIGN = "bril_ctrl"

# Liberty and capacitance scale of each corner
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.12),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.88),
}


class FlowError(Exception):
    pass


def run(command, log, folder, env=None):
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=folder, env=env, stdout=out, stderr=subprocess.STDOUT)
    return done.returncode


def checked(command, log, folder, env=None):
    if run(command, log, folder, env):
        raise FlowError(f"{command[0]} failed, see {log}")
    return log.read_text(errors="replace")


def metrics(path):
    if not path.exists():
        raise FlowError(f"no metrics in {path}")
    return json.loads(path.read_text())


def timing(folder, odb, corner):
    lib, scale = CORNERS[corner]
    env = dict(os.environ,
               FLOW_LIB=str(KIT / "libs.ref/sg13g2_stdcell/lib" / lib),
               FLOW_ODB=str(odb),
               FLOW_SDC=str(FLOW / "constraint.sdc"),
               FLOW_TECH_LEF=str(PLATFORM / "lef/sg13g2_tech.lef"),
               FLOW_RCX_RULES=str(KIT / "libs.tech/librelane/openrcx/IHP_rcx_patterns.rules"),
               FLOW_CAP_SCALE=str(scale),
               FLOW_SPEF=str(folder / f"{DESIGN}_{corner}.spef"))
    log = folder / f"timing_{corner}.log"
    text = checked(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "timing.tcl")], log, folder, env)
    found = dict(re.findall(r"^FIGURE (\w+) = (\S+)$", text, re.M))
    names = ["setup_slack_ns", "hold_slack_ns", "registers", "clocked_registers",
             "slew_violations", "capacitance_violations", "fanout_violations"]
    if any(name not in found for name in names):
        raise FlowError(f"timing report incomplete, see {log}")
    values = {name: float(found[name]) for name in names}
    if values["clocked_registers"] != values["registers"]:
        raise FlowError(f"registers without a clock at {corner}, see {log}")
    return values


def route_drc(folder, odb):
    report = folder / "route_drc.rpt"
    report.unlink(missing_ok=True)
    script = folder / "route_drc.tcl"
    script.write_text(f"read_db {odb}\ndrt::check_drc -output_file {report}\n")
    checked(["openroad", "-no_init", "-no_splash", "-exit", str(script)], folder / "route_drc.log", folder)
    if not report.exists():
        raise FlowError(f"the router wrote no report, see {folder / 'route_drc.log'}")
    return len(re.findall(r"^violation type:", report.read_text(), re.M))


def klayout_drc(folder, gds):
    # Density rules are left out. They hold for the chip after its fill, and a
    # lone block has none.
    drc = folder / "klayout_drc"
    shutil.rmtree(drc, ignore_errors=True)
    script = KIT / "libs.tech/klayout/tech/drc/run_drc.py"
    log = folder / "klayout_drc.log"
    # run_drc.py exits 1 on markers as well as on failure, so the markers are counted here.
    run(["python3", str(script), f"--path={gds}", f"--run_dir={drc}", f"--topcell={DESIGN}",
         "--mp=1", "--no_density"], log, folder)
    databases = sorted(drc.glob("*.lyrdb"))
    if not databases:
        raise FlowError(f"KLayout wrote no marker database, see {log}")
    markers = 0
    for database in databases:
        tree = ElementTree.parse(database)
        if not tree.findall("categories/category"):
            raise FlowError(f"{database} holds no rules")
        markers += len(tree.findall("items/item"))
    return markers


def gate_level(folder, netlist):
    """The controller's self-checking bench and reset test on the routed netlist with the kit's cell models."""
    models = KIT / "libs.ref/sg13g2_stdcell/verilog"
    sources = " ".join(str(path) for path in (netlist, models / "sg13g2_stdcell.v", models / "sg13g2_udp.v"))
    text = checked(["bash", str(ROOT / "tests/ctrl/run.sh"), str(folder / "gate")], folder / "gate.log", ROOT,
                   dict(os.environ, CTRL_SOURCES=sources))
    figures = {}
    for name in ("failures", "unknown_outputs"):
        match = re.search(rf"(?m)^{name} = (\d+)$", text)
        if not match:
            raise FlowError(f"the gate-level run printed no {name}, see {folder / 'gate.log'}")
        figures[name] = int(match[1])
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # STOCK FLOW
    # Yosys's abc hangs where TMPDIR is long.
    env = dict(os.environ, TMPDIR="/tmp")
    checked(["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
             f"WORK_HOME={work}", "NUM_CORES=1"], folder / "flow.log", work, env)
    results = work / "results/ihp-sg13g2" / DESIGN / "base"
    logs = work / "logs/ihp-sg13g2" / DESIGN / "base"
    odb, gds, netlist = (results / name for name in ("6_final.odb", "6_final.gds", "6_final.v"))
    for path in (odb, gds, netlist):
        if not path.exists():
            raise FlowError(f"the flow left no {path.name}")
    shutil.copy(netlist, folder / f"{DESIGN}_final.v")

    # TIMING
    slow = timing(folder, odb, "slow")
    fast = timing(folder, odb, "fast")

    # VIOLATIONS
    routing = route_drc(folder, odb)
    layout = klayout_drc(folder, gds)

    # ROUTED NETLIST IN THE CONTROLLER'S BENCHES
    gate = gate_level(folder, folder / f"{DESIGN}_final.v")

    # FIGURES
    final = metrics(logs / "6_report.json")
    route = metrics(logs / "5_2_route.json")
    figures = {
        "slack_slow_ns": min(slow["setup_slack_ns"], slow["hold_slack_ns"]),
        "slack_fast_ns": min(fast["setup_slack_ns"], fast["hold_slack_ns"]),
        "drc_violations": routing + layout,
        "setup_slack_slow_ns": slow["setup_slack_ns"],
        "hold_slack_slow_ns": slow["hold_slack_ns"],
        "setup_slack_fast_ns": fast["setup_slack_ns"],
        "hold_slack_fast_ns": fast["hold_slack_ns"],
        "electrical_violations": sum(corner[name] for corner in (slow, fast) for name in
                                     ("slew_violations", "capacitance_violations", "fanout_violations")),
        "route_drc_violations": routing,
        "klayout_drc_violations": layout,
        "cells": final["finish__design__instance__count__stdcell"],
        "registers": slow["registers"],
        "cell_area_um2": final["finish__design__instance__area__stdcell"],
        "core_area_um2": final["finish__design__core__area"],
        "wire_length_um": route["detailedroute__route__wirelength"],
        "gate_failures": gate["failures"],
        "gate_unknown_outputs": gate["unknown_outputs"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, KeyError, ValueError, ElementTree.ParseError) as error:
        sys.exit(f"flow: {error}")
