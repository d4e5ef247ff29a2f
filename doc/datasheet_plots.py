#!/usr/bin/env python3
"""Plots and results table of doc/datasheet.md, from the last sign-off run of downmixer."""

from __future__ import annotations

import argparse
import csv
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/downmixer.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
NOMINAL_LO_MV = 400
MAX_PNG_BYTES = 60_000

# Datasheet labels of the specification's rows and the project's own
ROW_LABELS = {
    "function_tt": "Whole circuit converts after power-up (dB)",
    "conv_gain": "Conversion gain, -40 dBm at 2.40 GHz (dB)",
    "if_bandwidth": "IF droop, 10 to 150 MHz (dB)",
    "s11": "S11, worst over the band (dB)",
    "lo_leakage": "LO leakage at the IF output (dBV rms)",
    "if_offset": "IF offset without trim (mV)",
    "supply_current": "Supply current (mA)",
    "startup": "Supply current after a 10 us ramp (mA)",
    "iip3": "Two-tone IIP3 (dBm)",
    "model_gain": "Model against transistors, gain (dB)",
    "nf_dsb": "DSB noise figure, estimate from .noise with the switches frozen (dB)",
    "p1db": "Input 1 dB compression (dBm)",
    "lo_drive_loss": "Gain lost for 3 dB less LO (dB)",
}

# Figures that the model bench prints, and whether each comes from the model or the transistors
MODEL_FIGURES = {
    "model_gain_db": ("Conversion gain (dB)", "model"),
    "transistor_gain_db": ("Conversion gain (dB), transistors", "transistors"),
    "gain_error_db": ("Model against transistors, gain (dB)", "comparison"),
    "model_lo_leak_dbv": ("LO leakage (dBV rms)", "model"),
    "transistor_lo_leak_dbv": ("LO leakage (dBV rms), transistors", "transistors"),
    "pole1_mhz": ("First IF pole (MHz)", "model"),
    "pole2_mhz": ("Second IF pole (MHz)", "model"),
    "pole3_mhz": ("Third IF pole (MHz)", "model"),
    "model_bandwidth_mhz": ("IF bandwidth, -3 dB (MHz)", "model"),
    "transistor_bandwidth_mhz": ("IF bandwidth of the load and buffer run, -3 dB (MHz)", "transistors"),
    "pole_fit_error_db": ("Largest error of the three poles, 10 to 150 MHz (dB)", "comparison"),
    "iip3_lower_dbm": ("IIP3, lower IM3 at 90 MHz (dBm)", "model"),
    "iip3_upper_dbm": ("IIP3, upper IM3 at 120 MHz (dBm)", "model"),
    "iip3_dbm": ("Two-tone IIP3, worse side (dBm)", "model"),
    "pin_ratio_db": ("RF pin voltage over source EMF, AC run (dB)", "transistors"),
    "transconductance_ms": ("Transconductance, RF pin to the pair (mS)", "transistors"),
    "gate_amplitude_mv": ("LO at the switch gates, peak differential (mV)", "transistors"),
    "switch_current_ma": ("Switch current, both switches (mA)", "transistors"),
    "transimpedance_ohm": ("Load and buffer transimpedance (Ohm)", "transistors"),
    "p1db_dbm": ("Input 1 dB compression (dBm)", "transistors"),
    "a1_gain_db": ("Small-signal gain of the cubic fit (dB)", "transistors"),
    "a3_in_phase_per_v2": ("Third-order coefficient a3/a1 at the pin, in phase (1/V2)", "transistors"),
    "a3_quadrature_per_v2": ("Third-order coefficient a3/a1 at the pin, in quadrature (1/V2)", "transistors"),
    "a3_magnitude_per_v2": ("Third-order coefficient a3/a1 at the pin, magnitude (1/V2)", "transistors"),
    "pin_to_emf_db": ("RF pin voltage over source EMF, compression sweep (dB)", "transistors"),
    "drain_resistance_ohm": ("Drain resistance of the load run, one-pole fit (Ohm)", "transistors"),
    "drain_pole_mhz": ("Drain pole of the load run (MHz)", "transistors"),
    "drain_fit_error_db": ("Largest error of the drain pole, 10 to 150 MHz (dB)", "comparison"),
    "gate_coupling": ("Share of the drains' IF swing at the gates", "transistors"),
    "gate_transconductance_ms": ("IF transconductance of the pair from its gates (mS)", "transistors"),
    "gate_loop_gain": ("Loop gain from the drains through the gates", "model"),
    "drain_switching_db": ("Drain impedance at the IF with the LO running, against the load run (dB)", "transistors"),
    "load_switching_db": ("IF output with the LO running, against the load run (dB)", "transistors"),
    "drain_common_mode_db": ("IF current into tied drains, against held drains (dB)", "transistors"),
    "gate_common_mode_db": ("IF current with the gates' RF common mode, against without (dB)", "transistors"),
    "gate_common_mv": ("RF common mode at the gates (mV)", "transistors"),
}

