# ------------------------------------------------------------------------------
# datasheet.py      datasheet of the stage and its plots
# ------------------------------------------------------------------------------

import argparse
import csv
import io
import math
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from . import cputime, ramp, trim
from .noise import logged_value
from .run_record import describe
from .waveform import MeasureError, read_columns

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SPECTRUM_HEADER = ["frequency_hz", "power_dbfs"]
LSB = ramp.LSB
CLOCK = 10e6                    # Hz
PAIRS_MAX_SHIFT = 8
SEARCH_BITS = 6
SYNC_EDGES = 2
FIGURE_SIZE = (6.4, 3.6)
FIGURE_DPI = 100

# Benches that simulate no amplifier, or no transistors at all. Every other
# stage1 bench simulates the drawn amplifier as extracted, mismatch samples too.
NETLIST = {
    "comp_offset": "schematic",
    "clkgen_check": "schematic",
    "dac_race": "schematic",
    "cal_logic": "RTL in Icarus",
    "cal_flow": "routed logic",
    "model_cal": "model",
    "amp": "layout",
}
EXTRACTED = "extracted amplifier"


# ------------------------------------------------------------------------------
# Reading the records
# ------------------------------------------------------------------------------

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None


def split_row(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def read_table(path):
    """The first line and the rows of a copied signoff table.md."""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 3 or lines[0].startswith("|"):
        raise MeasureError(f"{path}: expected a line naming the run, then the table")
    if split_row(lines[1]) != TABLE_HEADER or not re.fullmatch(r"\|(\s*-+\s*\|)+", lines[2].replace(" ", "")):
        raise MeasureError(f"{path}: the table header is not that of signoff's table.md")
    rows = []
    for number, line in enumerate(lines[3:], 4):
        cells = split_row(line)
        if not line.startswith("|") or len(cells) != len(TABLE_HEADER):
            raise MeasureError(f"{path}: line {number} is not a row of {len(TABLE_HEADER)} cells")
        rows.append(dict(zip(TABLE_HEADER, cells)))
    if not rows:
        raise MeasureError(f"{path} holds no rows")
    return lines[0], rows


def read_values(path):
    """The first line and the rows of a copied signoff values.csv, each value a number."""
    lines = read_text(path).splitlines()
    if not lines or not lines[0].startswith("# "):
        raise MeasureError(f"{path}: expected a first line '# ...' naming the run")
    reader = csv.reader(io.StringIO("\n".join(lines[1:])))
    if next(reader, None) != VALUES_HEADER:
        raise MeasureError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    rows = []
    for number, cells in enumerate(reader, 3):
        if len(cells) != len(VALUES_HEADER):
            raise MeasureError(f"{path}: line {number} has {len(cells)} fields")
        row = dict(zip(VALUES_HEADER, cells))
        try:
            row["value"] = float(row["value"])
        except ValueError:
            raise MeasureError(f"{path}: line {number}: '{row['value']}' is not a number") from None
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path} holds no values")
    return lines[0][2:], rows


def read_spectrum(path):
    """Frequency and power of the model's spectrum.csv, one row a bin."""
    lines = read_text(path).splitlines()
    if not lines or [word.strip() for word in lines[0].split(",")] != SPECTRUM_HEADER:
        raise MeasureError(f"{path}: the first line must be {','.join(SPECTRUM_HEADER)}")
    table = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            frequency, power = (float(word) for word in line.split(","))
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not two numbers: '{line.strip()}'") from None
        table.append((frequency, power))
    table = np.array(table)
    if len(table) < 8:
        raise MeasureError(f"{path} holds {len(table)} bins, too few for a spectrum")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0) or table[0, 0] < 0:
        raise MeasureError(f"{path}: frequencies must rise from zero or more, and every value be finite")
    return table[:, 0], table[:, 1]


def written_line(path):
    """The 'Written by ...' line of a record that mk/record.sh made."""
    found = [line.strip() for line in read_text(path).splitlines() if line.startswith("Written by ")]
    if not found:
        raise MeasureError(f"{path} has no 'Written by' line that names its run")
    return found[0]


