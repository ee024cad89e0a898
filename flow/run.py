import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from flow import reports

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
STAGES = ("logs", "objects", "reports", "results")
DESIGN = "sky130hd/caelum_sinc3/base"
CORNERS = ("slow", "fast")
LIBERTY = ("sky130_fd_sc_hd__ss_100C_1v60.lib", "sky130_fd_sc_hd__ff_n40C_1v95.lib")
DERATE = (0.95, 1.05)
CORES = 2


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def read(path):
    if not path.is_file():
        raise reports.ReportError(f"{path} is missing")
    return path.read_text()


def check_tools():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    if not (flow_home / "Makefile").is_file():
        fail(f"FLOW_HOME={flow_home} holds no flow Makefile")
    lib = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    for name in LIBERTY:
        if not (lib / name).is_file():
            fail(f"{lib / name} is missing")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    return flow_home


def run_flow(flow_home):
    for stage in STAGES:
        shutil.rmtree(WORK / stage, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)
    log = WORK / "flow.log"
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
               f"NUM_CORES={CORES}", "finish"]
    start = time.monotonic()
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, cwd=ROOT)
    seconds = time.monotonic() - start
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"the flow stopped with exit code {result.returncode}, log {log}")
    return seconds


def figures(work=WORK):
    report_dir = work / "reports" / DESIGN
    log_dir = work / "logs" / DESIGN
    result_dir = work / "results" / DESIGN
    read_paths = []

    def take(path):
        read_paths.append(path)
        return read(path)

    # the final report reads this sdc
    sdc = result_dir / "6_1_fill.sdc"
    early, late = reports.derates(take(sdc), str(sdc))
    if abs(early - DERATE[0]) > 1e-6 or abs(late - DERATE[1]) > 1e-6:
        raise reports.ReportError(f"{sdc}: derates {early} and {late}, not {DERATE[0]} and {DERATE[1]}")

    setup, hold = {}, {}
    for corner in CORNERS:
        path = report_dir / f"6_corner_{corner}.rpt"
        setup[corner], hold[corner] = reports.corner_slacks(take(path), corner, str(path))
    setup_corner, setup_slack = reports.worst(setup)
    hold_corner, hold_slack = reports.worst(hold)

    final = log_dir / "6_report.json"
    design = reports.final_design(take(final), str(final))
    # the flow's own worst slacks over both corners must agree
    for what, mine, flows in (("setup", setup_slack, design["setup_ws_ns"]),
                              ("hold", hold_slack, design["hold_ws_ns"])):
        if abs(mine - flows) > 0.006:
            raise reports.ReportError(
                f"worst {what} slack {mine} of the corner reports against {flows} in {final}")

    route = log_dir / "5_2_route.json"
    drc = reports.route_drc(take(route), str(route))
    check_path = report_dir / "6_route_check.rpt"
    check = reports.route_check(take(check_path), str(check_path))

    values = {}
    for corner in CORNERS:
        values[f"setup_slack_{corner}_ns"] = setup[corner]
        values[f"hold_slack_{corner}_ns"] = hold[corner]
    values["setup_slack_ns"] = setup_slack
    values["hold_slack_ns"] = hold_slack
    values["drc_violations"] = drc
    values["antenna_violations"] = check["antenna_nets"]
    values["unrouted_nets"] = check["unrouted_nets"]
    values["violations"] = drc + check["antenna_nets"] + check["unrouted_nets"]
    values["cells"] = design["cells"]
    values["area_um2"] = design["area_um2"]
    values["core_area_um2"] = design["core_area_um2"]
    notes = [f"worst setup at {setup_corner}, worst hold at {hold_corner}",
             "violations: detailed-route drc, antenna nets and unrouted nets of the final layout"]
    return values, notes, read_paths


def main():
    flow_home = check_tools()
    seconds = run_flow(flow_home)
    try:
        values, notes, read_paths = figures()
    except reports.ReportError as error:
        fail(str(error))
    for note in notes:
        print(f"note: {note}", file=sys.stderr)
    print(f"note: flow wall time {seconds:.0f} s", file=sys.stderr)
    for path in read_paths:
        print(f"note: read {path.relative_to(ROOT)}", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
