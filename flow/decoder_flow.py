import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
CORNER_SCRIPT = ROOT / "flow" / "corners.tcl"
CORNERS = ("slow", "fast")
THREADS = 2

# The corner timing reads the same database, SDC and SPEF as the flow's final report, so the
# worse of its two corners must give the flow's own worst slack.
AGREEMENT_NS = 0.005


class FlowError(Exception):
    pass


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow's Makefile")
    return Path(home)


def environment(**extra):
    env = dict(os.environ)
    # Drop the calling make's flags, so that its command-line variables (CORNER, SEED) do not
    # reach the flow's make.
    for name in ("MAKEFLAGS", "MFLAGS", "MAKEOVERRIDES", "MAKELEVEL"):
        env.pop(name, None)
    # yosys-abc can hang when TMPDIR is long and TERM is unset, as under signoff
    env["TMPDIR"] = "/tmp"
    env.update(extra)
    return env


def make_command(work, *arguments):
    return [
        "make",
        "-f",
        str(flow_home() / "Makefile"),
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={work}",
        f"NUM_CORES={THREADS}",
        *arguments,
    ]


def run_flow(work, log):
    with open(log, "w") as output:
        result = subprocess.run(
            make_command(work, "finish"),
            cwd=work,
            env=environment(),
            stdout=output,
            stderr=subprocess.STDOUT,
        )
    if result.returncode != 0:
        tail = "".join(log.read_text(errors="replace").splitlines(keepends=True)[-40:])
        raise FlowError(f"the flow stopped (exit {result.returncode}), see {log}:\n{tail}")


def flow_variables(work, names):
    result = subprocess.run(
        make_command(work, "-s", *(f"print-{name}" for name in names)),
        cwd=work,
        env=environment(),
        capture_output=True,
        text=True,
    )
    if result.returncode != 0:
        raise FlowError(f"the flow's variables could not be read:\n{result.stderr[-2000:]}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow gave no value for {', '.join(missing)}")
    return values


def number(text, source):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise FlowError(f"{source}: {text!r} is not a number") from None
    if not math.isfinite(value) or abs(value) >= 1e20:
        raise FlowError(f"{source}: {text!r} is not a finite figure")
    return value


def metric(path, key):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"{path}: {error}") from None
    if key not in data:
        raise FlowError(f"{path} has no {key}")
    return number(data[key], f"{path} {key}")


def corner_slacks(variables):
    env = environment(
        RESULTS_DIR=variables["RESULTS_DIR"],
        REPORTS_DIR=variables["REPORTS_DIR"],
        SDC_FILE=str(SDC),
        SLOW_LIB_FILES=variables["SLOW_LIB_FILES"],
        FAST_LIB_FILES=variables["FAST_LIB_FILES"],
    )
    command = ["openroad", "-no_splash", "-exit", "-threads", str(THREADS), str(CORNER_SCRIPT)]
    result = subprocess.run(command, env=env, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"corner timing failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    slacks = {}
    pattern = r"^(setup|hold)_slack_(\w+)_ns = (\S+)$"
    for check, corner, value in re.findall(pattern, result.stdout, re.MULTILINE):
        slacks[check, corner] = number(value, f"{check} slack at {corner}")
    for check in ("setup", "hold"):
        for corner in CORNERS:
            if (check, corner) not in slacks:
                raise FlowError(f"corner timing gave no {check} slack at {corner}")
    return slacks


def corner_power(report):
    # the path reports ahead of the power section name the corners too
    section = re.search(
        r"^finish report_power\n(.*?)(?:^=====|\Z)",
        Path(report).read_text(),
        re.MULTILINE | re.DOTALL,
    )
    if not section:
        raise FlowError(f"{report} has no power section")
    power = {}
    for corner in CORNERS:
        total = re.search(
            rf"^Corner: {corner}\n(?:.*\n)*?^Total\s+\S+\s+\S+\s+\S+\s+(\S+)",
            section.group(1),
            re.MULTILINE,
        )
        if not total:
            raise FlowError(f"{report} has no total power at {corner}")
        power[corner] = number(total.group(1), f"{report} total power at {corner}")
    return power


def die_size(definition):
    text = Path(definition).read_text()
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.MULTILINE)
    area = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", text, re.MULTILINE)
    if not units or not area:
        raise FlowError(f"{definition} has no die area")
    scale = int(units.group(1))
    left, bottom, right, top = (int(value) / scale for value in area.groups())
    return right - left, top - bottom