def bench_lines(path, bench):
    """Figures that `signoff sim` printed for each corner of a bench, from a record's output block."""
    found = {}
    for corner, figures in re.findall(rf"^{bench} (\w+): (.*)$", read_text(path), re.MULTILINE):
        found[corner] = {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", figures)}
    if not found:
        raise MeasureError(f"{path} holds no figures of {bench}")
    return found


def limits(config):
    """Name, bench and description of every row of a configuration and the files it includes."""
    try:
        settings = cputime.load(config)
    except cputime.PlanError as error:
        raise MeasureError(str(error)) from None
    return {spec["name"]: {"bench": spec["figure"].split(".")[0], "about": spec.get("about", spec["name"])}
            for spec in settings.get("spec", [])}


# ------------------------------------------------------------------------------
# Reading the design files
# ------------------------------------------------------------------------------

def spice_ports(path, cell):
    text = re.sub(r"\n\+", " ", read_text(path))
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if match is None:
        raise MeasureError(f"{path} defines no subcircuit {cell}")
    return match.group(1).split()


def logic_ports(path):
    """Direction, width and name of each port of a SystemVerilog module header, with its parameters."""
    text = read_text(path)
    ports = re.findall(r"^\s*(input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", text, re.MULTILINE)
    parameters = dict(re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", text))
    if not ports:
        raise MeasureError(f"{path} declares no ports")
    return [(direction, int(high) - int(low) + 1 if high else 1, name) for direction, high, low, name in ports], \
        {name: int(value) for name, value in parameters.items()}


def deck_element(text, name):
    """Fields of one element line of a SPICE deck, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^{name}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if match is None:
        raise MeasureError(f"the deck has no element {name}")
    return match.group(1).split()


def deck_parameter(text, name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if match is None:
        raise MeasureError(f"the deck has no parameter {name}")
    return spice_number(match.group(1))


def spice_number(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", word.strip().lower())
    if match is None:
        raise MeasureError(f"'{word}' is not a SPICE number")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


# ------------------------------------------------------------------------------
# Calibration time
# ------------------------------------------------------------------------------

def calibration_cycles(avg, wait):
    """Rising clock edges from the release of rst_n to done.

    Two edges pass the reset synchroniser, WAIT more the settling count, and
    one launches the first conversion. Each of the six comparisons then takes
    its pairs, the spare conversion and the decision, whose edge also launches
    the next comparison.
    """
    if avg < 0 or avg > 15 or avg != int(avg):
        raise MeasureError(f"avg is a 4-bit count, not {avg}")
    pairs = 2 ** min(int(avg), PAIRS_MAX_SHIFT)
    return SYNC_EDGES + wait + 1 + SEARCH_BITS * (2 * pairs + 1)


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def crossover(frequency, gain_db, phase_deg, start=1e3):
    """Unity-gain frequency and phase margin from the first fall through 0 dB at or above start."""
    frequency, gain_db, phase_deg = (np.asarray(array, dtype=float) for array in (frequency, gain_db, phase_deg))
    if not (frequency.shape == gain_db.shape == phase_deg.shape) or frequency.size < 2:
        raise MeasureError("frequency, gain and phase need equal lengths of two or more")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(gain_db)) or not np.all(np.isfinite(phase_deg)):
        raise MeasureError("frequency must rise and gain and phase be finite")
    index = np.flatnonzero((gain_db[:-1] >= 0) & (gain_db[1:] < 0) & (frequency[1:] >= start))
    if not index.size:
        raise MeasureError("the loop gain never falls through 0 dB")
    low = index[0]
    fraction = gain_db[low] / (gain_db[low] - gain_db[low + 1])
    log_f = np.log10(frequency[low]) + fraction * (np.log10(frequency[low + 1]) - np.log10(frequency[low]))
    phase = phase_deg[low] + fraction * (phase_deg[low + 1] - phase_deg[low])
    return 10 ** log_f, 180 + phase


# ------------------------------------------------------------------------------
# Runs behind the plots
# ------------------------------------------------------------------------------

def find_run(bench, filename, folders, corner="tt"):
    """The first run folder that holds the bench's data file at the corner."""
    for folder in folders:
        path = Path(folder) / "spec" / bench / corner / filename
        if path.is_file():
            return Path(folder), path
    places = ", ".join(str(Path(folder) / "spec" / bench / corner) for folder in folders)
    raise MeasureError(f"no {filename} in {places}: run make datasheet, which simulates what is missing")


def netlists(bench_folder, cells):
    """Cells extracted and cells on their schematics, from the title lines of the run's cells.spice."""
    extracted, schematic = [], []
    for line in read_text(Path(bench_folder) / "cells.spice").splitlines():
        match = re.fullmatch(r"\* (\w+)(, extracted.*)?", line.strip())
        if match and match.group(1) in cells:
            (extracted if match.group(2) else schematic).append(match.group(1))
    if not extracted and not schematic:
        raise MeasureError(f"{bench_folder}/cells.spice names no cells")
    return extracted, schematic


def provenance(run_folder, data_path, cells):
    extracted, schematic = netlists(data_path.parent, cells)
    parts = ([f"{', '.join(extracted)} extracted from layout"] if extracted else []) + \
        ([f"{', '.join(schematic)} on schematics"] if schematic else [])
    return ", ".join(parts), describe(run_folder)


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def new_figure(rows=1):
    figure = Figure(figsize=FIGURE_SIZE if rows == 1 else (6.4, 4.8))
    FigureCanvasAgg(figure)
    return figure, np.atleast_1d(figure.subplots(rows, 1, sharex=rows > 1))


def save(figure, path, note):
    lines = textwrap.wrap(note, 118)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, color="0.3")
    figure.tight_layout(rect=(0, 0.015 + 0.025 * len(lines), 1, 1))
    figure.savefig(path, dpi=FIGURE_DPI)
    return Path(path)


def plot_residue(data_path, png, start, vdd, note):
    data = read_columns(data_path, ramp.COLUMNS)
    vin, decision, residue, window = ramp.conversions(data, start, 64, vdd)
    vr = ramp.reference(data, window)
    code = ramp.trim_code(data, window[0], vdd)
    gain = ramp.gain_error_pct(vin, decision, residue)
    peak = ramp.residue_error(vin, decision, residue, vr) * 1e3

    figure, (axes,) = new_figure()
    thresholds = np.array([-5, -3, -1, 1, 3, 5]) * vr / 8
    edges = np.concatenate(([-vr], thresholds, [vr]))
    for level, (low, high) in enumerate(zip(edges[:-1], edges[1:]), -3):
        axes.axvspan(low, high, color="0.93" if level % 2 else "white", lw=0)
        line = np.array([low, high])
        axes.plot(line, ramp.GAIN * line - level * vr, color="0.6", lw=0.8)
        axes.text((low + high) / 2, 0.9 * vr, f"D = {level:+d}" if level else "D = 0", ha="center", fontsize=7)
    axes.plot(vin, residue, ".", color="C0", ms=4)
    axes.set(xlim=(-vr, vr), ylim=(-1.05 * vr, 1.05 * vr), xlabel="differential input (V)", ylabel="residue (V)")
    axes.set_title(f"trim code {code}, gain error {gain:+.3f} %, peak residue error {peak:.2f} mV", fontsize=9)
    return save(figure, png, note)


def plot_trim(data_path, png, note):
    data = read_columns(data_path, ("frequency", "code", "gain"))
    figures = trim.trim_figures(data["code"], data["gain"])
    order = np.argsort(data["code"])
    codes, gains = data["code"][order], data["gain"][order]
    untrimmed = math.sqrt(gains[31] * gains[32])

    figure, (axes,) = new_figure()
    axes.plot(codes, (gains / untrimmed - 1) * 100, ".-", color="C0", ms=4, lw=0.8)
    axes.axhline(0, color="0.6", lw=0.8)
    axes.set(xlim=(0, 63), xlabel="trim code", ylabel="gain against untrimmed (%)")
    axes.set_title(f"step {figures['step_min_pct']:.4f} to {figures['step_max_pct']:.4f} %, "
                   f"range +{figures['range_up_pct']:.2f} / -{figures['range_down_pct']:.2f} %", fontsize=9)
    return save(figure, png, note)


def plot_loop(data_path, png, note):
    data = read_columns(data_path, ("frequency", "gain_db", "phase_deg"))
    ugf, margin = crossover(data["frequency"], data["gain_db"], data["phase_deg"])

    figure, (gain_axes, phase_axes) = new_figure(2)
    gain_axes.semilogx(data["frequency"], data["gain_db"], color="C0")
    phase_axes.semilogx(data["frequency"], data["phase_deg"], color="C1")
    for axes in (gain_axes, phase_axes):
        axes.axvline(ugf, color="0.6", lw=0.8, ls="--")
        axes.grid(True, which="major", color="0.9")
    gain_axes.axhline(0, color="0.6", lw=0.8)
    phase_axes.axhline(-180, color="0.6", lw=0.8)
    gain_axes.set(ylabel="loop gain (dB)")
    phase_axes.set(ylabel="phase (deg)", xlabel="frequency (Hz)", ylim=(-200, 10))
    gain_axes.set_title(f"unity gain {ugf / 1e6:.1f} MHz, phase margin {margin:.1f} deg", fontsize=9)
    return save(figure, png, note)


def plot_settle(data_path, log_path, png, note):
    data = read_columns(data_path, ("time", "vdiff", "phi2"))
    rise = logged_value(log_path, "rise_held")
    sample = rise + logged_value(log_path, "phi2_width_ns") * 1e-9
    final = logged_value(log_path, "residue_final")
    error = logged_value(log_path, "error_mv")
    time = data["time"] * 1e9

    figure, (wave_axes, error_axes) = new_figure(2)
    wave_axes.plot(time, data["vdiff"], color="C0", label="VOUTP - VOUTN")
    wave_axes.plot(time, data["phi2"], color="0.6", lw=0.8, label="phi2")
    wave_axes.legend(fontsize=7, loc="upper left")
    wave_axes.set(ylabel="V")
    error_axes.plot(time, (data["vdiff"] - final) * 1e3, color="C0")
    error_axes.axhspan(-0.5, 0.5, color="C2", alpha=0.15, lw=0)
    error_axes.axvline(sample * 1e9, color="C3", lw=0.8, ls="--")
    error_axes.set(ylim=(-2, 2), xlim=((rise - 60e-9) * 1e9, (sample + 60e-9) * 1e9), xlabel="time (ns)", ylabel="error (mV)")
    wave_axes.set_title(f"0.4 V step, error {error:.4f} mV at the sample instant (dashed), "
                        f"limit band +-0.5 mV", fontsize=9)
    return save(figure, png, note)


def plot_spectrum(path, png, note):
    frequency, power = read_spectrum(path)

    figure, (axes,) = new_figure()
    axes.plot(frequency / 1e6, power, color="C0", lw=0.7)
    axes.set(xlim=(0, frequency[-1] / 1e6), ylim=(min(-140, power.min() - 5), 5),
             xlabel="frequency (MHz)", ylabel="power (dBFS)")
    axes.grid(True, color="0.9")
    axes.set_title(f"{len(frequency)} bins, largest {power.max():.1f} dBFS at {frequency[np.argmax(power)] / 1e6:.3f} MHz",
                   fontsize=9)
    return save(figure, png, note)


# ------------------------------------------------------------------------------
# Markdown
# ------------------------------------------------------------------------------

def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def number(value):
    return f"{value:.4g}"


def figure_block(index, png, title, origin, run):
    return f"![Figure {index}]({png.name})\n\n*Figure {index}. {title} Netlist: {origin}. Run: {run}.*"


# ------------------------------------------------------------------------------
# Sections
# ------------------------------------------------------------------------------

def section_description():
    return """## 1 Description

Nouvra is the first stage of a column-shared 10-bit, 10 MS/s pipeline ADC for an image-sensor readout, on SKY130 at 1.8 V. It samples a 1.6 V differential input, resolves it to seven levels with six StrongARM comparators, and amplifies the residue by four in a flip-around MDAC around a folded-cascode amplifier with switched-capacitor common-mode feedback. The feedback capacitance carries a 6-bit binary trim that joins the summing node through a two-unit bridge capacitor, so that each code moves the gain by less than 0.1 % over a range of more than 3 %.

At start-up, with the input held at VR/8, the calibration logic forces two adjacent sub-DAC codes, reads the step of the residue through the 14-bit back-end and sets the trim by a successive-approximation search. The stage is the SPICE cell `stage1` (cells/stage1.spice) and the logic is the SystemVerilog module `cal_logic` (rtl/cal_logic.sv), which sits outside the cell."""


STAGE_PINS = {
    "VINP": ("in", "0.5 to 1.3 V", "Positive input, tracked while CLK is high, sampled as phi1e falls"),
    "VINN": ("in", "0.5 to 1.3 V", "Negative input, 1.6 V differential full scale about VCM"),
    "VREFP": ("in", "1.3 V", "Upper reference of the ladder and sub-DAC"),
    "VREFN": ("in", "0.5 V", "Lower reference, VR = VREFP - VREFN = 0.8 V"),
    "VCM": ("in", "0.9 V", "Input common mode and reference midpoint"),
    "IBIAS": ("in", "10 uA", "Bias current, sunk by the stage"),
    "CLK": ("in", "0 / VDD", "Conversion clock, high is track (phi1), low is amplify (phi2)"),
    "PD": ("in", "0 / VDD", "Power-down, high: bias, IBIAS path and ladder open, phases held in track, LATCH low"),
    "TRIM": ("in", "0 / VDD", "Feedback trim code, MSB first, 32 untrimmed, latched while CLK is high"),
    "FORCE": ("in", "0 / VDD", "High: the sub-DAC takes FCODE instead of T, latched as TRIM"),
    "FCODE": ("in", "0 / VDD", "Forced sub-DAC word, thermometer coded as T"),
    "T": ("out", "0 / VDD", "Comparator word, thermometer, T5 at +5VR/8, D = sum(T) - 3, changes after CLK falls"),
    "VOUTP": ("out", "VCMO +- 0.4 V", "Positive residue, amplified while CLK is low. The next stage must end its sample by the rise of CLK, because the residue moves as phi2 falls"),
    "VOUTN": ("out", "VCMO +- 0.4 V", "Negative residue, common mode VCMO up to 50 mV below VCM"),
    "VDD": ("supply", "1.7 to 1.9 V", "Supply"),
    "VSS": ("supply", "0 V", "Ground"),
}

LOGIC_PINS = {
    "clk": ("in", "Stage clock CLK. Outputs change on its rising edge, code is taken on its falling edge"),
    "rst_n": ("in", "Asynchronous reset, active low, released through a two-stage synchroniser"),
    "avg": ("in", "Each comparison averages 2^avg pairs, counts above 8 act as 8. Taken as the search starts"),
    "code": ("in", "Back-end word over +-(VREFP - VREFN) at the stage's own pins, 8192 at zero residue"),
    "trim": ("out", "To TRIM. 32 in reset, the calibrated code once done is high"),
    "force_dac": ("out", "To FORCE. High during the search"),
    "fcode": ("out", "To FCODE. 000111 (D = 0) and 001111 (D = +1) during the search"),
    "done": ("out", "High once the search has ended, until the next reset"),
    "pd": ("in", "Stage power-down PD, taken at the rising edge. The state holds while it is high, and a search not yet done restarts after its fall with the full settling wait"),
    "err": ("out", "Rises with done when a word of the search lay at 0 or 16383 or the search ended at code 0 or 63. TRIM then returns to 32"),
}


def bus_rows(ports):
    """Ports grouped into buses where consecutive names share a stem and count down."""
    groups = []
    for position, port in enumerate(ports, 1):
        stem, index = re.fullmatch(r"(.*?)(\d*)", port).groups()
        last = groups[-1] if groups else None
        if last and index and last["stem"] == stem and last["low"] == int(index) + 1:
            last["low"], last["last"] = int(index), position
        else:
            groups.append({"stem": stem if index else port, "high": int(index) if index else None,
                           "low": int(index) if index else None, "first": position, "last": position})
    return groups


def section_pins(stage_path, logic_path):
    rows = []
    for group in bus_rows(spice_ports(stage_path, "stage1")):
        if group["stem"] not in STAGE_PINS:
            raise MeasureError(f"{stage_path}: port {group['stem']} has no description in the datasheet")
        name = group["stem"] if group["high"] is None else f"{group['stem']}[{group['high']}:{group['low']}]"
        positions = str(group["first"]) if group["first"] == group["last"] else f"{group['first']} to {group['last']}"
        rows.append((positions, name, *STAGE_PINS[group["stem"]]))
    ports, parameters = logic_ports(logic_path)
    logic_rows = []
    for direction, width, name in ports:
        if name not in LOGIC_PINS or LOGIC_PINS[name][0] != direction.replace("put", ""):
            raise MeasureError(f"{logic_path}: port {name} ({direction}) has no matching description in the datasheet")
        logic_rows.append((name if width == 1 else f"{name}[{width - 1}:0]", direction.replace("put", ""), LOGIC_PINS[name][1]))
    if "WAIT" not in parameters:
        raise MeasureError(f"{logic_path} has no parameter WAIT")
    return f"""## 2 Pins

The subcircuit `stage1` has the ports below, in the order of its `.subckt` line. Buses are listed MSB first. Digital levels are those of VDD.

{markdown_table(("Position", "Pin", "Direction", "Level", "Function"), rows)}

The module `cal_logic` has the ports below and one parameter, WAIT = {parameters['WAIT']}, the settling wait in clock cycles. Its outputs drive the stage pins of the same name.

{markdown_table(("Port", "Direction", "Function"), logic_rows)}"""


def section_conditions(deck_path):
    deck = read_text(deck_path)
    ohms = {name: spice_number(deck_element(deck, name)[2]) for name in ("RVDD", "RREFP", "RREFN", "RVCM", "RCLK", "RINP")}
    pulse = re.search(r"PULSE\(([^)]*)\)", " ".join(deck_element(deck, "VCLK")), re.IGNORECASE)
    if pulse is None:
        raise MeasureError(f"{deck_path}: VCLK is not a PULSE source")
    edge = spice_number(pulse.group(1).split()[3]) * 1e9
    period = deck_parameter(deck, "period")
    rows = [
        ("Supply VDD", "1.8 V, 1.7 to 1.9 V", f"{ohms['RVDD']:g} ohm"),
        ("Temperature", "-20 to 85 C", ""),
        ("VREFP", "1.3 V", f"{ohms['RREFP']:g} ohm"),
        ("VREFN", "0.5 V", f"{ohms['RREFN']:g} ohm"),
        ("VCM", "0.9 V", f"{ohms['RVCM']:g} ohm"),
        ("IBIAS", "10 uA into the pin", "current source from VDD"),
        ("CLK", f"{1 / period / 1e6:g} MHz, 50 % duty, {edge:g} ns edges, high is track", f"{ohms['RCLK']:g} ohm"),
        ("Input VINP, VINN", "1.6 V differential full scale, common mode 0.9 V", f"{ohms['RINP']:g} ohm a side"),
        ("Load on VOUTP, VOUTN", "0.3 pF MIM a side through a CMOS switch on phi2, as a load. The residue is read at the rise of CLK", ""),
    ]
    return f"""## 3 Operating conditions

The stage is specified under the conditions below. The source impedances are those of the whole-stage testbench ({deck_path}), which the calibration, ramp and power rows of section 6 use. The four corners are tt (1.8 V, 27 C), ss_cold (1.7 V, -20 C) and ss_hot (1.7 V, 85 C) with high passives, and ff_cold (1.9 V, -20 C) with low passives.

{markdown_table(("Quantity", "Value", "Source in the testbench"), rows)}"""


def section_start_up(deck_path, logic_path, values):
    deck = read_text(deck_path)
    rise, release = deck_parameter(deck, "rise") * 1e6, deck_parameter(deck, "release") * 1e6
    _, parameters = logic_ports(logic_path)
    wait = parameters["WAIT"]
    start = [row for row in values if row["row"] == "startup" and row["where"] in CORNERS]
    if not start:
        raise MeasureError("the stage1 values hold no startup row at a corner")
    worst = max(start, key=lambda row: row["value"])
    rows = []
    for avg in range(PAIRS_MAX_SHIFT + 1):
        cycles = calibration_cycles(avg, wait)
        rows.append((avg, 2 ** avg, cycles, f"{cycles / CLOCK * 1e6:.1f}"))
    first = SYNC_EDGES + wait + 1
    return f"""## 4 Power-up, reset and calibration

The supply, references, VCM and IBIAS can come up together. The whole-stage testbench ramps them from zero over {rise:g} us with CLK running, holds rst_n low until {release:g} us and releases it then, {release - rise:g} us after the supply is valid. The amplifier's own start-up testbench ramps the supply over 0.5 us, and its output common mode is within 10 mV of VCMO {worst['value']:.2f} us after the start of the ramp at worst ({worst['where']}). rst_n must therefore be held low until VDD, the references and IBIAS are at their final values, with CLK running at 10 MHz from the release. Slower supply ramps and other clock rates have not been simulated.

After the release, {SYNC_EDGES} rising edges of CLK pass the reset synchroniser and WAIT = {wait} more let the stage settle, so the first forced conversion starts at edge {first}, {first / CLOCK * 1e6:.1f} us after the release. This wait covers the start-up above. The input must then be held at VR/8 (VINP 0.95 V, VINN 0.85 V) until done rises. The back-end must present the word of each residue, steady, at the falling edge of CLK that ends the next high phase. The back-end must take its span from the stage's VREFP and VREFN pins, because the ladder current lowers it there below that of the sources. The testbench samples VOUTP - VOUTN at the rise of CLK and holds it through that high phase. avg must be steady from the release of rst_n until the search starts.

Each of the six comparisons of the search takes 2^AVG pairs of conversions, one spare conversion and one decision cycle. The number of rising CLK edges from the release of rst_n to done is 2 + WAIT + 1 + 6 (2 x 2^AVG + 1), as the following table gives at 10 MHz. The logic testbench tb_cal_search checks done at this edge for AVG = 0, 4, 8, 12 and 15. The transistor testbench runs AVG = 0.

{markdown_table(("AVG", "Pairs", "CLK edges", "Time (us)"), rows)}

When done rises, FORCE falls and TRIM keeps the calibrated code, and the stage converts its input. A low rst_n restarts the search from code 32. The calibrated code holds the gain within 0.1 % at the temperature and supply at which the search ran. After either moves, the search must be run again."""


INPUT_ROWS = ("column_step", "track_lag", "decision_aperture", "kickback", "overrange_recovery")


def where_corner(where):
    """Corner of a values.csv place: "tt", "tt, sigma of 30 samples" or "tt ibias=5e-06"."""
    return where.split(",")[0].split()[0] if where.strip() else ""


def corner_values(values, name):
    """Value of a row at each of the four corners, which must all be there."""
    found = {where_corner(row["where"]): row["value"] for row in values
             if row["row"] == name and where_corner(row["where"]) in CORNERS}
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise MeasureError(f"the stage1 values hold no {name} row at {', '.join(missing)}")
    return [found[corner] for corner in CORNERS]


def section_input(values, values_path):
    columns = [corner_values(values, name) for name in INPUT_ROWS]
    rows = []
    for index, corner in enumerate(CORNERS):
        step, lag, aperture, kick, recovery = (column[index] for column in columns)
        rows.append((corner, f"{step:.3g}", f"{lag:.2f}", f"{1e3 / (2 * math.pi * lag):.0f}", f"{aperture:.2g}",
                     f"{kick:.2g}", f"{recovery:.2f}"))
    lags = dict(zip(CORNERS, columns[1]))
    slowest = max(lags, key=lags.get)
    slope = LSB * 1e3 / lags[slowest]
    return f"""## 5 Input sampling

The sampling capacitors track the input through the bottom-plate switches and the summing-node switch while CLK is high, and the sample is taken as phi1e falls, ahead of phi1. Each comparator samples its input and its two taps at the same instant on 25-unit capacitors behind a copy of that track network scaled to them, so both paths lag the input alike. The comparators decide on the held levels once LATCH rises after phi1 falls, and their kickback stays on their own hold capacitors.

The input_step testbench presents a new column level at every conversion, switched within the first nanosecond of the high phase through 50 ohm a side. It takes full-scale steps both ways, two inputs moving at 21 mV/ns through the sample (one through mid-scale, one through the +0.3 V threshold), and three conversions each at +1.0 V and -1.0 V differential (125 % of full scale). The following table gives its rows at each corner from the sign-off values ({values_path}). The step error is the worst sampled input after a step, and the tracking lag is the delay of the sample behind the moving input at mid-scale, with the bandwidth 1/(2 pi lag) of a single pole. The aperture error is the difference between a comparator's held input and the MDAC's sample for the moving inputs, counted for comparators within 100 mV of their threshold. The kickback is the move of a comparator's held input before its latch regenerates, counted for comparators within 25 mV of their threshold. The recovery error is that of the first in-range conversion after each overrange block, reconstructed as (D VR + residue)/4.

{markdown_table(("Corner", "Step error (mV)", "Tracking lag (ns)", "Input bandwidth (MHz)", "Aperture error (mV)", "Kickback (mV)", "Recovery error (LSB)"), rows)}

The input source must present each new level within the first nanosecond of the high phase of CLK, through no more than 50 ohm a side, as the testbench does. An input that is still moving at the fall of phi1e is sampled as it was one tracking lag earlier, so its slope at that instant must stay below {slope:.2f} mV/ns to keep the error within one 10-bit LSB ({LSB * 1e3:.2f} mV) at {slowest}. The comparators see the same lag, so a moving input costs the redundancy only the aperture error."""


MODE_ROWS = ("power_down_supply", "power_down_bias_on", "power_down_reference", "wake_up", "trim_kept")
HALF_RATE_ROWS = ("settle_half_rate", "phase_margin_half_rate", "cm_phase_margin_half_rate")


def tt_value(values, name):
    """Value and unit of a row at tt, or None where the run measured none."""
    found = [row for row in values if row["row"] == name and where_corner(row["where"]) == "tt"
             and row["value"] is not None]
    return (found[0]["value"], found[0]["unit"]) if found else None


def calibration_window(vr, back_end, residue):
    """Calibration inputs for which both forced residues, 4 Vin and 4 Vin - VR, lie within the ranges."""
    span = min(back_end, residue)
    return (vr - span) / 4, span / 4


def section_modes(values, values_path, rows_by_name, half_rate_record):
    down = [(rows_by_name[name]["about"], *(number(value) for value in corner_values(values, name)))
            for name in MODE_ROWS]
    half = [(rows_by_name[name]["about"], *(number(value) for value in corner_values(values, name)))
            for name in HALF_RATE_ROWS]
    power = tt_value(values, "power_half_rate")
    if power is None:
        raise MeasureError("the stage1 values hold no power_half_rate row at tt")
    gain = tt_value(values, "gain_error_half_rate")
    if gain is None:
        model = "The gain error at half rate from the model was not measured in the run that these values come from."
    else:
        model = (f"The gain error at the model's calibrated code is {number(gain[0])} {gain[1]} at tt, from the model "
                 "fed by the block testbenches run at half rate.")
    low, high = calibration_window(0.8, 0.8, 0.8)
    if half_rate_record.exists():
        stage = f"The whole stage at half rate, calibration and ramp on transistors at tt, is recorded outside CI in {half_rate_record} (make half-rate)."
    else:
        stage = f"The whole stage at half rate has not been run on transistors: {half_rate_record} is missing."
    return f"""## 9 Modes

### 9.1 Power-down

PD high opens the IBIAS path inside the amplifier, cuts its bias with every gate parked at a rail, opens the ladder at both ends and holds it at VCM, and holds the clock generator in track with LATCH low. The trim latches stay transparent and keep the code that the logic holds, and cal_logic holds its state while its pd input is high. The power_down testbench converts a constant input at trim code 32, enters power-down with the chip's bias generator switched off by the same PD, wakes up, and enters power-down again with the bias generator left on, so its output rises to its compliance at the IBIAS pin. Each current is the average over the second microsecond of a power-down. The wake-up is the number of conversions from the fall of PD to the first residue within 0.5 mV of the steady one. The following table gives its rows ({values_path}).

{markdown_table(("Row", *CORNERS), down)}

### 9.2 Half rate

With IBIAS at 5 uA and a 200 ns clock every current of the amplifier halves. The following rows were simulated at those values at every corner, the loop rows at 5 uA alone since that testbench has no clock.

{markdown_table(("Row", *CORNERS), half)}

The power at half rate is {number(power[0])} {power[1]} at tt (power_down testbench at 5 uA and 200 ns). {model} {stage} IBIAS of 5 and 10 uA and clock periods of 100 and 200 ns are the only values simulated.

### 9.3 Overrange and calibration input

An input beyond full scale saturates the residue, which compresses towards the amplifier's swing rather than clipping hard. The first in-range conversion after three at 125 % of full scale reconstructs within the recovery error of section 5.

The search forces D = 0 and D = +1, whose residues are 4 Vin and 4 Vin - VR. Both must lie within the back-end's range of +-VR and the residue's range of +-0.8 V, so the search is valid for a calibration input from {low * 1e3:.0f} mV to {high * 1e3:.0f} mV differential, VR/8 at its centre. Outside it a word reaches a rail of the back-end, or the step compresses until the search runs to code 0 or 63, and err rises with done while TRIM returns to 32. A whole-stage run with the input at 0.35 V during calibration is recorded outside CI in doc/runs/cal_error.md (make cal-error)."""


def row_names(table, rows_by_about, path):
    names = []
    for row in table:
        if row["Row"] not in rows_by_about:
            raise MeasureError(f"{path}: the row '{row['Row']}' is not a row of the configuration")
        names.append(rows_by_about[row["Row"]])
    return names


def netlist_of(rows_by_name, name):
    return NETLIST.get(rows_by_name[name]["bench"], EXTRACTED)


def corner_rows(values, names, rows_by_name):
    """Value at each corner of every row that ran at all four, with the statistic of a sample set."""
    found = {}
    for row in values:
        corner, _, statistic = (part.strip() for part in row["where"].partition(","))
        if corner in CORNERS:
            found.setdefault((row["row"], statistic), {})[corner] = row
    rows = []
    for (name, statistic), corners in found.items():
        if name in names and set(corners) == set(CORNERS):
            label = rows_by_name[name]["about"] + (f" ({statistic})" if statistic else "")
            rows.append((label, *(number(corners[corner]["value"]) for corner in CORNERS),
                         corners["tt"]["unit"], netlist_of(rows_by_name, name)))
    return rows


def section_results(table_path, values_path, rows_by_name):
    line, table = read_table(table_path)
    values_line, values = read_values(values_path)
    if values_line != line:
        raise MeasureError(f"{table_path} and {values_path} name different runs")
    rows_by_about = {row["about"]: name for name, row in rows_by_name.items()}
    names = row_names(table, rows_by_about, table_path)
    results = [(row["Row"], row["Limit"], row["Worst"], row["Unit"], row["Where"], netlist_of(rows_by_name, name),
                row["Status"].replace(" on the schematic", "")) for row, name in zip(table, names)]
    per_corner = corner_rows(values, names, rows_by_name)
    if per_corner:
        corner_text = f"""The rows that ran at all four corners have the values below.

{markdown_table(("Row", *CORNERS, "Unit", "Netlist"), per_corner)}

*Source: {values_path}, from the same run.*"""
    else:
        corner_text = f"No row of this run ran at all four corners ({values_path})."
    if "not a sign-off" in line:
        corner_text = ("This run is not a sign-off. `signoff sim` judges every row at each corner that it runs, "
                       "including the rows that the specification states at tt alone and the mismatch rows, which a "
                       "sign-off runs at tt only. Their worst can therefore lie at another corner. " + corner_text)
    return f"""## 6 Performance

The table below gives every row of the stage with its limit from the specification and its worst value. The netlist column says what each row simulated. The amplifier is simulated as extracted from its layout, and the MDAC, comparators, ladder, dac_logic and clock generator on their schematics with estimated wire loads. Because those blocks are not drawn, signoff's status reads "on the schematic" for every row, which is left out here. The noise row is an estimate from .noise, since ngspice has no periodic noise analysis.

{markdown_table(("Row", "Limit", "Worst", "Unit", "Where", "Netlist", "Status"), results)}

*Source: {table_path}. {line}*

{corner_text}"""


def section_amplifier(table_path, layout_png):
    line, table = read_table(table_path)
    if not Path(layout_png).is_file():
        raise MeasureError(f"no {layout_png}: run make layout")
    drawn = subprocess.run(["git", "log", "-1", "--format=%h", "--", str(layout_png)], capture_output=True, text=True)
    committed = f"committed in {drawn.stdout.strip()}" if drawn.stdout.strip() else "not committed"
    rows = [(row["Row"], row["Limit"], row["Worst"], row["Unit"], row["Where"], row["Status"]) for row in table]
    area = "" if any(row["Row"].startswith("Area") for row in table) else \
        " The copy holds no area row, because only `signoff run` measures the layout."
    return f"""## 10 Drawn amplifier

The amplifier, its switched-capacitor CMFB and its bias are one cell, drawn by layout/amp.tcl from the kit's device generators. The input pair is 18 fingers of 5 um in ABBA order about the centre, with a dummy finger at each end. Every port is labelled on a vertical metal 3 trunk at the left. CMFB and CMGATE are the two ends of the wire to the M10 gates and must be joined, as they are in `stage1`.

![Figure 6]({Path(layout_png).name})

*Figure 6. Layout of the amplifier. Netlist: layout. Run: make layout (layout/amp.tcl, rendered by layout/amp_png.py), {committed}.*

The drawn amplifier's own rows are below.{area}

{markdown_table(("Row", "Limit", "Worst", "Unit", "Where", "Status"), rows)}

*Source: {table_path}. {line}*"""


MODEL_ROWS = ("model_agreement", "sndr")


def section_model(table_path, rows_by_name, spectrum_path, record_path, png, skip):
    if skip:
        return """## 8 Stage model

This datasheet was written with NO_MODEL=1, without the record of make model-cal, and gives no figure of the real-number model of the stage."""
    for path, need in ((spectrum_path, "its spectrum"), (record_path, "its record")):
        if not Path(path).is_file():
            raise MeasureError(f"no {path} ({need}): run make model-cal first")
    run = written_line(record_path).rstrip(".")
    plot_spectrum(spectrum_path, png, f"model, tt, 4096-point sine record; {run}")
    line, table = read_table(table_path)
    rows_by_about = {row["about"]: name for name, row in rows_by_name.items()}
    rows = [(row["Row"], row["Limit"], row["Worst"], row["Unit"], row["Status"])
            for row, name in zip(table, row_names(table, rows_by_about, table_path)) if name in MODEL_ROWS]
    return f"""## 8 Stage model

The real-number model of the stage takes its gain, offset, settling and noise from the block testbenches at each corner. Its rows are below.

{markdown_table(("Row", "Limit", "Worst", "Unit", "Status"), rows)}

*Source: {table_path}. {line}*

{figure_block(5, Path(png), "Output spectrum of the model, 4096-point sine record at tt, ideal back-end.", "model", f"{run} ({record_path})")}"""


def section_curves(data_folders, config, out):
    settings = tomllib.loads(read_text(config))
    post = next(bench["post"] for bench in settings["bench"] if bench["name"] == "stage_cal")
    start = float(re.search(r"--start (\S+)", post).group(1))
    cells = settings["library"]["cells"]
    blocks = []

    run, path = find_run("stage_cal", "stage_cal.dat", data_folders)
    origin, name = provenance(run, path, cells)
    png = plot_residue(path, out / "datasheet_residue.png", start, 1.8, f"stage_cal, tt; {origin}; {name}")
    blocks.append(figure_block(1, png, "Residue against input of the 64-point ramp after calibration at tt, "
                                       "with the seven decision regions and the ideal residue (grey).", origin, name))

    run, path = find_run("trim", "trim.dat", data_folders)
    origin, name = provenance(run, path, cells)
    png = plot_trim(path, out / "datasheet_trim.png", f"trim, tt; {origin}; {name}")
    blocks.append(figure_block(2, png, "Hold-phase gain against trim code at tt, relative to the untrimmed gain "
                                       "(geometric mean of codes 31 and 32).", origin, name))

    run, path = find_run("loop", "loop.dat", data_folders)
    origin, name = provenance(run, path, cells)
    png = plot_loop(path, out / "datasheet_loop.png", f"loop, tt; {origin}; {name}")
    blocks.append(figure_block(3, png, "Differential loop gain and phase in the hold phase at tt, trim code 32.",
                               origin, name))

    run, path = find_run("settle", "settle.dat", data_folders)
    origin, name = provenance(run, path, cells)
    png = plot_settle(path, path.parent / "run.log", out / "datasheet_settle.png", f"settle, tt; {origin}; {name}")
    blocks.append(figure_block(4, png, "Residue for a 0.4 V differential step at 10 MS/s at tt, and its error "
                                       "against the final value.", origin, name))

    text = "\n\n".join(blocks)
    return f"""## 7 Typical curves

The curves below are at tt. Each caption names the netlist and the run that made it.

{text}"""


# ------------------------------------------------------------------------------
# Whole datasheet
# ------------------------------------------------------------------------------

def datasheet(args):
    out = Path(args.out)
    record = Path(args.records)
    folders = [Path(folder) for folder in args.data]
    stage_table, stage_values = record / "stage1" / "table.md", record / "stage1" / "values.csv"
    rows_by_name = limits(args.config)
    sections = [
        section_description(),
        section_pins(args.stage, args.logic),
        section_conditions(args.deck),
        section_start_up(args.deck, args.logic, read_values(stage_values)[1]),
        section_input(read_values(stage_values)[1], stage_values),
        section_results(stage_table, stage_values, rows_by_name),
        section_curves(folders, args.config, out),
        section_model(stage_table, rows_by_name, args.spectrum, args.model_record, out / "datasheet_spectrum.png",
                      args.no_model),
        section_modes(read_values(stage_values)[1], stage_values, rows_by_name, Path(args.half_rate)),
        section_amplifier(record / "amp" / "table.md", out / "amp_layout.png"),
    ]
    head = ("# Nouvra first pipeline stage: datasheet\n\n"
            "Written by make datasheet (nouvra/datasheet.py). Generated file: edit the generator, not this file.")
    return head + "\n\n" + "\n\n".join(sections) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nouvra.datasheet")
    parser.add_argument("--out", default="doc", help="folder of datasheet.md and its plots")
    parser.add_argument("--records", default="doc/runs/signoff", help="copies of the sign-off tables, one folder a configuration")
    parser.add_argument("--data", nargs="+", required=True, help="run folders to take the tt waveforms from, first found wins")
    parser.add_argument("--config", default="signoff/stage1.toml")
    parser.add_argument("--stage", default="cells/stage1.spice")
    parser.add_argument("--logic", default="rtl/cal_logic.sv")
    parser.add_argument("--deck", default="benches/stage_cal.sp")
    parser.add_argument("--half-rate", default="doc/runs/half_rate.md")
    parser.add_argument("--spectrum", default="build/model_cal/spectrum.csv")
    parser.add_argument("--model-record", default="doc/runs/model_cal.md")
    parser.add_argument("--no-model", action="store_true", help="write the model section as not built")
    args = parser.parse_args(argv)
    try:
        text = datasheet(args)
    except MeasureError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    (Path(args.out) / "datasheet.md").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