OPERATING_FIGURES = (
    ("Supply current, LO running (mA)", "quiescent", "idd_ma"),
    ("Switch current, both switches (mA)", "quiescent", "i_switch_ma"),
    ("IF output DC level (V)", "quiescent", "if_dc_v"),
    ("Node X DC level (V)", "quiescent", "x_dc_v"),
)

FIGURE_LINE = re.compile(r"^\s*([A-Za-z]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
COMPRESSION_LINE = re.compile(r"^\s*(-?\d+\.\d+)\s+(\d+\.\d+)\s+(\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)")


class DataError(Exception):
    pass


def read_text(path: Path) -> str:
    if not path.is_file():
        raise DataError(f"{path} does not exist")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DataError(f"{path} cannot be read: {error}") from None
    if not text.strip():
        raise DataError(f"{path} is empty")
    return text


def number(text: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise DataError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DataError(f"{where}: '{text}' is not finite")
    return value


class Run:
    def __init__(self, folder: Path):
        self.folder = folder
        self.spec = folder / "spec"
        self.report = json.loads(read_text(folder / "report.json"))
        self.values = self.read_values()
        self.statuses = self.read_statuses()
        self.spice_cells = self.read_spice_cells()
        self.marks: dict[str, str] = {}
        self.label: str | None = None

    def read_values(self) -> dict[str, dict[str, float]]:
        path = self.spec / "values.csv"
        rows = list(csv.DictReader(read_text(path).splitlines()))
        if not rows or not {"row", "where", "value"} <= set(rows[0]):
            raise DataError(f"{path}: no row, where and value columns")
        values: dict[str, dict[str, float]] = {}
        for index, row in enumerate(rows, start=2):
            values.setdefault(row["row"], {})[row["where"]] = number(row["value"], f"{path} line {index}")
        return values

    def read_statuses(self) -> dict[str, str]:
        """Status column of the run's table.md by row description, without its netlist words."""
        path = self.spec / "table.md"
        statuses = {}
        for line in read_text(path).splitlines():
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) == 8 and cells[0] not in ("Row", "---"):
                statuses[cells[0]] = re.sub(r" on the (schematic|layout|extracted \w+)", "", cells[7])
        if not statuses:
            raise DataError(f"{path}: no rows")
        return statuses

    def read_spice_cells(self) -> set[str]:
        notes = self.report.get("checks", {}).get("spec", {}).get("notes")
        if notes is None:
            raise DataError(f"{self.folder / 'report.json'}: no notes of the spec check")
        cells: set[str] = set()
        for note in notes:
            match = re.match(r"^([\w, ]+): simulated from the SPICE netlist", note)
            if match:
                cells |= {name.strip() for name in match.group(1).split(",")}
        return cells

    def mark(self, bench: str) -> str:
        """Netlists that the bench simulated, from the cell list of each of its runs."""
        if bench in self.marks:
            return self.marks[bench]
        folders = sorted(path for path in (self.spec / bench).glob("*") if (path / "cells.spice").is_file())
        if not folders:
            raise DataError(f"{self.spec / bench}: no run with a cells.spice")
        marks = {self.cell_mark(folder / "cells.spice") for folder in folders}
        if len(marks) != 1:
            raise DataError(f"{self.spec / bench}: runs simulated different netlists ({'; '.join(sorted(marks))})")
        self.marks[bench] = marks.pop()
        return self.marks[bench]

    def cell_mark(self, path: Path) -> str:
        # signoff heads each cell's .subckt with its name, and an extracted one with a line more
        lines = read_text(path).splitlines()
        marked = {match.group(1) for line in lines if (match := re.match(r"^\* (\w+), extracted\b", line))}
        cells = [line[2:] for line, following in zip(lines, lines[1:])
                 if re.fullmatch(r"\* \w+", line) and following.lower().startswith(f".subckt {line[2:].lower()} ")]
        extracted = [cell for cell in cells if cell in marked]
        spice = [cell for cell in cells if cell not in marked]
        if not cells or marked - set(cells):
            raise DataError(f"{path}: no .subckt under the name of each cell")
        if set(spice) != self.spice_cells & set(spice + extracted) or set(extracted) & self.spice_cells:
            raise DataError(f"{path}: its cells ({', '.join(spice + extracted)}) disagree with the run's note "
                            f"on cells simulated from SPICE ({', '.join(sorted(self.spice_cells)) or 'none'})")
        if not extracted:
            return "schematic"
        if not spice:
            return "extracted"
        return f"extracted {join_words(extracted)} with schematic {join_words(spice)}"

    def figures(self, bench: str, corner: str) -> dict[str, float]:
        """Lines 'name = number' that a bench's script printed at one corner."""
        folder = self.spec / bench / corner
        logs = [folder / name for name in ("run.log", "post.log", "command.log") if (folder / name).is_file()]
        if not logs:
            raise DataError(f"{folder}: no run.log, post.log or command.log")
        figures = {}
        for log in logs:
            for line in read_text(log).splitlines():
                match = FIGURE_LINE.match(line)
                if match:
                    figures[match.group(1)] = number(match.group(2), str(log))
        return figures

    def name(self) -> str:
        """The run as the datasheet names it, with the commit of the checkout that holds it."""
        if self.label is None:
            verdict = self.report.get("verdict", "no verdict")
            self.label = f"signoff run {CONFIG.relative_to(ROOT)} ({verdict}) on {self.commit()}"
        return self.label

    def commit(self) -> str:
        head = git(self.folder, "rev-parse", "--short", "HEAD")
        committed = git(self.folder, "log", "-1", "--format=%ct")
        changes = git(self.folder, "status", "--porcelain")
        if head is None or committed is None or changes is None:
            return "an unknown commit"
        if int(committed) > (self.folder / "report.json").stat().st_mtime:
            return f"a commit before {head}"
        return f"commit {head}" + (" with uncommitted changes" if changes else "")


def git(folder: Path, *arguments: str) -> str | None:
    result = subprocess.run(["git", "-C", str(folder), *arguments], capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else None


def join_words(words: list[str]) -> str:
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def read_columns(path: Path, names: tuple[str, ...], minimum: int) -> dict[str, list[float]]:
    """Whitespace or comma separated columns under a header line that names them."""
    lines = [line.replace(",", " ").split() for line in read_text(path).splitlines() if line.strip()]
    header, rows = lines[0], lines[1:]
    if tuple(header) != names:
        raise DataError(f"{path}: header is '{' '.join(header)}', expected '{' '.join(names)}'")
    columns: dict[str, list[float]] = {name: [] for name in names}
    for index, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise DataError(f"{path} line {index}: {len(row)} columns, expected {len(names)}")
        for name, text in zip(names, row):
            columns[name].append(number(text, f"{path} line {index}"))
    if len(rows) < minimum:
        raise DataError(f"{path}: {len(rows)} rows, expected at least {minimum}")
    scale = columns[names[0]]
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise DataError(f"{path}: {names[0]} does not increase")
    return columns


def covers(path: Path, scale: list[float], low: float, high: float) -> None:
    if scale[0] > low * (1 + 1e-9) or scale[-1] < high * (1 - 1e-9):
        raise DataError(f"{path}: runs from {scale[0]:.6g} to {scale[-1]:.6g}, not over {low:.6g} to {high:.6g}")


# Plots

def new_figure(title: str, mark: str):
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    axis.set_title(f"{title}\n{mark}", fontsize=8.5)
    axis.grid(True, alpha=0.3)
    axis.tick_params(labelsize=8)
    return figure, axis


def save(figure, axis, path: Path, run: Run) -> None:
    axis.xaxis.label.set_size(8)
    axis.yaxis.label.set_size(8)
    figure.text(0.01, 0.01, run.name(), fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)
    if path.stat().st_size > MAX_PNG_BYTES:
        raise DataError(f"{path} is {path.stat().st_size} bytes, over {MAX_PNG_BYTES}")


def compression_table(run: Run, corner: str) -> list[list[float]]:
    log = run.spec / "model" / corner / "command.log"
    rows = [COMPRESSION_LINE.match(line) for line in read_text(log).splitlines()]
    rows = [[float(value) for value in match.groups()] for match in rows if match]
    if len(rows) < 8:
        raise DataError(f"{log}: no compression table of at least 8 levels")
    return rows


def plot_compression(run: Run, path: Path) -> None:
    figure, axis = new_figure("Conversion gain against RF level", run.mark("model"))
    for corner in CORNERS:
        rows = compression_table(run, corner)
        axis.plot([row[0] for row in rows], [row[3] for row in rows], marker="o", markersize=3,
                  color=COLOURS[corner], label=corner)
    axis.set_xlabel("RF available power (dBm)")
    axis.set_ylabel("conversion gain (dB)")
    axis.legend(fontsize=7)
    save(figure, axis, path, run)


def plot_if_response(run: Run, path: Path) -> None:
    figure, axis = new_figure("IF response, 0 dB at 1 MHz", f"{run.mark('model')} (wide) and model (dashed)")
    for corner in CORNERS:
        source = run.spec / "model" / corner / "if_response.txt"
        columns = read_columns(source, ("frequency_hz", "transistor_db", "model_db"), 10)
        covers(source, columns["frequency_hz"], 1e6, 3e9)
        megahertz = [frequency / 1e6 for frequency in columns["frequency_hz"]]
        axis.semilogx(megahertz, columns["transistor_db"], color=COLOURS[corner], linewidth=2.2, alpha=0.45,
                      label=corner)
        axis.semilogx(megahertz, columns["model_db"], color=COLOURS[corner], linewidth=1, linestyle="--")
    for edge in (10, 150):
        axis.axvline(edge, color="0.5", linewidth=0.8, linestyle=":")
    axis.set_xlabel("IF frequency (MHz)")
    axis.set_ylabel("response (dB)")
    axis.legend(fontsize=7, loc="lower left")
    save(figure, axis, path, run)


def plot_s11(run: Run, path: Path, limit: float) -> None:
    figure, axis = new_figure("S11 with the switches balanced", run.mark("s11"))
    for corner in CORNERS:
        source = run.spec / "s11" / corner / "s11.txt"
        columns = read_columns(source, ("frequency", "s11_mag_db"), 2)
        covers(source, columns["frequency"], 2.40e9, 2.4835e9)
        axis.plot([frequency / 1e9 for frequency in columns["frequency"]], columns["s11_mag_db"],
                  color=COLOURS[corner], label=corner)
    axis.axhline(limit, color="0.3", linestyle="--", linewidth=1, label="limit")
    axis.set_xlabel("RF frequency (GHz)")
    axis.set_ylabel("S11 (dB)")
    axis.legend(fontsize=7)
    save(figure, axis, path, run)


def lo_drive_gains(run: Run, corner: str) -> list[tuple[int, float]]:
    figures = run.figures("lo_drive", corner)
    gains = sorted((int(match.group(1)), value) for name, value in figures.items()
                   if (match := re.fullmatch(r"gain_(\d+)_db", name)))
    if len(gains) < 3:
        raise DataError(f"{run.spec / 'lo_drive' / corner}: fewer than 3 gain_MV_db figures")
    return gains


def plot_lo_drive(run: Run, path: Path) -> None:
    figure, axis = new_figure("Conversion gain against LO drive", run.mark("lo_drive"))
    for corner in CORNERS:
        gains = lo_drive_gains(run, corner)
        axis.semilogx([level for level, _ in gains], [gain for _, gain in gains], marker="o", markersize=3,
                      color=COLOURS[corner], label=corner)
    axis.axvline(NOMINAL_LO_MV, color="0.5", linewidth=0.8, linestyle=":")
    levels = [level for level, _ in lo_drive_gains(run, CORNERS[0])]
    axis.set_xticks(levels, [str(level) for level in levels])
    axis.minorticks_off()
    axis.set_xlabel("LO peak differential EMF (mV), nominal 400")
    axis.set_ylabel("conversion gain (dB)")
    axis.legend(fontsize=7)
    save(figure, axis, path, run)


def plot_two_tone(run: Run, path: Path, corner: str = "tt") -> None:
    source = run.spec / "model" / corner / "twotone.csv"
    columns = read_columns(source, ("frequency_mhz", "level_dbv"), 100)
    covers(source, columns["frequency_mhz"], 0, 300)
    top = max(columns["level_dbv"])
    floor = top - 100
    figure, axis = new_figure(f"Two-tone IF spectrum at {corner}, 2.400 and 2.410 GHz", "model")
    axis.vlines(columns["frequency_mhz"], floor, [max(level, floor) for level in columns["level_dbv"]],
                color=COLOURS[corner], linewidth=1)
    for frequency, level in zip(columns["frequency_mhz"], columns["level_dbv"]):
        if frequency in (90, 120):
            axis.annotate("IM3", (frequency, max(level, floor)), xytext=(0, 3), textcoords="offset points",
                          ha="center", fontsize=7)
    axis.set_ylim(floor, top + 10)
    axis.set_xlim(0, 300)
    axis.set_xlabel("IF frequency (MHz)")
    axis.set_ylabel("level (dBV)")
    save(figure, axis, path, run)


# Results table

def read_rows() -> list[dict]:
    config = tomllib.loads(read_text(CONFIG))
    rows = []
    for path in (ROOT / config["include"], CONFIG):
        rows += tomllib.loads(read_text(path)).get("spec", [])
    return rows


def limit_text(row: dict) -> str:
    bounds = []
    if "min" in row:
        bounds.append(f"at least {row['min']:g}")
    if "max" in row:
        bounds.append(f"at most {row['max']:g}")
    return " and ".join(bounds) + (" (stretch)" if row.get("stretch") else "")


def value_text(value: float | None) -> str:
    return "not run" if value is None else f"{value:.2f}"


def results_table(run: Run) -> list[str]:
    lines = ["| Row | Limit | tt | ss_cold | ff_hot | Status | Netlists |", "|---|---|---|---|---|---|---|"]
    for row in read_rows():
        values = run.values.get(row["name"], {})
        bench, figure_name = row["figure"].split(".", 1)
        label = ROW_LABELS.get(row["name"], row.get("about", row["name"]))
        cells = [value_text(values.get(corner)) for corner in CORNERS]
        if "samples" in row:
            samples = [value for where, value in values.items() if " sample " in where]
            worst = run.report.get("figures", {}).get(f"spec.{row['name']}") if samples else None
            label = f"{label.rsplit(' (', 1)[0]}, worst of {row['samples']} samples ({row.get('unit', '')})"
            cells = [value_text(worst), "", ""]
        elif "corners" in row:
            cells = [cell if corner in row["corners"] else "" for corner, cell in zip(CORNERS, cells)]
        if bench == "model":
            mark = MODEL_FIGURES.get(figure_name, (None, None))[1]
            if mark is None:
                raise DataError(f"row {row['name']}: model figure {figure_name} has no mark in MODEL_FIGURES")
            mark = model_mark(run, mark)
        else:
            mark = run.mark(bench)
        status = run.statuses.get(row.get("about", ""), "not in the run's table")
        lines.append(f"| {label} | {limit_text(row)} | {' | '.join(cells)} | {status} | {mark} |")
    return lines


def model_mark(run: Run, kind: str) -> str:
    transistors = run.mark("model")
    return {"model": "model", "transistors": transistors, "comparison": f"model against {transistors}"}[kind]


def model_table(run: Run) -> list[str]:
    printed = {corner: run.figures("model", corner) for corner in CORNERS}
    unknown = sorted({name for figures in printed.values() for name in figures} - set(MODEL_FIGURES))
    if unknown:
        raise DataError(f"the model bench printed {', '.join(unknown)}, which MODEL_FIGURES does not mark")
    lines = ["| Figure | tt | ss_cold | ff_hot | Netlists |", "|---|---|---|---|---|"]
    for name, (label, kind) in MODEL_FIGURES.items():
        cells = [value_text(printed[corner].get(name)) for corner in CORNERS]
        lines.append(f"| {label} | {' | '.join(cells)} | {model_mark(run, kind)} |")
    return lines


def lo_drive_table(run: Run) -> list[str]:
    gains = {corner: dict(lo_drive_gains(run, corner)) for corner in CORNERS}
    lines = ["| LO peak differential EMF (mV) | tt | ss_cold | ff_hot | Netlists |", "|---|---|---|---|---|"]
    for level in sorted(gains[CORNERS[0]]):
        cells = [value_text(gains[corner].get(level)) for corner in CORNERS]
        lines.append(f"| {level} | {' | '.join(cells)} | {run.mark('lo_drive')} |")
    return lines


def operating_table(run: Run) -> list[str]:
    lines = ["| Quantity | tt | ss_cold | ff_hot | Netlists |", "|---|---|---|---|---|"]
    for label, bench, name in OPERATING_FIGURES:
        printed = {corner: run.figures(bench, corner) for corner in CORNERS}
        missing = [corner for corner in CORNERS if name not in printed[corner]]
        if missing:
            raise DataError(f"bench {bench} printed no {name} at {', '.join(missing)}")
        cells = [value_text(printed[corner][name]) for corner in CORNERS]
        lines.append(f"| {label} | {' | '.join(cells)} | {run.mark(bench)} |")
    return lines


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(description="Datasheet plots and tables from a sign-off run of downmixer.")
    parser.add_argument("--run", type=Path, default=ROOT / "build/signoff/downmixer", help="the run's folder")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNG files")
    arguments = parser.parse_args(argv)

    try:
        run = Run(arguments.run)
        # named before any plot is rewritten, so that the script's own output does not count as a change
        run.name()
        rows = read_rows()
    except (DataError, KeyError, tomllib.TOMLDecodeError, json.JSONDecodeError) as error:
        print(f"datasheet_plots.py: {error}", file=sys.stderr)
        return 1
    s11_limit = next(row["max"] for row in rows if row["name"] == "s11")

    # Every plot and table is tried, and each failure is named at the end
    failures = []
    arguments.out.mkdir(parents=True, exist_ok=True)
    plots = {
        "datasheet_compression.png": lambda path: plot_compression(run, path),
        "datasheet_if_response.png": lambda path: plot_if_response(run, path),
        "datasheet_s11.png": lambda path: plot_s11(run, path, s11_limit),
        "datasheet_lo_drive.png": lambda path: plot_lo_drive(run, path),
        "datasheet_two_tone.png": lambda path: plot_two_tone(run, path),
    }
    for name, draw in plots.items():
        path = arguments.out / name
        path.unlink(missing_ok=True)
        try:
            draw(path)
            print(f"wrote {path}", file=sys.stderr)
        except DataError as error:
            plt.close("all")
            path.unlink(missing_ok=True)
            failures.append(f"{name}: {error}")

    print(f"Results of {run.name()}\n")
    for title, table in (("Rows", results_table), ("Operating point", operating_table), ("Model", model_table),
                         ("LO drive", lo_drive_table)):
        try:
            lines = table(run)
        except DataError as error:
            failures.append(f"{title} table: {error}")
            continue
        print(f"{title}\n")
        print("\n".join(lines) + "\n")

    for failure in failures:
        print(f"datasheet_plots.py: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
