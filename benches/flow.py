import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build/flow"
DESIGN = "camis_calibration"
PLATFORM = "sky130hd"
FLOW_HOME = Path(os.environ["FLOW_HOME"])
LIBRARY = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": LIBRARY / "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": LIBRARY / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
CORES = 2

# RUN-TIME FILES
CONSTRAINTS = """\
set period 5.0
create_clock -name clock -period $period [get_ports clock]
set inputs [delete_from_list [all_inputs] [get_ports clock]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_load 0.005 [all_outputs]
set_input_delay [expr {0.2 * $period}] -clock clock $inputs
set_output_delay [expr {0.2 * $period}] -clock clock [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
"""

# The stock flow repairs timing before the tree is timed as built, so the
# repair runs here once the SDC is read again with propagated clocks.
POST_CTS = """\
set ::clock_tree_built 1
source $::env(CAMIS_SDC)
repair_timing_helper
detailed_placement
"""

CONFIG = f"""\
export DESIGN_NAME = {DESIGN}
export DESIGN_NICKNAME = {DESIGN}
export PLATFORM = {PLATFORM}
export VERILOG_FILES = {ROOT}/rtl/{DESIGN}.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = {BUILD}/constraint.sdc
export DIE_AREA = 0 0 100 100
export CORE_AREA = 10 10 90 90
export PLACE_DENSITY = 0.5
export CORNERS = slow fast
export SLOW_LIB_FILES = {CORNERS["slow"]}
export FAST_LIB_FILES = {CORNERS["fast"]}
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = {BUILD}/post_cts.tcl
"""

# Parasitics are extracted afresh on the routed design for each corner
SIGNOFF_TIMING = """\
set ::clock_tree_built 1
read_liberty $::env(CORNER_LIB)
read_db $::env(FINAL_ODB)
source $::env(CAMIS_SDC)
extract_parasitics -ext_model_file $::env(RCX_RULES)
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "corner.antenna = [check_antennas]"
exit
"""


def run(command, log, environment=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=BUILD, env=environment, stdout=stream,
                                stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        sys.stderr.write(Path(log).read_text()[-4000:])
        sys.exit(f"{' '.join(map(str, command[:2]))} exited with {result.returncode}, see {log}")
    return Path(log).read_text()


def figure(text, name, source, separator=" = "):
    found = re.findall(rf"^{re.escape(name + separator)}(\S+)$", text, re.MULTILINE)
    if not found:
        sys.exit(f"no {name} in {source}")
    try:
        return float(found[-1])
    except ValueError:
        sys.exit(f"{name} in {source} is not a number: {found[-1]}")


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / "constraint.sdc").write_text(CONSTRAINTS)
    (BUILD / "post_cts.tcl").write_text(POST_CTS)
    (BUILD / "config.mk").write_text(CONFIG)
    for library in CORNERS.values():
        if not library.is_file():
            sys.exit(f"missing Liberty {library}")

    environment = dict(os.environ, NUM_CORES=str(CORES), CAMIS_SDC=str(BUILD / "constraint.sdc"))
    make = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={BUILD / 'config.mk'}",
            f"WORK_HOME={BUILD}", f"NUM_CORES={CORES}"]
    run([*make, "clean_all"], BUILD / "clean.log", environment)
    run([*make, "finish"], BUILD / "make.log", environment)

    results = BUILD / "results" / PLATFORM / DESIGN / "base"
    final = results / "6_final.odb"
    if not final.is_file():
        sys.exit(f"missing {final}")

    # ROUTING VIOLATIONS
    drc_report = BUILD / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt"
    if not drc_report.is_file():
        sys.exit(f"missing {drc_report}")
    drc = len(re.findall(r"^\s*violation type:", drc_report.read_text(), re.MULTILINE))
    route_log = BUILD / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.log"
    if not route_log.is_file():
        sys.exit(f"missing {route_log}")
    # An empty report also follows a crash, so the router's own last count is read too
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", route_log.read_text())
    if not counts:
        sys.exit(f"no violation count in {route_log}")
    drc = max(drc, int(counts[-1]))

    # TIMING AT EACH CORNER
    script = BUILD / "signoff_timing.tcl"
    script.write_text(SIGNOFF_TIMING)
    slack = {}
    antenna = 0
    for corner, library in CORNERS.items():
        corner_environment = dict(environment, CORNER_LIB=str(library), FINAL_ODB=str(final),
                                  RCX_RULES=str(FLOW_HOME / "platforms" / PLATFORM / "rcx_patterns.rules"))
        log = BUILD / f"timing_{corner}.log"
        text = run(["openroad", "-no_init", "-exit", str(script)], log, corner_environment)
        slack[corner] = min(figure(text, "worst slack max", log, " "), figure(text, "worst slack min", log, " "))
        antenna = max(antenna, int(figure(text, "corner.antenna", log)))

    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    print(f"violations = {drc + antenna}")


if __name__ == "__main__":
    main()
