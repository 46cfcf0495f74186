"""Writes doc/datasheet.md and its curves from a signoff run and the SNDR sweep:
python3 tools/datasheet.py [--run build/signoff] [--sweep doc/sndr_sweep.csv] [--out doc] [--partial]"""
import argparse
import csv
import datetime
import fnmatch
import json
import os
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# matplotlib must find a writable folder with an empty HOME, as in CI
os.environ.setdefault("MPLCONFIGDIR", str(ROOT / "build" / "matplotlib"))
import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from benches.model import BAND, LEAD_CODES, SAMPLE_RATE  # noqa: E402
from cowrie_meas.dynamic import prime_cycles, sine_peak_power, spectrum  # noqa: E402
from cowrie_meas.edges import crossings, duty_frequency  # noqa: E402
from cowrie_meas.static import FULL_SCALE_MV  # noqa: E402
from cowrie_meas.wrdata import read_wrdata  # noqa: E402
from model.sweep import AMPLITUDE_TONE_HZ  # noqa: E402

CONFIGURATIONS = {
    "cowrie": "Channel at the five corners",
    "crossings": "Channel at the three crossings",
    "cowrie_opamp": "Drawn op-amp",
    "cowrie_comparator": "Drawn comparator",
}
CELLS = ("cowrie_bias", "cowrie_opamp", "cowrie_comparator", "cowrie_dac")
CORE = ("cowrie_opamp", "cowrie_comparator")
PLAIN = ("cowrie_bias", "cowrie_dac")


class Source(NamedTuple):
    label: str
    netlist: str
    extracted: tuple
    schematic: tuple


EXTRACTED_CORE = Source("extracted core", "schematic", CORE, PLAIN)

# signoff's netlist column says "schematic" whenever one cell of a bench is, so each bench's
# source is named here and checked against the cells that its runs held
SOURCES = {
    "model.sndr_db": Source("model", "schematic", CORE, PLAIN),
    "model.duty_error_*_pct": Source("model against the extracted core", "schematic", CORE, PLAIN),
    "model.freq_error_*_pct": Source("model against the extracted core", "schematic", CORE, PLAIN),
    "limit_cycle.*": EXTRACTED_CORE,
    "dc_steps.*": EXTRACTED_CORE,
    "offset.*": EXTRACTED_CORE,
    "noise.*": EXTRACTED_CORE,
    "stability.*": EXTRACTED_CORE,
    "startup.*": EXTRACTED_CORE,
    "channel.*": EXTRACTED_CORE,
    "tone.sinad_db": EXTRACTED_CORE,
    "tone.code_difference_*_lsb": Source("model against the extracted core", "schematic", CORE, PLAIN),
    "overrange.*": EXTRACTED_CORE,
    "headroom.*": EXTRACTED_CORE,
    "comparator_tail.*": EXTRACTED_CORE,
    "bias_ramp.*": Source("schematic", "schematic", (), ("cowrie_bias",)),
    "bias_loop.*": Source("schematic", "schematic", (), ("cowrie_bias",)),
    "dac_ron.*": Source("schematic", "schematic", (), ("cowrie_dac",)),
    "comparator_hysteresis.*": Source("extracted comparator", "layout", ("cowrie_comparator",), ()),
    "opamp_gbw.*": Source("extracted op-amp", "layout", CORE, ()),
    "decoder_tb.*": Source("RTL in Icarus", "configured", (), ()),
    "decoder_flow.*": Source("routed layout (OpenROAD)", "configured", (), ()),
}
SOURCE_TEXT = {
    "extracted core": "The op-amp and the comparator from their extracted layout, the bias cell and the DAC "
    "from their schematics.",
    "schematic": "Schematic netlists only (the bias cell or the DAC).",
    "model": "The real-number model with the decoder RTL, its parameters fitted from runs of the extracted "
    "core at the same corner.",
    "model against the extracted core": "The model's duty cycle, limit-cycle frequency or codes against those of "
    "the extracted core, at the same input and corner.",
    "extracted comparator": "The comparator from its extracted layout.",
    "extracted op-amp": "The op-amp from its extracted layout, loaded by the extracted comparator.",
    "RTL in Icarus": "The decoder's SystemVerilog in Icarus Verilog.",
    "routed layout (OpenROAD)": "The decoder after the kit's stock OpenROAD flow.",
}

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STATUS = re.compile(r"(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?")
LIMIT = re.compile(r"(?:at least (?P<low>\S+?))?(?:, )?(?:at most (?P<high>\S+))?|no limit")
FIGURE = re.compile(r"^(\w+) = (.*?)\s*$", re.M)
NUMBER = re.compile(r"-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

SWEEP_COLUMNS = ["corner", "amplitude_dbfs", "nominal_hz", "frequency_hz", "cycles", "codes", "over_codes", "sndr_db",
                 "result"]
SWEEP_COMMENTS = 4
# a frequency printed to 9 digits carries a whole number of cycles to within this
CYCLE_TOLERANCE = 1e-4

# the dc_steps bench scores the last 7 us of each 9 us level
SCORED_SPAN = 7e-6
DUTY_TOLERANCE = 1e-5
TONE_CORNER = "tt_1v20_27c"
CODE_FULL_SCALE = 4096

MODEL_FIGURES = [
    "model_freq_minus50_mhz", "transistor_freq_minus50_mhz", "freq_error_minus50_pct",
    "model_freq_mhz", "transistor_freq_mhz",
    "model_freq_plus50_mhz", "transistor_freq_plus50_mhz", "freq_error_plus50_pct",
    "tone_hz", "scored_codes", "sndr_db",
]
FIT_NAMES = {
    "fit_ri_kohm": ("input resistance", "kOhm"),
    "fit_rf_low_kohm": ("feedback resistance to VREFN", "kOhm"),
    "fit_rf_high_kohm": ("feedback resistance to VREFP", "kOhm"),
    "fit_capacitance_pf": ("integrating capacitance", "pF"),
    "fit_a0_db": ("op-amp DC gain", "dB"),
    "fit_gbw_mhz": ("op-amp unity-gain frequency", "MHz"),
    "fit_hysteresis_mv": ("comparator hysteresis", "mV"),
    "fit_comparator_delay_ns": ("comparator delay at the slope of zero input", "ns"),
    "fit_comparator_delay_slow_ns": ("comparator delay at half that slope", "ns"),
    "fit_comparator_delay_fast_ns": ("comparator delay at 1.9 times that slope", "ns"),
    "fit_dac_delay_ns": ("DAC delay", "ns"),
    "fit_loop_delay_ns": ("loop delay, fitted to the period at zero input", "ns"),
    "fit_offset_uv": ("input-referred offset", "uV"),
    "fit_noise_nv": ("input-referred noise density", "nV/rtHz"),
}
DECODER_FIGURES = {
    "setup_slack_slow_ns": ("setup slack at the slow corner, 5% derate", "ns"),
    "setup_slack_fast_ns": ("setup slack at the fast corner, 5% derate", "ns"),
    "hold_slack_slow_ns": ("hold slack at the slow corner, 5% derate", "ns"),
    "hold_slack_fast_ns": ("hold slack at the fast corner, 5% derate", "ns"),
    "route_violations": ("detailed-route violations", ""),
    "cell_count": ("standard cells, without fill", ""),
    "fill_cell_count": ("fill cells", ""),
    "core_area_um2": ("standard-cell area", "um2"),
    "die_width_um": ("die width (square)", "um"),
    "power_slow_uw": ("power at 256 MHz, slow corner", "uW"),
    "power_fast_uw": ("power at 256 MHz, fast corner", "uW"),
}
POWER_ROW = "analog_power"
POWER_FIGURE = "power_uw"
DECODER_CORNERS = ("The flow's two corners are the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) "
                   "Liberty. Power is the flow's own report_power with OpenSTA's default activity, as no "
                   "simulation activity is read: every input toggles 0.1 times a clock period at a duty of "
                   "0.5, the clock twice, and the registers and gates pass activity on from their inputs. It "
                   "is an estimate of the digital supply, which the specification's power row does not count.")
# rows of benches without a process corner, where signoff names the first corner of the configuration
NO_CORNER = {
    "RTL in Icarus": "no process corner",
    "routed layout (OpenROAD)": "worse of the slow and fast Liberty corners",
}
PICTURES = ["cowrie_opamp_layout.png", "cowrie_comparator_layout.png"]
DECODER_PICTURE = "cowrie_decoder_layout.png"


class DatasheetError(Exception):
    pass


# configurations


def read_config(path):
    """Spec rows, corners and benches of a configuration, with its included files, limits first."""
    def load(file, seen):
        if file.resolve() in seen:
            return {}
        seen.append(file.resolve())
        try:
            config = tomllib.loads(file.read_text())
        except (OSError, ValueError) as error:
            raise DatasheetError(f"{file}: {error}") from None
        included = config.pop("include", [])
        parts = [(other, load(ROOT / other, seen)) for other in ([included] if isinstance(included, str) else included)]
        parts.sort(key=lambda part: not part[0].endswith(".limits.toml"))
        whole = {}
        for _, part in parts + [(file, config)]:
            for key, value in part.items():
                if isinstance(value, list) and isinstance(whole.get(key), list):
                    whole[key] = whole[key] + [entry for entry in value if entry not in whole[key]]
                else:
                    whole.setdefault(key, value)
        return whole

    config = load(Path(path), [])
    name = config.get("name", Path(path).stem)
    if "$" in name:
        raise DatasheetError(f"{path}: a name with variables ({name}) is not read here")
    rows = config.get("spec", [])
    if not rows:
        raise DatasheetError(f"{path}: no [[spec]] row")
    return {"name": name, "rows": rows, "corners": config.get("corner", [])}


def configurations(folder):
    paths = sorted(path for path in Path(folder).glob("*.toml") if not path.name.endswith((".limits.toml", ".rows.toml")))
    found = {path.stem: path for path in paths}
    if set(found) != set(CONFIGURATIONS):
        raise DatasheetError(f"{folder} holds the configurations {', '.join(found) or 'none'}, and the datasheet "
                             f"knows {', '.join(CONFIGURATIONS)}")
    return [read_config(found[name]) for name in CONFIGURATIONS]


def read_pending(path):
    entries = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) < 2:
            raise DatasheetError(f"{path}:{number}: a pending row needs a key and a reason")
        entries.append((fields[0], fields[1].strip()))
    return entries


