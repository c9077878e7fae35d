#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
DEFAULT_WORK = ROOT / "build" / "flow-work"
FLOW_OUTPUTS = ("logs", "objects", "reports", "results")
RESULTS = Path("results/sky130hd/trim_ctrl/base")
REPORTS = Path("reports/sky130hd/trim_ctrl/base")

LIBERTY_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNER_LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v40.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
DERATE_EARLY = 0.95
DERATE_LATE = 1.05


class ReportError(Exception):
    pass


# REPORT PARSING

def worst_slack(text: str) -> float:
    """Worst of the setup and hold slack that report_worst_slack printed, in ns."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*worst slack (max|min)\s+(\S+)\s*$", line)
        if not match:
            continue
        if match.group(1) in found:
            raise ReportError(f"worst slack {match.group(1)} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ReportError(f"unreadable slack: {line.strip()}") from None
        if not math.isfinite(value):
            raise ReportError(f"no constrained path: {line.strip()}")
        found[match.group(1)] = value
    for check in ("max", "min"):
        if check not in found:
            raise ReportError(f"no 'worst slack {check}' line")
    return min(found.values())


def drc_count(text: str) -> int:
    """Violations in the detailed router's DRC report (empty when clean)."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not re.match(r"\s+(srcs:|bbox =|comment:)", line):
            raise ReportError(f"unexpected line in DRC report: {line.strip()}")
    return count


def antenna_count(text: str) -> int:
    """Nets that break the antenna rule, from check_antennas."""
    counts = re.findall(r"Found (\d+) net violations", text)
    if len(counts) != 1:
        raise ReportError(f"expected one antenna net count, found {len(counts)}")
    return int(counts[0])


# TOOLS

def run_logged(command, log: Path, cwd: Path) -> None:
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise RuntimeError(f"{command[0]} failed (exit {result.returncode}), see {log}")


def read_report(path: Path) -> str:
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def time_corner(work: Path, corner: str, liberty: Path) -> float:
    results = work / RESULTS
    script = work / f"sta_{corner}.tcl"
    script.write_text(
        f"read_liberty {{{liberty}}}\n"
        f"read_db {{{results / '6_final.odb'}}}\n"
        f"read_sdc {{{SDC}}}\n"
        f"set_timing_derate -early {DERATE_EARLY}\n"
        f"set_timing_derate -late {DERATE_LATE}\n"
        "set_propagated_clock [all_clocks]\n"
        f"read_spef {{{results / '6_final.spef'}}}\n"
        "report_worst_slack -max -digits 4\n"
        "report_worst_slack -min -digits 4\n"
        "report_checks -path_delay min_max -digits 4\n"
    )
    log = work / f"sta_{corner}.log"
    run_logged(["openroad", "-no_init", "-no_splash", "-exit", str(script)], log, work)
    return worst_slack(read_report(log))


def count_antennas(work: Path) -> int:
    script = work / "antennas.tcl"
    script.write_text(f"read_db {{{work / RESULTS / '6_final.odb'}}}\ncheck_antennas\n")
    log = work / "antennas.log"
    run_logged(["openroad", "-no_init", "-no_splash", "-exit", str(script)], log, work)
    return antenna_count(read_report(log))


def main() -> int:
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not pdk_root:
        sys.stderr.write("flow: FLOW_HOME and PDK_ROOT must be set\n")
        return 1
    if len(sys.argv) > 1:
        work = Path(sys.argv[1])
    else:
        work = Path(os.environ.get("SIGNOFF_DIR") or DEFAULT_WORK)
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    # Stale results would pass for this run's, so every flow step starts afresh.
    for name in FLOW_OUTPUTS:
        shutil.rmtree(work / name, ignore_errors=True)

    # FLOW
    start = time.monotonic()
    make = ["make", "-f", str(Path(flow_home) / "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
    try:
        run_logged(make, work / "flow.log", work)
        for name in ("6_final.odb", "6_final.gds", "6_final.spef"):
            if not (work / RESULTS / name).is_file():
                raise ReportError(f"the flow wrote no {name}")
        sys.stderr.write(f"flow: finished in {time.monotonic() - start:.0f} s, in {work}\n")

        # TIMING
        slack = {}
        for corner, liberty in CORNER_LIBERTY.items():
            slack[corner] = time_corner(work, corner, Path(pdk_root) / LIBERTY_DIR / liberty)

        # VIOLATIONS
        violations = drc_count(read_report(work / REPORTS / "5_route_drc.rpt"))
        violations += count_antennas(work)
    except (RuntimeError, ReportError, OSError) as error:
        sys.stderr.write(f"flow: {error}\n")
        return 1

    print(f"slow_slack_ns = {slack['slow']:.4f}")
    print(f"fast_slack_ns = {slack['fast']:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
