"""Timing logic through the stock OpenROAD flow on sky130hd, then its routed netlist in OpenSTA."""

import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path.cwd()
CONFIG = "flow/config.mk"
SDC = "flow/constraint.sdc"
STAGE = "sky130hd/timing/base"
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
FLOW_TIMEOUT_S = 3600
STA_TIMEOUT_S = 600

# Cells with an output left open (a half adder's unused SUM, the tie cell's other side, the tree's
# dummy load) have no parasitics, so only a driver with a load must be annotated.
STA_SCRIPT = """\
read_liberty {liberty}
read_verilog {netlist}
link_design timing
read_sdc {sdc}
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef {spef}
with_output_to_variable annotation {{ report_parasitic_annotation -report_unannotated }}
puts $annotation
set loaded 0
foreach line [split $annotation "\\n"] {{
  set name [string trim $line]
  if {{ $name eq "" || [string match "Found *" $name] }} continue
  set pin [get_pins -quiet $name]
  if {{ $pin eq "" }} {{ set pin [get_ports -quiet $name] }}
  if {{ $pin eq "" }} {{ puts "unknown driver $name"; incr loaded; continue }}
  # an open pin's net reads NULL
  set net [get_nets -quiet -of_objects $pin]
  if {{ $net eq "" || $net eq "NULL" }} continue
  if {{ [llength [get_pins -quiet -of_objects $net -filter "direction == input"]] > 0 }} {{
    puts "unannotated load on $name"
    incr loaded
  }}
}}
puts "loaded_unannotated $loaded"
with_output_to_variable problems {{ check_setup -verbose }}
puts $problems
puts "setup_problems [llength [split [string trim $problems] "\\n"]]"
report_checks -path_delay max -group_path_count 3 -digits 4
report_checks -path_delay min -group_path_count 3 -digits 4
puts "setup_slack [format %.4f [worst_slack -max]]"
puts "hold_slack [format %.4f [worst_slack -min]]"
"""


def read_sta(text):
    """Setup and hold slack in ns from our OpenSTA script's output; raises ValueError unless clean."""
    values = {}
    for name in ("loaded_unannotated", "setup_problems", "setup_slack", "hold_slack"):
        lines = [line for line in text.splitlines() if line.split()[:1] == [name]]
        if len(lines) != 1:
            raise ValueError(f"{len(lines)} {name} lines in the OpenSTA log")
        try:
            (values[name],) = (float(field) for field in lines[0].split()[1:])
        except ValueError:
            raise ValueError(f"garbled line: {lines[0]}") from None
    if values["loaded_unannotated"] != 0:
        raise ValueError(f"{values['loaded_unannotated']:g} loaded drivers without parasitics")
    if values["setup_problems"] != 0:
        raise ValueError("check_setup found unconstrained or unclocked points")
    for name in ("setup_slack", "hold_slack"):
        if not math.isfinite(values[name]) or abs(values[name]) > 1e6:
            raise ValueError(f"{name} of {values[name]:g} ns: no path was timed")
    return values["setup_slack"], values["hold_slack"]


def worst(slacks):
    """The least of the corners' slacks."""
    if not slacks:
        raise ValueError("no corner timed")
    return min(slacks)


def drc_count(report):
    """Violations in detailed routing's DRC report; an empty report has none."""
    count = sum(1 for line in report.splitlines() if line.startswith("violation type:"))
    if report.strip() and count == 0:
        raise ValueError("the DRC report holds no violation that can be read")
    return count


def routed_count(log):
    """Violations left after the last pass of detailed routing, from its log."""
    found = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", log, re.M)
    if not found:
        raise ValueError("no count of violations in the detailed routing log")
    return int(found[-1])


def antenna_count(log):
    """Nets that break the antenna rule at the last check_antennas in the routing log."""
    found = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", log, re.M)
    if not found:
        raise ValueError("no antenna check in the detailed routing log")
    return int(found[-1])


def run_flow(work):
    flow_home = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise RuntimeError(f"no stock flow in {flow_home}")
    log = work / "flow.log"
    with log.open("w") as out:
        made = subprocess.run(
            ["make", "-C", str(flow_home), f"DESIGN_CONFIG={ROOT / CONFIG}", f"WORK_HOME={work}",
             "NUM_CORES=1"],
            stdout=out, stderr=subprocess.STDOUT, timeout=FLOW_TIMEOUT_S)
    if made.returncode != 0:
        tail = "".join(log.read_text().splitlines(keepends=True)[-30:])
        raise RuntimeError(f"the flow failed with exit code {made.returncode}:\n{tail}")


def run_sta(work, corner):
    library = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / LIBERTY[corner]
    results = work / "results" / STAGE
    paths = {"liberty": library, "netlist": results / "6_final.v", "spef": results / "6_final.spef",
             "sdc": ROOT / SDC}
    for path in paths.values():
        if not path.is_file():
            raise RuntimeError(f"missing {path}")
    script = work / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(**paths))
    ran = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], cwd=work,
                         capture_output=True, text=True, timeout=STA_TIMEOUT_S)
    (work / f"sta_{corner}.log").write_text(ran.stdout + ran.stderr)
    complaints = re.findall(r"^(?:Error|Warning).*$", ran.stdout + ran.stderr, re.M)
    if ran.returncode != 0 or complaints:
        raise RuntimeError(f"OpenSTA at {corner} exited with {ran.returncode}:\n" + "\n".join(complaints))
    return read_sta(ran.stdout)


def read_report(path):
    if not path.is_file():
        raise RuntimeError(f"missing {path}")
    return path.read_text()


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise SystemExit("SIGNOFF_DIR is not set; this bench runs under signoff")
    # a fresh folder, so that make never finds an earlier run up to date
    work = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    start = time.monotonic()
    try:
        run_flow(work)
        minutes = (time.monotonic() - start) / 60
        slacks = {corner: run_sta(work, corner) for corner in LIBERTY}
        drc = drc_count(read_report(work / "reports" / STAGE / "5_route_drc.rpt"))
        route_log = read_report(work / "logs" / STAGE / "5_2_route.log")
        if routed_count(route_log) != drc:
            raise ValueError(f"the DRC report lists {drc} violations and the routing log "
                             f"{routed_count(route_log)}")
        read_report(work / "reports" / STAGE / "drt_antennas.log")
        antennas = antenna_count(route_log)
    except (RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        raise SystemExit(f"flow: {error}")
    for corner, (setup, hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antennas}")
    print(f"flow_minutes = {minutes:.2f}")
    print(f"setup_slack_ns = {worst([setup for setup, _ in slacks.values()]):.4f}")
    print(f"hold_slack_ns = {worst([hold for _, hold in slacks.values()]):.4f}")
    print(f"violations = {drc + antennas}")


if __name__ == "__main__":
    sys.exit(main())