def pending_reason(pending, config, row=None, key=None):
    """Reason of the pending row that covers a spec row, or of a project key such as decoder_flow."""
    for entry, reason in pending:
        if key is not None:
            if entry == key:
                return reason
            continue
        parts = entry.split(":")
        if len(parts) < 2 or not fnmatch.fnmatchcase(config, parts[0]) or parts[1] not in ("spec", "*"):
            continue
        if len(parts) == 2 or fnmatch.fnmatchcase(row, parts[2].split("/")[0]):
            return reason
    return None


def source_of(figure):
    matches = [source for pattern, source in SOURCES.items() if fnmatch.fnmatchcase(figure, pattern)]
    if len(matches) != 1:
        raise DatasheetError(f"figure {figure} has {'no' if not matches else 'more than one'} source in the datasheet's map")
    return matches[0]


# run tables


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or _cells(lines[0]) != TABLE_HEADER or set("".join(_cells(lines[1]))) != {"-"}:
        raise DatasheetError(f"{path}: not a signoff spec table")
    rows = []
    for number, line in enumerate(lines[2:], 3):
        cells = _cells(line)
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(cells)} columns, expected {len(TABLE_HEADER)}")
        row = dict(zip(["label", "limit", "worst", "unit", "where", "least", "greatest", "status"], cells))
        match = STATUS.fullmatch(row["status"])
        if not match:
            raise DatasheetError(f"{path}:{number}: unknown status {row['status']!r}")
        row["word"], row["stretch"] = match.group(1), bool(match.group(3))
        measured = row["word"] != "not measured"
        for name in ("worst", "least", "greatest"):
            if measured != bool(NUMBER.fullmatch(row[name])):
                raise DatasheetError(f"{path}:{number}: {name} {row[name]!r} does not fit status {row['status']!r}")
        if not LIMIT.fullmatch(row["limit"]) or not row["limit"]:
            raise DatasheetError(f"{path}:{number}: unreadable limit {row['limit']!r}")
        rows.append(row)
    return rows


def _cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return []
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}: header {header}, expected {VALUES_HEADER}")
        values = []
        for number, fields in enumerate(reader, 2):
            if len(fields) != len(VALUES_HEADER):
                raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
            row = dict(zip(VALUES_HEADER, fields))
            try:
                row["value"] = float(row["value"])
            except ValueError:
                raise DatasheetError(f"{path}:{number}: value {row['value']!r} is not a number") from None
            if not np.isfinite(row["value"]) or not row["row"] or not row["where"]:
                raise DatasheetError(f"{path}:{number}: unreadable row")
            if row["netlist"] not in ("schematic", "layout", "configured"):
                raise DatasheetError(f"{path}:{number}: unknown netlist {row['netlist']!r}")
            values.append(row)
    return values


def read_figures(path, names):
    """The named "name = number" lines of a bench log, as text; a name that is not there is left out."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    found = {}
    for name, text in FIGURE.findall(path.read_text(errors="replace")):
        if name not in names:
            continue
        if name in found:
            raise DatasheetError(f"{path}: {name} is printed twice")
        if not NUMBER.fullmatch(text):
            raise DatasheetError(f"{path}: {name} = {text!r} is not a number")
        found[name] = text
    return found


def held_cells(path):
    """(extracted, schematic) cells in a bench run's netlist."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    text = path.read_text()
    defined = set(re.findall(r"^\.subckt\s+(\w+)", text, re.M | re.I)) & set(CELLS)
    extracted = set(re.findall(r"^\* (\w+), extracted by Magic$", text, re.M))
    if not extracted <= defined:
        raise DatasheetError(f"{path}: extracted cells {sorted(extracted - defined)} are not defined")
    return extracted, defined - extracted


