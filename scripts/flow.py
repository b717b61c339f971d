#!/usr/bin/env python3
"""Hardens tune_sar with the kit's stock OpenROAD flow, then times it at the slow and fast corners with a 5% derate.

Prints setup_slack_ns and hold_slack_ns (worst of both corners), violations (routing DRC and antenna) and cells.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build/flow"
RESULTS = WORK / "results/sky130hd/tune_sar/base"
REPORTS = WORK / "reports/sky130hd/tune_sar/base"
LIBRARIES = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
DERATE = 0.05


def run(command, log, cwd=WORK):
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT, env=os.environ | {"TMPDIR": "/tmp"})
    if done.returncode != 0:
        sys.exit(f"flow: {command[0]} failed; see {log}")
    return Path(log).read_text(errors="replace")


def slacks_ns(text):
    """Worst setup and hold slack from the lines this script's STA run prints, which OpenSTA gives in seconds."""
    return {name: float(value) * 1e9 for name, value in re.findall(r"(?m)^(setup_slack|hold_slack) ([-+0-9.eE]+)$", text)}


def timing(corner, library):
    script = WORK / f"sta_{corner}.tcl"
    script.write_text(f"""read_liberty {LIBRARIES / library}
read_verilog {RESULTS / '6_final.v'}
link_design tune_sar
read_sdc {RESULTS / '6_final.sdc'}
read_spef {RESULTS / '6_final.spef'}
set_propagated_clock [all_clocks]
set_timing_derate -early {1 - DERATE}
set_timing_derate -late {1 + DERATE}
puts "setup_slack [sta::worst_slack_cmd max]"
puts "hold_slack [sta::worst_slack_cmd min]"
report_checks -path_delay min_max -format full_clock_expanded
exit
""")
    text = run(["sta", "-no_init", "-no_splash", "-exit", str(script)], WORK / f"sta_{corner}.log")
    found = slacks_ns(text)
    if len(found) != 2 or re.search(r"(?m)^(Error|Warning: .*(not found|unconstrained))", text):
        sys.exit(f"flow: the {corner} timing report is incomplete; see {WORK / f'sta_{corner}.log'}")
    return found


def violations():
    drc = REPORTS / "5_route_drc.rpt"
    if not drc.is_file():
        sys.exit(f"flow: {drc} is missing")
    routing = len(re.findall(r"(?im)^\s*violation type", drc.read_text(errors="replace")))
    script = WORK / "antenna.tcl"
    script.write_text(f"read_db {RESULTS / '6_final.odb'}\nputs \"antenna_nets [check_antennas]\"\nexit\n")
    text = run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], WORK / "antenna.log")
    match = re.search(r"(?m)^antenna_nets (\d+)$", text)
    if not match:
        sys.exit(f"flow: check_antennas gave no count; see {WORK / 'antenna.log'}")
    return routing + int(match[1])


def cells():
    text = (RESULTS / "6_final.v").read_text()
    return len(re.findall(r"(?m)^\s*sky130_fd_sc_hd__(?!tap|fill|decap)\w+\s", text))


def main():
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    cores = str(min(os.cpu_count() or 1, 4))
    run(["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
         f"FLOW_DIR={ROOT / 'flow'}", f"WORK_HOME={WORK}", f"NUM_CORES={cores}"], WORK / "flow.log")
    slacks = [timing(corner, library) for corner, library in CORNERS.items()]
    print(f"setup_slack_ns = {min(slack['setup_slack'] for slack in slacks):.4f}")
    print(f"hold_slack_ns = {min(slack['hold_slack'] for slack in slacks):.4f}")
    print(f"violations = {violations()}")
    print(f"cells = {cells()}")


if __name__ == "__main__":
    main()
