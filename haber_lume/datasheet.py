"""The datasheet's plots and its table of electrical characteristics are generated here from one signoff run."""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib
import numpy as np
from matplotlib.collections import LineCollection
from matplotlib.ticker import NullFormatter, ScalarFormatter

from . import stimulus
from .bits import BitError, count_errors, prbs7
from .eq_ac import nominal_zero
from .raw import RawError, read_raw

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "haber_lume.toml"
DOC = ROOT / "doc"
TYPICAL = "tt"
CODES = range(8)
SIZE = (6, 3.5)  # inches
DPI = 100
POINTS_PER_BIT = 200

FIGURE_LINE = re.compile(r"^(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")
NETLIST_LINE = re.compile(r"^netlist: (.+?)\s*$", re.MULTILINE)
EXTRACTED_CELL = re.compile(r"^\* (\w+), extracted by Magic\s*$", re.MULTILINE)
STRETCH_NOTE = re.compile(r"^stretch row (\w+), (met|missed)\b")
PARAM = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# DECK BENCHES THAT REBUILD PART OF THE CORE
# Each known netlist line maps to the source it gives, {listed} being the
# source of the listed gm_core. An unknown line stops the script, because a
# guessed source would stand in the datasheet.
NETLIST_LINES = {
    "gm_core rebuilt here from its schematic subcircuits, never the extracted layout":
        "schematic",
    "operating points from the chain with the listed gm_core (extracted once drawn), "
    "input ranges from schematic fixtures of gm_unit and gm_cmfb":
        "{listed}, schematic input ranges",
    "ramped chain with the listed gm_core (extracted once drawn), "
    "reference core rebuilt from its schematic subcircuits":
        "{listed}, schematic reference",
}

# ROW NAMES AND CONDITIONS
PARAMETERS = {
    "eq_bandwidth": ("Equalized bandwidth over the channel pole", "codes 0 and 7, channel pole at the code's zero"),
    "eq_peaking": ("Peaking of the equalized response", "codes 0 and 7"),
    "zero_accuracy": ("Zero error against 50 uS / (2 pi Ca)", "codes 0 to 7, untrimmed"),
    "eq_bandwidth_10x": ("Equalized bandwidth over the channel pole (stretch)", "codes 0 and 7"),
    "ber_100m": ("Bit errors", "one PRBS7 period at 100 Mb/s, 5 MHz channel"),
    "function_tt": ("Bits received right", "one PRBS7 period at 100 Mb/s, tt only"),
    "function": ("Bits received right", "one PRBS7 period at 100 Mb/s"),
    "power": ("Supply power while receiving", "100 Mb/s, tt only"),
    "ber_200m": ("Bit errors (stretch)", "one PRBS7 period at 200 Mb/s, tt only"),
    "slicer_delay": ("Slicer delay, rising and falling", "10 mV overdrive from the full opposite level"),
    "offset_sigma": ("Input-referred offset, sigma", "30 fixed-seed mismatch samples at tt, untrimmed"),
    "cm_headroom": ("Common-mode headroom", "ap,an, eqp,eqn and op,on"),
    "stability": ("Phase margin", "every feedback loop"),
    "bias_startup": ("Bias settling after a supply ramp", "1 us and 100 us ramps"),
    "model_agreement": ("Model against the extracted bandwidth", "codes 0 and 7"),
    "lead_step": ("Overshoot of the Gm-C lead step", "through the channel, codes 0 and 7"),
    "cm_step": ("Overshoot of the eqp,eqn common mode", "current step, codes 0 and 7"),
}


class DatasheetError(RuntimeError):
    """The run folder lacks a file or a figure, or holds one that cannot be read."""


@dataclass
class Value:
    corner: str
    where: str
    value: float


@dataclass
class Row:
    name: str
    bench: str
    unit: str
    about: str
    least: float | None
    most: float | None
    stretch: bool
    corners: list | None