def check_source(folder, bench, figure, source, netlists):
    """The netlist column and every run's cells must be what the map gives for this figure."""
    if netlists != {source.netlist}:
        raise DatasheetError(f"{figure}: netlist {', '.join(sorted(netlists))} in values.csv, and the source "
                             f"'{source.label}' expects {source.netlist}")
    runs = sorted(path for path in (Path(folder) / "spec" / bench).glob("*") if path.is_dir())
    if not runs:
        raise DatasheetError(f"{figure}: no runs of bench {bench} under {Path(folder) / 'spec'}")
    for run in runs:
        extracted, schematic = held_cells(run / "cells.spice")
        if extracted != set(source.extracted) or schematic != set(source.schematic):
            raise DatasheetError(
                f"{run / 'cells.spice'}: extracted {sorted(extracted) or 'none'} and schematic {sorted(schematic) or 'none'},"
                f" and the source '{source.label}' of {figure} expects extracted {list(source.extracted) or 'none'}"
                f" and schematic {list(source.schematic) or 'none'}")


class RowResult(NamedTuple):
    name: str
    label: str
    limit: str
    worst: str
    where: str
    spread: str
    source: str
    status: str
    pending: str


class ConfigResult(NamedTuple):
    name: str
    present: bool
    rows: list
    verdict: str
    date: str
    checks: dict
    figures: dict


def performance(config, run, pending, partial):
    """Every row of a configuration as the run's tables give it."""
    name = config["name"]
    folder = Path(run) / name
    if not folder.is_dir():
        if not partial:
            raise DatasheetError(f"{folder}: no run of configuration {name}")
        rows = [_absent(name, row, pending) for row in config["rows"]]
        return ConfigResult(name, False, rows, "not in this run", "", {}, {})

    table = read_table(folder / "spec" / "table.md")
    values = read_values(folder / "spec" / "values.csv")
    report = _read_report(folder, name, partial)
    known = {row["name"] for row in config["rows"]}
    if stray := sorted({value["row"] for value in values} - known):
        raise DatasheetError(f"{folder / 'spec' / 'values.csv'}: rows {', '.join(stray)} are not in configuration {name}")

    labels = [row.get("about") or row["name"] for row in config["rows"]]
    if stray := [row["label"] for row in table if row["label"] not in labels]:
        raise DatasheetError(f"{folder / 'spec' / 'table.md'}: row {stray[0]!r} is not in configuration {name}")
    results = []
    for row, label in zip(config["rows"], labels):
        if labels.count(label) > 1:
            raise DatasheetError(f"configuration {name}: two rows are described as {label!r}")
        found = [entry for entry in table if entry["label"] == label]
        if len(found) > 1:
            raise DatasheetError(f"{folder / 'spec' / 'table.md'}: row {label!r} appears twice")
        if not found:
            if not partial:
                raise DatasheetError(f"{folder / 'spec' / 'table.md'}: row {row['name']} is missing")
            results.append(_absent(name, row, pending))
            continue
        results.append(_result(folder, name, row, found[0], [value for value in values if value["row"] == row["name"]], pending))
    return ConfigResult(name, True, results, report["verdict"], _run_date(folder), report["checks"], report["figures"])


def _result(folder, config, row, entry, values, pending):
    figure = row.get("figure", "")
    source = source_of(figure)
    if entry["word"] == "not measured":
        if values:
            raise DatasheetError(f"{folder}: row {row['name']} is not measured, and values.csv has values for it")
    else:
        if not values:
            raise DatasheetError(f"{folder / 'spec' / 'values.csv'}: no values of row {row['name']}")
        if {value["unit"] for value in values} != {entry["unit"]}:
            raise DatasheetError(f"{folder}: row {row['name']} has units {sorted({value['unit'] for value in values})} "
                                 f"in values.csv and {entry['unit']!r} in table.md")
        if not any(value["where"] == entry["where"] and f"{value['value']:.5g}" == entry["worst"] for value in values):
            raise DatasheetError(f"{folder}: the worst of row {row['name']} in table.md ({entry['worst']} at "
                                 f"{entry['where']}) is not among its values in values.csv")
        check_source(folder, figure.split(".")[0], figure, source, {value["netlist"] for value in values})
    if entry["stretch"] != bool(row.get("stretch")):
        raise DatasheetError(f"{folder / 'spec' / 'table.md'}: row {row['name']} is stretch in one of table.md and the configuration only")

    unit = entry["unit"]
    measured = entry["word"] != "not measured"
    spread = f"{entry['least']} to {entry['greatest']}" if measured and entry["least"] != entry["greatest"] else ""
    status = entry["word"] + " (stretch)" * entry["stretch"]
    reason = pending_reason(pending, config, row["name"])
    where = NO_CORNER.get(source.label, entry["where"]) if measured else entry["where"]
    return RowResult(row["name"], entry["label"], _limit(entry["limit"], unit), _quantity(entry["worst"], unit) if measured else "",
                     where, _quantity(spread, unit) if spread else "", source.label, status, reason or "")


def _absent(config, row, pending):
    source = source_of(row.get("figure", ""))
    reason = pending_reason(pending, config, row["name"])
    limit = ", ".join(part for part in (f"at least {row['min']:g}" if "min" in row else "",
                                        f"at most {row['max']:g}" if "max" in row else "") if part) or "no limit"
    status = "not in this run" + " (stretch)" * bool(row.get("stretch"))
    return RowResult(row["name"], row.get("about") or row["name"], _limit(limit, row.get("unit", "")), "", "", "",
                     source.label, status, reason or "")


def _limit(text, unit):
    match = LIMIT.fullmatch(text)
    if text == "no limit":
        return text
    low, high = match.group("low"), match.group("high")
    if low and high:
        return _quantity(f"{low} to {high}", unit)
    return _quantity(f"at least {low}" if low else f"at most {high}", unit)


def _quantity(text, unit):
    if not unit:
        return text
    return f"{text}{unit}" if unit.startswith("%") else f"{text} {unit}"


def _read_report(folder, name, partial):
    path = folder / "report.json"
    if not path.is_file():
        if not partial:
            raise DatasheetError(f"{path}: no such file, so the run was not a signoff run (--partial reads signoff sim runs)")
        return {"verdict": "signoff sim, no verdict", "checks": {}, "figures": {}}
    try:
        report = json.loads(path.read_text())
        verdict, checks, figures = report["verdict"], report["checks"], report["figures"]
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: unreadable ({error})") from None
    if report.get("name") != name:
        raise DatasheetError(f"{path}: the report is of {report.get('name')}, not {name}")
    return {"verdict": f"SIGNOFF {verdict}", "checks": checks, "figures": figures}