def run():
    flow_home()
    if "SIGNOFF_DIR" in os.environ:
        work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    else:
        work = ROOT / "build" / "flow"
    work.mkdir(parents=True, exist_ok=True)

    # the flow skips steps whose results look current, so every run starts from none
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / folder, ignore_errors=True)

    run_flow(work, work / "flow.log")

    variables = flow_variables(
        work, ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"]
    )
    results = Path(variables["RESULTS_DIR"])
    reports = Path(variables["REPORTS_DIR"])
    logs = Path(variables["LOG_DIR"])
    final_metrics = logs / "6_report.json"
    for path in (
        results / "6_final.odb",
        results / "6_final.def",
        results / "6_final.gds",
        results / "6_final.spef",
        reports / "5_route_drc.rpt",
        reports / "6_finish.rpt",
        logs / "5_2_route.json",
        final_metrics,
    ):
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")

    # timing at each corner
    slacks = corner_slacks(variables)
    setup = min(slacks["setup", corner] for corner in CORNERS)
    hold = min(slacks["hold", corner] for corner in CORNERS)
    for check, worst in (("setup", setup), ("hold", hold)):
        flow_worst = metric(final_metrics, f"finish__timing__{check}__ws")
        if abs(worst - flow_worst) > AGREEMENT_NS:
            raise FlowError(
                f"worst {check} slack of the corners is {worst:.4f} ns, "
                f"the flow's own {flow_worst:.4f} ns"
            )

    violations = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")

    # Cells and their area are the flow's final metrics for standard cells, fill cells excluded.
    # The kit has no tap cells.
    cells = metric(final_metrics, "finish__design__instance__count__stdcell")
    fill = metric(final_metrics, "finish__design__instance__count__class:fill_cell")
    area = metric(final_metrics, "finish__design__instance__area__stdcell")

    # Power is the flow's report_power with OpenSTA's default activity, since no simulation
    # activity is read: every input toggles 0.1 times a clock period at a duty of 0.5, the clock
    # twice, and the registers and gates pass activity on from their inputs.
    power = corner_power(reports / "6_finish.rpt")
    width, height = die_size(results / "6_final.def")

    figures = [
        ("setup_slack_slow_ns", f"{slacks['setup', 'slow']:.4f}"),
        ("setup_slack_fast_ns", f"{slacks['setup', 'fast']:.4f}"),
        ("hold_slack_slow_ns", f"{slacks['hold', 'slow']:.4f}"),
        ("hold_slack_fast_ns", f"{slacks['hold', 'fast']:.4f}"),
        ("setup_slack_ns", f"{setup:.4f}"),
        ("hold_slack_ns", f"{hold:.4f}"),
        ("route_violations", f"{violations:.0f}"),
        ("cell_count", f"{cells:.0f}"),
        ("fill_cell_count", f"{fill:.0f}"),
        ("core_area_um2", f"{area:.1f}"),
        ("power_slow_uw", f"{power['slow'] * 1e6:.0f}"),
        ("power_fast_uw", f"{power['fast'] * 1e6:.0f}"),
        ("power_uw", f"{max(power.values()) * 1e6:.0f}"),
        ("die_width_um", f"{width:.3f}"),
        ("die_height_um", f"{height:.3f}"),
    ]
    print("cell_count and core_area_um2: standard cells without fill, from the final metrics")
    print("power_uw: the higher corner's total at 256 MHz, with OpenSTA's default activity")
    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        run()
    except FlowError as error:
        sys.exit(f"decoder_flow: {error}")