# CONFIGURATION
def load_config(path):
    """Corners and spec rows of a signoff configuration, its included limits first."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    config = tomllib.loads(path.read_text())
    includes = config.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    parts = [tomllib.loads((ROOT / name).read_text()) for name in includes] + [config]

    corners, rows = [], []
    for part in parts:
        corners += [corner["name"] for corner in part.get("corner", [])]
        for spec in part.get("spec", []):
            bench, _, _ = spec["figure"].partition(".")
            rows.append(Row(spec["name"], bench, spec.get("unit", ""), spec.get("about", spec["name"]),
                            spec.get("min"), spec.get("max"), bool(spec.get("stretch", False)),
                            spec.get("corners")))
    if not corners or not rows:
        raise DatasheetError(f"{path} gives no corners or no spec rows")
    return corners, rows


# RUN FILES
def read_figures(log):
    """Every line of a command bench's log as name = number; any other line fails."""
    if not log.is_file():
        raise DatasheetError(f"{log} is missing")
    found = {}
    for line_number, line in enumerate(log.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise DatasheetError(f"{log} line {line_number} is not a figure: {line.strip()!r}")
        found[match.group(1)] = float(match.group(2))
    return found


def figure(found, name, where):
    if name not in found:
        raise DatasheetError(f"{where}: no {name}")
    return found[name]


def read_values(path, corners):
    """Rows of values.csv by row name; a line that does not parse fails."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    values = {}
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path} does not start with the header {','.join(VALUES_HEADER)}")
    for line_number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        try:
            row, where, text, unit, _ = fields
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path} line {line_number} is garbled: {fields}") from None
        corner = where.split()[0].rstrip(",") if where.strip() else ""
        if not row or corner not in corners or not math.isfinite(value):
            raise DatasheetError(f"{path} line {line_number} is garbled: {fields}")
        values.setdefault(row, []).append((Value(corner, where, value), unit))
    return values


def read_report(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]
        items = {item["name"]: item["status"] for item in spec["items"]}
        figures = report["figures"]
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path} has no spec check or figures: {error}") from None
    stretch = {}
    for note in spec.get("notes", []):
        match = STRETCH_NOTE.match(note)
        if match:
            stretch[match.group(1)] = match.group(2)
    return items, stretch, figures


def deck_params(deck):
    """Numeric .param values of a deck, the last assignment winning."""
    if not deck.is_file():
        raise DatasheetError(f"{deck} is missing")
    params = {}
    for line in deck.read_text().splitlines():
        if line.lower().startswith(".param"):
            params.update(PARAM.findall(line[len(".param"):]))
    return params


def deck_number(params, name, deck):
    try:
        return float(params[name])
    except (KeyError, ValueError):
        raise DatasheetError(f"{deck}: no numeric .param {name}") from None


# SOURCE OF EACH BENCH
def bench_source(run, bench):
    if bench == "model":
        return "model against the extracted core"
    folder = run / "spec" / bench
    runs = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    if not runs:
        return "no run"

    sources = set()
    for path in runs:
        cells = path / "cells.spice"
        if not cells.is_file():
            raise DatasheetError(f"{cells} is missing")
        extracted = sorted(set(EXTRACTED_CELL.findall(cells.read_text())))
        listed = "extracted core" if extracted == ["gm_core"] else (
            f"extracted {', '.join(extracted)}" if extracted else "schematic")

        log = path / "run.log"
        lines = NETLIST_LINE.findall(log.read_text()) if log.is_file() else []
        if len(set(lines)) > 1:
            raise DatasheetError(f"{log} gives more than one netlist line")
        if not lines:
            sources.add(listed)
            continue
        if lines[0] not in NETLIST_LINES:
            raise DatasheetError(f"{log}: unknown netlist line {lines[0]!r}")
        sources.add("schematic" if listed == "schematic" else NETLIST_LINES[lines[0]].format(listed=listed))

    if len(sources) != 1:
        raise DatasheetError(f"runs of {bench} use different netlists: {sorted(sources)}")
    return sources.pop()


def plot_source(source):
    if source == "extracted core":
        return "gm_core from its extracted layout, other blocks schematic"
    return source


# TABLE
def number(value):
    return f"{value:.4g}"


def span(values):
    low, high = min(values), max(values)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def limit_text(row):
    if row.least is not None and row.most is not None:
        return f"{number(row.least)} to {number(row.most)}"
    if row.least is not None:
        return f"at least {number(row.least)}"
    return f"at most {number(row.most)}"


def judge(row, values):
    if not values:
        return "not measured"
    met = all((row.least is None or value >= row.least) and (row.most is None or value <= row.most)
              for value in values)
    return "met" if met else "missed"


def check_report(row, status, values, report):
    """Hold the table's own judgement against signoff's report."""
    items, stretch, figures = report
    if row.stretch:
        expected = stretch.get(row.name, "not measured")
    elif row.name in items:
        expected = {"pass": "met", "fail": "missed" if values else "not measured"}.get(items[row.name])
        if expected is None:
            raise DatasheetError(f"report.json: unknown status {items[row.name]!r} of row {row.name}")
    else:
        raise DatasheetError(f"report.json has no status for row {row.name}")
    if expected != status:
        raise DatasheetError(f"row {row.name}: the values say {status}, report.json says {expected}")

    key = f"spec.{row.name}"
    if values and key in figures:
        worst = min(values) if row.least is not None else max(values)
        if not math.isclose(worst, figures[key], rel_tol=1e-6, abs_tol=1e-9):
            raise DatasheetError(f"row {row.name}: worst value {worst} against {figures[key]} in report.json")


def table_lines(run, label, corners, rows):
    values = read_values(run / "spec" / "values.csv", corners)
    report = read_report(run / "report.json")
    known = {row.name for row in rows}
    stray = sorted(set(values) - known)
    if stray:
        raise DatasheetError(f"values.csv holds rows that the configuration lacks: {stray}")

    lines = [
        ".. Generated by python -m haber_lume.datasheet from a signoff run. Do not edit.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    header = ["Parameter", "Condition", "Min", "Typ (tt)", "Max", "Unit", "Limit", "Status", "Source", "Run"]
    cells = [header]
    sources = {}
    for row in rows:
        entries = values.get(row.name, [])
        for _, unit in entries:
            if unit != row.unit:
                raise DatasheetError(f"values.csv gives row {row.name} in {unit}, the configuration in {row.unit}")
        figures = [entry.value for entry, _ in entries]
        typical = [entry.value for entry, _ in entries if entry.corner == TYPICAL]

        if row.bench not in sources:
            sources[row.bench] = bench_source(run, row.bench)
        source = sources[row.bench]
        if row.bench == "model":
            check_model(run, corners, bool(figures))

        status = judge(row, figures)
        check_report(row, status, figures, report)
        if row.stretch:
            status += " (stretch)"

        parameter, condition = PARAMETERS.get(row.name, (row.about, ""))
        if row.corners:
            condition = condition or f"{', '.join(row.corners)} only"
        if figures:
            least, most = number(min(figures)), number(max(figures))
            typ = span(typical) if typical else "no figure at tt"
        else:
            least = typ = most = "no figure in this run"
        # a cell of punctuation alone (%) reads as a section line in RST
        unit = row.unit if any(char.isalnum() for char in row.unit) else f"\\{row.unit}"
        cells.append([parameter, condition, least, typ, most, unit, limit_text(row), status, source, label])

    for record in cells:
        lines.append(f"   * - {record[0]}")
        lines += [f"     - {cell}" for cell in record[1:]]
    return lines


def check_model(run, corners, has_values):
    folder = run / "spec" / "model"
    if not folder.is_dir():
        if has_values:
            raise DatasheetError("values.csv has model figures but the run has no model bench")
        return
    for corner in corners:
        read_figures(folder / corner / "command.log")


# RESPONSE AND CODES
def chain_response(run, corner, code):
    raw = run / "spec" / "eq_ac" / f"{corner}_code_{code}" / f"chain_code{code}" / "eq_ac.raw"
    if not raw.is_file():
        raise DatasheetError(f"{raw} is missing")
    plot = read_raw(raw)[0]
    gain = np.abs(plot["chain_out"] / plot["sig"])
    return plot.scale, 20 * np.log10(gain / gain[0])


def code_figures(run, corners):
    table = {}
    for corner in corners:
        for code in CODES:
            log = run / "spec" / "eq_ac" / f"{corner}_code_{code}" / "command.log"
            found = read_figures(log)
            table[corner, code] = (figure(found, "zero_mhz", log), figure(found, "bw_ratio", log))
    return table


# EYES
def worst_corner(run, corners):
    """Corner with the smallest eye at op,on; a tie goes to the first listed."""
    eyes = {}
    for corner in corners:
        log = run / "spec" / "ber" / corner / "command.log"
        eyes[corner] = figure(read_figures(log), "eye_height_mv", log)
    return min(corners, key=lambda corner: eyes[corner]), eyes


def eye_traces(run, corner):
    """Waveforms at op,on (mV) and dout (V) folded over two bit times across the counted period."""
    folder = run / "spec" / "ber" / corner / "transient"
    deck = folder / "run.sp"
    params = deck_params(deck)
    vdd = deck_number(params, "vdd", deck)
    bit_time = 1 / deck_number(params, "bitrate", deck)
    start = deck_number(params, "tdelay", deck)
    raw = folder / "ber.raw"
    if not raw.is_file():
        raise DatasheetError(f"{raw} is missing")
    plot = read_raw(raw)[0]
    time = plot.scale
    sent = prbs7()
    start += len(sent) * bit_time

    traces = {}
    for key, wave, threshold, scale in (("op,on", plot["slicer_in"], 0.0, 1e3), ("dout", plot["v(dout)"], vdd / 2, 1.0)):
        count = count_errors(time, wave, threshold, sent, bit_time, start,
                             max_latency_bits=stimulus.EXTRA_BITS - 2)

        # the eye centre lands at 0.5 and 1.5 UI
        origin = start + (count.latency_bits + count.phase_ui - 0.5) * bit_time
        end = origin + len(sent) * bit_time
        if origin < time[0] or end > time[-1]:
            raise DatasheetError(f"{raw} does not cover the counted period of {key}")
        grid = origin + np.arange(len(sent) * POINTS_PER_BIT + 1) * bit_time / POINTS_PER_BIT
        folded = np.interp(grid, time, wave) * scale
        segments = []
        for first in range(0, len(sent), 2):
            index = np.arange(first * POINTS_PER_BIT, min(first + 2, len(sent)) * POINTS_PER_BIT + 1)
            segments.append(np.column_stack([(index - first * POINTS_PER_BIT) / POINTS_PER_BIT, folded[index]]))
        traces[key] = segments
    return traces


# PLOTS
def footer(fig, label, source):
    fig.text(0.01, 0.01, f"{label}, {plot_source(source)}", fontsize=6, color="0.35")


def plot_response(path, responses, label, source):
    fig, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for code, (freq, gain_db) in responses.items():
        axis.semilogx(freq / 1e6, gain_db, linewidth=1, label=f"code {code}")
    axis.axhline(-3, color="0.5", linestyle=":", linewidth=0.8)
    axis.set_xlim(0.01, 1000)
    axis.set_ylim(-30, 3)
    axis.set_xlabel("Frequency (MHz)")
    axis.set_ylabel("|chain_out / sig| (dB, to DC)")
    axis.set_title("Channel and chain at tt, channel pole at each code's zero", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6, ncol=2, loc="lower left")
    footer(fig, label, source)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path)
    plt.close(fig)


def plot_codes(path, table, corners, label, source):
    fig, (zero_axis, ratio_axis) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    codes = list(CODES)
    zero_axis.semilogy(codes, [nominal_zero(code) / 1e6 for code in codes], "k--", linewidth=0.8, label="nominal")
    for corner in corners:
        zero_axis.semilogy(codes, [table[corner, code][0] for code in codes], marker=".", linewidth=1, label=corner)
        ratio_axis.plot(codes, [table[corner, code][1] for code in codes], marker=".", linewidth=1, label=corner)
    ratio_axis.axhline(8, color="0.5", linestyle=":", linewidth=0.8)
    zero_axis.set_yticks([0.5, 1, 2, 5])
    zero_axis.yaxis.set_major_formatter(ScalarFormatter())
    zero_axis.yaxis.set_minor_formatter(NullFormatter())
    zero_axis.set_ylabel("Fitted zero (MHz)")
    ratio_axis.set_ylabel("bw_ratio (x)")
    for axis in (zero_axis, ratio_axis):
        axis.set_xlabel("Code")
        axis.set_xticks(codes)
        axis.grid(True, which="both", linewidth=0.3)
    zero_axis.legend(fontsize=6)
    footer(fig, label, source)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path)
    plt.close(fig)


def plot_eyes(path, eyes, heights, label, source):
    fig, axes = plt.subplots(len(eyes), 2, figsize=SIZE, dpi=DPI, squeeze=False)
    for (corner, traces), axis_row in zip(eyes.items(), axes):
        for (key, segments), axis in zip(traces.items(), axis_row):
            axis.add_collection(LineCollection(segments, linewidths=0.5, alpha=0.35))
            axis.autoscale()
            axis.set_xlim(0, 2)
            axis.set_ylabel("mV" if key == "op,on" else "V", fontsize=7)
            title = f"{corner}, {key}"
            if key == "op,on":
                title += f", eye {heights[corner]:.1f} mV"
            axis.set_title(title, fontsize=8)
            axis.tick_params(labelsize=6)
            axis.grid(True, linewidth=0.3)
    for axis in axes[-1]:
        axis.set_xlabel("UI", fontsize=7)
    footer(fig, label, source)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path)
    plt.close(fig)


# MAIN
def build(run, label, out, config):
    if not run.is_dir():
        raise DatasheetError(f"run folder {run} is missing")
    corners, rows = load_config(config)
    if TYPICAL not in corners:
        raise DatasheetError(f"{config} has no corner {TYPICAL}")

    table = table_lines(run, label, corners, rows)
    responses = {code: chain_response(run, TYPICAL, code) for code in CODES}
    codes = code_figures(run, corners)
    worst, heights = worst_corner(run, corners)
    eyes = {corner: eye_traces(run, corner) for corner in dict.fromkeys([TYPICAL, worst])}

    out.mkdir(parents=True, exist_ok=True)
    plot_response(out / "datasheet_response.png", responses, label, bench_source(run, "eq_ac"))
    plot_codes(out / "datasheet_codes.png", codes, corners, label, bench_source(run, "eq_ac"))
    plot_eyes(out / "datasheet_eye.png", eyes, heights, label, bench_source(run, "ber"))
    (out / "datasheet_table.rst").write_text("\n".join(table) + "\n")
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots and table from a signoff run folder")
    parser.add_argument("run", type=Path, help="output folder of signoff run signoff/haber_lume.toml")
    parser.add_argument("--label", required=True, help="the run's name as the datasheet gives it")
    parser.add_argument("--out", type=Path, default=DOC)
    parser.add_argument("--config", type=Path, default=CONFIG)
    args = parser.parse_args(argv)
    try:
        worst = build(args.run, args.label, args.out, args.config)
    except (DatasheetError, RawError, BitError, OSError, ValueError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: written to {args.out}, smallest eye at {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