def _run_date(folder):
    stamps = [path.stat().st_mtime for path in (folder, folder / "spec" / "table.md", folder / "report.json") if path.exists()]
    return datetime.datetime.fromtimestamp(max(stamps), datetime.timezone.utc).strftime("%Y-%m-%d")


def run_commit(run):
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=run, capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise DatasheetError(f"{run}: git rev-parse failed: {result.stderr.strip()}")
    stamp = subprocess.run(["git", "log", "-1", "--format=%ct"], cwd=run, capture_output=True, text=True).stdout.strip()
    return result.stdout.strip(), float(stamp) if stamp else None


# bench logs


def measured_corners(run, config, bench):
    """Corners at which rows of a bench were measured, from values.csv."""
    path = Path(run) / config["name"] / "spec" / "values.csv"
    if not path.is_file():
        return []
    rows = {row["name"] for row in config["rows"] if row.get("figure", "").split(".")[0] == bench}
    return list(dict.fromkeys(value["where"] for value in read_values(path) if value["row"] in rows))


def level_duties(path, vdd):
    """Input level and duty cycle of every level of a dc_steps waveform, scored as the bench scores them."""
    time, vectors = read_wrdata(path)
    if len(vectors) != 2:
        raise DatasheetError(f"{path}: {len(vectors)} vectors, expected v(mod) and v(diff)")
    mod, diff = vectors
    rising, falling = crossings(time, mod, vdd / 2)
    steps = np.flatnonzero(np.abs(np.diff(diff)) > 1e-7) + 1
    levels, duties = [], []
    for segment in np.split(np.arange(time.size), steps):
        if time[segment[-1]] - time[segment[0]] < SCORED_SPAN:
            continue
        end = time[segment[-1]]
        try:
            duty, _ = duty_frequency(rising, falling, start=end - SCORED_SPAN, stop=end, min_periods=3)
        except ValueError as error:
            raise DatasheetError(f"{path}: {error}") from None
        levels.append(float(np.median(diff[segment])))
        duties.append(duty)
    if len(levels) < 3:
        raise DatasheetError(f"{path}: {len(levels)} steady levels, need 3 or more")
    return np.array(levels), np.array(duties)


def dc_steps_curves(run, configs):
    """(configuration, corner, levels in V, duties) at every corner where a dc_steps row was measured."""
    curves = []
    for config in configs:
        corners = {corner["name"]: corner for corner in config["corners"]}
        for where in measured_corners(run, config, "dc_steps"):
            if where not in corners:
                raise DatasheetError(f"{config['name']}: dc_steps was measured at {where}, which is not a corner")
            folder = Path(run) / config["name"] / "spec" / "dc_steps" / where
            levels, duties = level_duties(folder / "dc_steps.txt", float(corners[where]["vdd"]))
            printed = read_figures(folder / "command.log", [f"duty_{index:02d}" for index in range(len(levels))])
            if len(printed) != len(levels):
                raise DatasheetError(f"{folder / 'command.log'}: {len(printed)} duty lines for {len(levels)} levels")
            for index, duty in enumerate(duties):
                if abs(duty - float(printed[f"duty_{index:02d}"])) > DUTY_TOLERANCE:
                    raise DatasheetError(f"{folder}: level {index} reads duty {duty:.6f} from the waveform and "
                                         f"{printed[f'duty_{index:02d}']} in the bench's log")
            curves.append((config["name"], where, levels, duties))
    return curves


def bench_logs(run, config, bench, names):
    """The named figures that a bench printed at each corner where it ran; a corner of its rows without a log fails."""
    found = {}
    for corner in config["corners"]:
        folder = Path(run) / config["name"] / "spec" / bench / corner["name"]
        if folder.is_dir():
            found[corner["name"]] = read_figures(folder / "command.log", names)
    needed = measured_corners(run, config, bench)
    if missing := [corner for corner in needed if corner not in found]:
        raise DatasheetError(f"{bench} rows were measured at {', '.join(missing)}, and no bench log is there")
    return found


def model_logs(run, config):
    """The model bench's printed figures at each corner where it ran."""
    return bench_logs(run, config, "model", [*MODEL_FIGURES, *FIT_NAMES])


def supply_power(run, configs):
    """(configuration, corner, uW) of the VDDA power that the limit_cycle bench printed at each corner where it ran.

    The analog power row is judged at one corner, so its value there must be the bench's own printed figure."""
    found = []
    for config in configs:
        printed = {}
        for corner, figures in bench_logs(run, config, "limit_cycle", [POWER_FIGURE]).items():
            if POWER_FIGURE not in figures:
                raise DatasheetError(f"{Path(run) / config['name'] / 'spec' / 'limit_cycle' / corner / 'command.log'}: "
                                     f"no {POWER_FIGURE}")
            printed[corner] = float(figures[POWER_FIGURE])
            found.append((config["name"], corner, printed[corner]))

        # a corner of the row has a log, because bench_logs checks every corner where the bench's rows were measured
        path = Path(run) / config["name"] / "spec" / "values.csv"
        for value in read_values(path) if path.is_file() else []:
            if value["row"] == POWER_ROW and abs(value["value"] - printed[value["where"]]) > 1e-6 * abs(value["value"]):
                raise DatasheetError(f"{path}: {POWER_ROW} reads {value['value']:g} uW at {value['where']}, and the "
                                     f"bench's log {printed[value['where']]:g} uW")
    return found


def power_section(powers, configs):
    """The VDDA power at every corner beside the analog power row, which is judged at typical only."""
    row = next((row for config in configs for row in config["rows"] if row["name"] == POWER_ROW), None)
    if row is None or "max" not in row or not row.get("corners"):
        raise DatasheetError(f"no configuration has the row {POWER_ROW} with a maximum and its corners")
    limit = row["max"]
    judged = _words(row["corners"])
    if not powers:
        return [f"The analog power row (`{POWER_ROW}`) is judged at {judged} only, as the specification sets it. "
                "The limit_cycle bench is not in this run, so the VDDA power at the other corners is not given.", ""]
    above = [corner for _, corner, power in powers if power > limit]
    lines = [f"The analog power row (`{POWER_ROW}`) is judged at {judged} only, as the specification sets it. The "
             "same bench (limit_cycle, zero input, the mean VDDA power over whole limit-cycle periods) read the "
             "power below at every corner where it ran in this run, with the op-amp and the comparator extracted. "
             + (f"It exceeds {limit:g} uW at {_words(above)}." if above else f"It is within {limit:g} uW at every one."),
             ""]
    lines += _table(["corner", "configuration", "VDDA power", f"against {limit:g} uW"],
                    [[corner, name, f"{power:.5g} uW", "above" if power > limit else "within"]
                     for name, corner, power in powers])
    return lines + [""]


def decoder_figures(run):
    folder = Path(run) / "cowrie" / "spec" / "decoder_flow"
    runs = sorted(path for path in folder.glob("*") if path.is_dir())
    if not runs:
        return None
    if len(runs) > 1:
        raise DatasheetError(f"{folder}: {len(runs)} runs of a bench without corners")
    return read_figures(runs[0] / "command.log", list(DECODER_FIGURES))


class ModelTone(NamedTuple):
    codes: np.ndarray
    frequency: str
    cycles: int


def tone_codes(run, config, logs):
    """The model bench's scored codes of its tone at TONE_CORNER, with the tone's frequency and cycles as its log gives them."""
    folder = Path(run) / config["name"] / "spec" / "model" / TONE_CORNER
    if TONE_CORNER not in measured_corners(run, config, "model"):
        return None
    figures = logs.get(TONE_CORNER, {})
    if missing := [name for name in ("scored_codes", "tone_hz", "sndr_db") if name not in figures]:
        raise DatasheetError(f"{folder / 'command.log'}: no {' and no '.join(missing)}")
    scored_codes = float(figures["scored_codes"])
    if not scored_codes.is_integer() or scored_codes < 1:
        raise DatasheetError(f"{folder / 'command.log'}: scored_codes = {figures['scored_codes']} is not a count")
    count = int(scored_codes)

    # the tone must be a whole and prime number of cycles in the scored record
    cycles = float(figures["tone_hz"]) * count / SAMPLE_RATE
    try:
        prime, _ = prime_cycles(float(figures["tone_hz"]), count, SAMPLE_RATE)
    except ValueError as error:
        raise DatasheetError(f"{folder / 'command.log'}: tone_hz = {figures['tone_hz']}: {error}") from None
    if abs(cycles - prime) > CYCLE_TOLERANCE:
        raise DatasheetError(f"{folder / 'command.log'}: tone_hz = {figures['tone_hz']} is {cycles:.4f} cycles in "
                             f"{count} codes, not a prime number of cycles")

    path = folder / "codes_tone.txt"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        codes = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if codes.shape[1] != 3 or codes.shape[0] < LEAD_CODES + count:
        raise DatasheetError(f"{path}: {codes.shape[0]} lines of {codes.shape[1]} columns, need "
                             f"{LEAD_CODES + count} of time, code and over")
    scored = codes[LEAD_CODES:LEAD_CODES + count]
    if np.any(scored[:, 2] != 0):
        raise DatasheetError(f"{path}: OVER is set in a scored code")
    return ModelTone(scored[:, 1], figures["tone_hz"], prime)


# sndr sweep


class SweepPoint(NamedTuple):
    corner: str
    amplitude_dbfs: float
    nominal_hz: float
    frequency_hz: float
    cycles: int
    codes: int
    over_codes: int | None
    sndr_db: float | None
    result: str


def read_sweep(path):
    """(comment lines, points) of a sweep file; a point without SNDR is a failed run and is kept."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file (make sndr-sweep writes it)")
    lines = path.read_text().splitlines()
    comments = lines[:SWEEP_COMMENTS]
    if len(comments) < SWEEP_COMMENTS or not all(line.startswith("#") for line in comments):
        raise DatasheetError(f"{path}: the first {SWEEP_COMMENTS} lines must be comments")
    reader = csv.reader(lines[SWEEP_COMMENTS:])
    header = next(reader, None)
    if header != SWEEP_COLUMNS:
        raise DatasheetError(f"{path}: header {header}, expected {SWEEP_COLUMNS}")
    points = []
    for number, fields in enumerate(reader, SWEEP_COMMENTS + 2):
        if len(fields) != len(SWEEP_COLUMNS):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected {len(SWEEP_COLUMNS)}")
        row = dict(zip(SWEEP_COLUMNS, fields))
        try:
            point = SweepPoint(
                row["corner"], float(row["amplitude_dbfs"]), float(row["nominal_hz"]), float(row["frequency_hz"]),
                int(row["cycles"]), int(row["codes"]), int(row["over_codes"]) if row["over_codes"] else None,
                float(row["sndr_db"]) if row["sndr_db"] else None, row["result"])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: unreadable line: {','.join(fields)}") from None
        if (not point.corner or not point.result or point.nominal_hz <= 0 or point.frequency_hz <= 0
                or point.cycles <= 0 or point.codes <= 0):
            raise DatasheetError(f"{path}:{number}: unreadable line: {','.join(fields)}")
        if abs(point.frequency_hz * point.codes / SAMPLE_RATE - point.cycles) > CYCLE_TOLERANCE:
            raise DatasheetError(f"{path}:{number}: {point.frequency_hz:g} Hz is not {point.cycles} cycles in "
                                 f"{point.codes} codes")
        if point.sndr_db is not None and (point.over_codes is None or not np.isfinite(point.sndr_db)):
            raise DatasheetError(f"{path}:{number}: an SNDR without its OVER count")
        points.append(point)
    if not points:
        raise DatasheetError(f"{path}: no points")
    return [line.lstrip("# ").strip() for line in comments], points


def sweep_series(points, corner, vary):
    """Points of one corner along amplitude (at a nominal 1 kHz) or frequency (at -1 dBFS), in order."""
    if vary == "amplitude":
        chosen = [point for point in points if point.corner == corner and point.nominal_hz == AMPLITUDE_TONE_HZ]
        return sorted(chosen, key=lambda point: point.amplitude_dbfs)
    chosen = [point for point in points if point.corner == corner and point.amplitude_dbfs == -1]
    return sorted(chosen, key=lambda point: point.frequency_hz)


# curves


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_duty(curves, title, path):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 6.4), sharex=True)
    top.set_title(textwrap.fill(title, 80), fontsize=9)
    for config, corner, levels, duties in curves:
        millivolts = levels * 1e3
        style = "--" if config != "cowrie" else "-"
        top.plot(millivolts, duties, style, marker=".", label=corner)
        ideal = (1 + millivolts / FULL_SCALE_MV) / 2
        bottom.plot(millivolts, 200 * (duties - ideal), style, marker=".", label=corner)
    top.set_ylabel("duty cycle")
    bottom.set_ylabel("duty less (1 + vin/300 mV)/2 (% FS)")
    bottom.set_xlabel("differential input vin (mV)")
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
    bottom.legend(fontsize=7, ncol=2)
    _save(figure, path)


def amplitude_tone(points):
    """(frequency, cycles, codes) of the tone that every point of the amplitude sweep ran at."""
    tones = {(point.frequency_hz, point.cycles, point.codes) for point in points if point.nominal_hz == AMPLITUDE_TONE_HZ}
    if len(tones) != 1:
        raise DatasheetError(f"the sweep's points at a nominal {AMPLITUDE_TONE_HZ:g} Hz ran at {len(tones)} tones, "
                             "expected one")
    return tones.pop()


def plot_sweep(points, vary, title, path):
    figure, axes = plt.subplots(figsize=(7, 4))
    axes.set_title(textwrap.fill(title, 80), fontsize=9)
    corners = list(dict.fromkeys(point.corner for point in points))
    floor = min([point.sndr_db for point in points if point.sndr_db is not None] + [0.0]) - 5
    over_label = "OVER in the record"
    for corner in corners:
        series = sweep_series(points, corner, vary)
        x = np.array([point.amplitude_dbfs if vary == "amplitude" else point.frequency_hz for point in series])
        good = np.array([point.sndr_db is not None for point in series], dtype=bool)
        sndr = np.array([point.sndr_db if point.sndr_db is not None else np.nan for point in series])
        line, = axes.plot(x, sndr, marker="o", label=corner)
        over = np.array([bool(point.over_codes) for point in series], dtype=bool)
        if over.any():
            axes.plot(x[over], sndr[over], "s", mfc="none", color="black", ms=10, label=over_label)
            over_label = None
        if (~good).any():
            axes.plot(x[~good], np.full((~good).sum(), floor), "x", color=line.get_color(), ms=10, mew=2,
                      label=f"{corner}: failed run (no SNDR)")
    axes.set_xlabel(f"amplitude (dBFS), {amplitude_tone(points)[0]:g} Hz" if vary == "amplitude" else
                    "frequency (Hz), -1 dBFS")
    if vary == "frequency":
        axes.set_xscale("log")
    axes.set_ylabel("SNDR (dB), 20 Hz to 4 kHz")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    _save(figure, path)


def plot_spectrum(codes, title, path):
    bins, power = spectrum(codes, SAMPLE_RATE)
    dbfs = 10 * np.log10(np.maximum(power, 1e-30) / sine_peak_power(codes.size, CODE_FULL_SCALE))
    figure, axes = plt.subplots(figsize=(7, 4))
    axes.set_title(textwrap.fill(title, 80), fontsize=9)
    axes.plot(bins, dbfs, lw=1)
    axes.axvspan(0, BAND[0], color="grey", alpha=0.2)
    axes.set_xlim(0, SAMPLE_RATE / 2)
    axes.set_ylim(max(dbfs[1:].min() - 10, -160), 10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS")
    axes.grid(True, alpha=0.3)
    _save(figure, path)


# document


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell).replace("|", r"\|") for cell in row) + " |" for row in rows]
    return lines


def performance_table(result):
    lines = _table(["row", "limit", "worst", "at", "least to greatest", "source", "status"],
                   [[f"`{row.name}`" if row.label == row.name else f"{row.label} (`{row.name}`)", row.limit, row.worst,
                     row.where, row.spread, row.source, row.status + ", pending" * bool(row.pending)] for row in result.rows])
    if waiting := [row for row in result.rows if row.pending]:
        lines += ["", "Pending rows of this configuration, with the reason that `signoff/pending` gives:", ""]
        lines += _table(["row", "reason"], [[f"`{row.name}`", row.pending] for row in waiting])
    return lines


def _words(names):
    return " and ".join([", ".join(names[:-1]), names[-1]] if len(names) > 1 else names)


def _link(out, path):
    return os.path.relpath(path, out)


def render(context):
    out = context["out"]
    lines = ["# cowrie datasheet", ""]
    lines += context["notice"] + [""]
    lines += DESCRIPTION + [""]
    lines += ["## Pins", ""] + _table(["pin", "direction", "value", "use"], PINS) + ["", PIN_NOTE, ""]

    lines += ["## Operating conditions", "", CONDITIONS, ""]
    lines += _table(["corner", "transistors", "resistors and capacitors", "supply", "temperature", "configuration"],
                    context["corners"]) + [""]

    lines += ["## Performance", "", PERFORMANCE, ""]
    lines += _table(["configuration", "date", "verdict"], context["runs"]) + [""]
    for result in context["results"]:
        lines += [f"### {CONFIGURATIONS[result.name]}", ""]
        if not result.present:
            lines += [f"Configuration {result.name} is not in this run.", ""]
        lines += performance_table(result) + [""]
        if result.name == "cowrie":
            lines += context["power"]
    lines += ["### Sources", "", "The source column names the netlists that each figure comes from.", ""]
    lines += _table(["source", "netlists"], [[label, SOURCE_TEXT[label]] for label in SOURCE_TEXT]) + [""]

    lines += ["## Model and decoder figures", ""] + context["extra"] + [""]
    lines += ["## Curves", ""] + context["curves"] + [""]
    lines += ["## Layout", ""] + context["layout"]
    return re.sub(r"\n{3,}", "\n\n", "\n".join(lines)).rstrip() + "\n"


DESCRIPTION = [
    "cowrie is an asynchronous sigma-delta ADC channel on IHP SG13G2 at 1.2 V. It turns a differential "
    "input of ±300 mV full scale, centred on 0.35 V, into 13-bit codes at 8 kS/s for signals from 20 Hz "
    "to 4 kHz. The specification asks for 58 dB SNDR within 120 uW of analog supply power.",
    "",
    "An active-RC integrator, a comparator with hysteresis and a one-bit DAC that switches the reference "
    "pins into the feedback resistors form a first-order loop without a clock. The comparator output (mod) "
    "is a square wave of about 2 MHz at zero input, whose duty cycle is (1 + vin/300 mV)/2. The decoder "
    "runs on a 256 MHz clock and counts the clocks with mod high and all clocks over windows that open and "
    "close on rising edges of mod, so no period has to be measured. Each code is the ratio of the two "
    "counts, moved to its nominal sampling instant by a first-order correction.",
    "",
    "The op-amp and the comparator are drawn, and every bench that holds them simulates their extracted "
    "netlists. The bias cell, the DAC, the integrating capacitors and the resistors are schematic, with "
    "estimated wire loads.",
]

PINS = [
    ["VDDA, VSSA", "supply", "1.14 to 1.26 V", "analog supply, the only supply whose power is specified"],
    ["VINP, VINN", "input", "±300 mV differential around 0.35 V", "connects straight to the input resistors, so a source resistance adds to them"],
    ["VREFP", "input", "0.50 V", "sets full scale with VREFN, and carries about 0.45 V/R into the channel: 0.15 V/R into "
     "a feedback resistor and 0.3 V/R into the bias cell's replica resistor"],
    ["VREFN", "input", "0.20 V", "carries about 0.15 V/R out of the channel, from a feedback resistor"],
    ["VCM", "input", "0.35 V", "input common mode and the target of the op-amp's output common mode"],
    ["CLK", "input", "256 MHz", "decoder clock, never an analog node"],
    ["RST_N", "input", "active low", "asserted asynchronously, released synchronously"],
    ["CODE[12:0]", "output", "offset binary", "code 4096 is zero input"],
    ["VALID", "output", "one clock wide", "marks a new code, one every 32,000 clocks"],
    ["OVER", "output", "active high", "marks a code whose frame had no closing edge of mod (at or beyond full scale), "
     "and the partial window after it"],
]

PIN_NOTE = ("R is the value of each input and feedback resistor (200 kOhm nominal). Both reference pins also "
            "carry the DAC's switching charge at each edge of mod. A source resistance on either pin lowers the "
            "reference difference by its current times that resistance, which is a gain error.")

CONDITIONS = ("The channel is specified from 1.14 to 1.26 V and from 0 to 85 C, with untrimmed offset. "
              "The rows below are judged at the five corners of the specification, except the offset and analog "
              "power rows, which are judged at tt_1v20_27c only, as the specification sets them, and the two rows "
              "of the transistor tone, whose record is too long to run at every corner. The short benches are "
              "also run at three crossings where the transistors and the passives are skewed apart.")

PERFORMANCE = ("Each row below is read from the tables that signoff wrote in the run, with its limit, its worst "
               "figure and where that figure was found. The status is the one signoff gave. signoff adds \"on "
               "the schematic\" to the status of a row whenever one cell of its bench is schematic, so those "
               "words are left out here and the source column says which netlists were simulated. A stretch "
               "row gates nothing.")


def corner_rows(configs):
    rows = []
    for config in configs:
        for corner in config["corners"]:
            passives = corner.get("res", "typical")
            if corner.get("cap", passives) != passives:
                passives = f"{corner.get('res')} resistors, {corner.get('cap')} capacitors"
            rows.append([corner["name"], corner["process"], passives, f"{corner['vdd']:g} V", f"{corner['temp']:g} C", config["name"]])
    merged = {}
    for row in rows:
        if row[0] in merged:
            if merged[row[0]][:5] != row[:5]:
                raise DatasheetError(f"corner {row[0]} differs between configurations")
            merged[row[0]][5] += f", {row[5]}"
        else:
            merged[row[0]] = row
    return list(merged.values())


def extra_section(data):
    lines = ["### Limit cycle, model and transistors", ""]
    logs = data["model"]
    if logs:
        lines += ["The model bench prints the limit-cycle frequency of the model and of the extracted core at -50%, "
                  "zero and +50% of full scale at each corner. The model's loop delay is fitted to the extracted "
                  "core's period at zero input, so the two agree there by construction, and the difference is "
                  "judged at -50% and +50% only.", ""]
        rows = []
        for corner, figures in logs.items():
            for level, suffix in (("-50%", "_minus50"), ("zero", ""), ("+50%", "_plus50")):
                rows.append([corner, level, figures.get(f"model_freq{suffix}_mhz", "not printed"),
                             figures.get(f"transistor_freq{suffix}_mhz", "not printed"),
                             figures.get(f"freq_error{suffix}_pct", "not printed") if suffix else "fitted"])
        lines += _table(["corner", "input", "model (MHz)", "extracted core (MHz)", "difference (%)"], rows) + [""]
    if missing := [corner for corner in data["model_corners"] if corner not in logs]:
        lines += [f"The model bench is not in this run at {_words(missing)}.", ""]

    lines += ["### Fitted model parameters", ""]
    if logs:
        found = {name for figures in logs.values() for name in figures if name.startswith("fit_")}
        names = list(FIT_NAMES) + sorted(found - set(FIT_NAMES))
        lines += ["The model bench fits these parameters at each corner from block runs of the extracted core. "
                  "The comparator's delay is taken at two slopes of its input ramp and follows the slope of the "
                  "integrator's output between them, and the rest of the loop delay, from the DAC's delay on, is "
                  "fitted to the period of the whole extracted modulator at zero input. The runs "
                  "hold no mismatch, so the offset is that of a symmetric core; the offset row's 30 mismatch "
                  "samples give its spread.", ""]
        lines += _table(["parameter", "unit", *logs],
                        [[*FIT_NAMES.get(name, (name, "")), *[logs[corner].get(name, "not printed") for corner in logs]]
                         for name in names]) + [""]
    else:
        lines += ["No corner of the model bench is in this run, so no fitted parameters are given.", ""]

    lines += ["### Decoder", ""]
    figures = data["decoder"]
    if figures is None:
        reason = pending_reason(data["pending"], "cowrie", key="decoder_flow")
        lines += ["The decoder's flow (decoder_flow) is not in this run, so its cell count, core area and power "
                  "are not given." + (f" It is pending: {reason}." if reason else ""), ""]
    else:
        lines += ["From the decoder's routed layout (OpenROAD) in this run. " + DECODER_CORNERS, ""]
        lines += _table(["figure", "value"], [[text, f"{figures[name]} {unit}".strip() if name in figures else
                                               "not printed in this run"] for name, (text, unit) in DECODER_FIGURES.items()]) + [""]
    return lines


def curve_section(data, out):
    lines = ["### Duty cycle against input", ""]
    label, curves = data["label"], data["duty"]
    if curves:
        runs = ", ".join(dict.fromkeys(config for config, *_ in curves))
        plot_duty(curves, f"dc_steps, extracted core, {label} ({runs})", out / "datasheet_duty.png")
        lines += ["![duty cycle against input](datasheet_duty.png)", "",
                  f"Duty cycle of mod at the levels of the dc_steps bench, from its waveforms in the {label} "
                  f"({runs}), extracted core. Each level is scored over its last 7 us as the bench scores it. "
                  "The lower plot gives the duty cycle less the ideal (1 + vin/300 mV)/2, referred to the "
                  "input in % of full scale. Crossings are dashed.", ""]
    else:
        lines += ["The dc_steps bench is not in this run, so the duty cycle is not drawn.", ""]

    comments, points = data["sweep"]
    source = data["sweep_path"].name
    frequency, cycles, codes = amplitude_tone(points)
    about = {"amplitude": f"The tone is at {frequency:.9g} Hz, {cycles} cycles in {codes} codes.",
             "frequency": "The tone is at -1 dBFS, and each point is drawn at its own frequency, the prime number "
                          "of cycles in its record nearest to the nominal one."}
    for vary, title in (("amplitude", "SNDR against amplitude"), ("frequency", "SNDR against frequency")):
        name = f"datasheet_sndr_{vary}.png"
        plot_sweep(points, vary, f"model with the decoder RTL, {source}: {comments[0]}", out / name)
        lines += [f"### {title}", "", f"![{title}]({name})", "",
                  f"Model with the decoder RTL, from {source}, {comments[0]}. {about[vary]} "
                  "A cross on the lower edge is a point whose run gave no SNDR.", ""]
    corners = list(dict.fromkeys(point.corner for point in points))
    grid = {}
    for point in points:
        text = "failed: " + point.result if point.sndr_db is None else f"{point.sndr_db:.2f}"
        if point.sndr_db is not None and point.result != "ok":
            text += f" ({point.result})"
        grid.setdefault((point.amplitude_dbfs, point.frequency_hz, point.cycles, point.codes), {})[point.corner] = text
    failed = sum(point.sndr_db is None for point in points)
    lines += [f"The sweep has {len(points)} points, of which {failed} gave no SNDR. SNDR in dB:", ""]
    lines += _table(["amplitude (dBFS)", "frequency (Hz)", "cycles in codes", *corners],
                    [[f"{amplitude:g}", f"{frequency:.9g}", f"{cycles} in {codes}",
                      *[cells.get(corner, "not swept") for corner in corners]]
                     for (amplitude, frequency, cycles, codes), cells in grid.items()]) + [""]
    lines += ["The sweep's file describes its records and its scoring as follows:", ""]
    lines += [f"- {comment}" for comment in comments[1:]] + [""]

    lines += ["### Spectrum of the model's tone", ""]
    if data["tone"] is None:
        lines += [f"The model bench is not in this run at {TONE_CORNER}, so its spectrum is not drawn.", ""]
    else:
        tone = data["tone"]
        plot_spectrum(tone.codes, f"model with the decoder RTL at {TONE_CORNER}, {label}, {tone.frequency} Hz at -1 dBFS",
                      out / "datasheet_spectrum.png")
        sndr = data["model"][TONE_CORNER]["sndr_db"]
        lines += ["![spectrum of the model's tone](datasheet_spectrum.png)", "",
                  f"Model with the decoder RTL at {TONE_CORNER}, from the model bench in the {label}: "
                  f"{tone.codes.size} codes after the first {LEAD_CODES}, a tone of {tone.frequency} Hz ({tone.cycles} "
                  "cycles in the record) at -1 dBFS, Blackman-Harris window, in dB of a full-scale sine. The bench "
                  f"read {sndr} dB SNDR from the same codes over {BAND[0]:g} Hz to {BAND[1]:g} Hz, with the in-band "
                  "bins of the signal and DC lobes counted at the mean density of the other in-band bins.", ""]
    return lines


def layout_section(results, out):
    lines = ["The op-amp and the comparator as `make pictures` draws them from the GDS of `make layout`. Area, "
             "DRC, LVS and the extracted wiring capacitance are those of the block's own signoff run.", ""]
    rows = []
    for name in ("cowrie_opamp", "cowrie_comparator"):
        result = results[name]
        if not result.checks:
            rows.append([name, *["not in this run"] * 4])
            continue
        area, wiring = (result.figures.get(f"{name}.{figure}") for figure in ("area_um2", "wiring_fF"))
        rows.append([name, f"{area:.1f} um2" if area is not None else "not reported",
                     *[_check_text(result.checks, check, name) for check in ("drc", "lvs")],
                     f"{wiring:.1f} fF" if wiring is not None else "not reported"])
    lines += _table(["block", "area", "DRC", "LVS", "wiring"], rows) + [""]
    for picture in PICTURES:
        lines += [f"![{picture.removesuffix('_layout.png')}]({_link(out, ROOT / 'doc' / picture)})", ""]
    decoder = ROOT / "doc" / DECODER_PICTURE
    if decoder.is_file():
        lines += [f"![cowrie_decoder]({_link(out, decoder)})", ""]
    else:
        lines += ["No picture of the decoder's layout is in doc/ yet.", ""]
    return lines


def _check_text(checks, check, cell):
    if check not in checks:
        return "not in this run"
    items = [item for item in checks[check].get("items", []) if item.get("name") == cell]
    if len(items) != 1:
        raise DatasheetError(f"report.json: check {check} has {len(items)} items for {cell}")
    return f"{items[0].get('status')}: {items[0].get('text')}"


def gather(run, sweep, partial):
    """Everything that the datasheet reads, before any file is written.

    The tables, the logs of every bench that a row was measured with, the pictures and the sweep must be
    there and readable, or the datasheet fails. A bench that is not in the run (pending, or left out of a
    partial run) is said so in the text, and a figure missing from a log that is there reads "not printed"."""
    run, sweep = Path(run), Path(sweep)
    configs = configurations(ROOT / "signoff")
    pending = read_pending(ROOT / "signoff" / "pending")
    if not run.is_dir():
        raise DatasheetError(f"{run}: no such folder")
    results = {config["name"]: performance(config, run, pending, partial) for config in configs}
    if not any(result.present for result in results.values()):
        raise DatasheetError(f"{run}: no configuration's run is there")
    commit, committed = run_commit(run)
    sweep_data = read_sweep(sweep)
    for picture in PICTURES:
        if not (ROOT / "doc" / picture).is_file():
            raise DatasheetError(f"{ROOT / 'doc' / picture}: no such file (make pictures draws it)")

    cowrie = next(config for config in configs if config["name"] == "cowrie")
    present = results["cowrie"].present
    dates = sorted({result.date for result in results.values() if result.present})
    oldest = min((run / name).stat().st_mtime for name, result in results.items() if result.present)
    model = model_logs(run, cowrie) if present else {}
    return {
        "run": run, "partial": partial, "configs": configs, "pending": pending, "results": results,
        "commit": commit, "older": committed is not None and committed > oldest, "dates": dates,
        "label": f"{'partial ' * partial}run of commit {commit}",
        "duty": dc_steps_curves(run, [config for config in configs if results[config["name"]].present]),
        "model": model,
        "model_corners": [corner["name"] for corner in cowrie["corners"]],
        "decoder": decoder_figures(run) if present else None,
        "power": supply_power(run, [config for config in configs if results[config["name"]].present]),
        "tone": tone_codes(run, cowrie, model) if present else None,
        "sweep": sweep_data, "sweep_path": sweep,
    }


def write(data, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    dates = data["dates"]
    notice = [f"Generated by `make datasheet` (tools/datasheet.py) from the signoff run in {data['run']} at commit "
              f"{data['commit']}, dated {' to '.join([dates[0], dates[-1]] if len(dates) > 1 else dates)}. "
              "It is not edited by hand."]
    if data["older"]:
        notice += ["", f"Note that commit {data['commit']} is newer than a configuration's run, so that run was made "
                   "from an earlier commit."]
    if data["partial"]:
        notice += ["", "This datasheet comes from a partial run, which left out some benches and corners. Rows marked "
                   "\"not in this run\" were not simulated, and a configuration without a verdict was run with "
                   "`signoff sim`."]
    results = data["results"]
    context = {
        "out": out,
        "notice": notice,
        "corners": corner_rows(data["configs"]),
        "runs": [[name, result.date or "", result.verdict] for name, result in results.items()],
        "results": list(results.values()),
        "power": power_section(data["power"], data["configs"]),
        "extra": extra_section(data),
        "curves": curve_section(data, out),
        "layout": layout_section(results, out),
    }
    path = out / "datasheet.md"
    path.write_text(render(context))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet from a signoff run")
    parser.add_argument("--run", default="build/signoff", help="folder that holds each configuration's run")
    parser.add_argument("--sweep", default="doc/sndr_sweep.csv")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--partial", action="store_true", help="accept rows and configurations missing from the run")
    args = parser.parse_args(argv)
    try:
        path = write(gather(args.run, args.sweep, args.partial), args.out)
    except (DatasheetError, OSError, ValueError) as error:
        sys.exit(f"datasheet: {error}")
    print(f"datasheet: {path} from {args.run}")


if __name__ == "__main__":
    main()
