# ------------------------------------------------------------------------------
# model_cal.py      stage model from block testbenches, against the transistors
# ------------------------------------------------------------------------------

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import model_fit, spectrum
from .noise import input_referred, integrated_rms, logged_value, sampled_ktc
from .ramp import gain_error_pct
from .waveform import MeasureError, read_columns

VR = 0.8                        # V, VREFP - VREFN of every testbench
NOISE_BAND = (1e3, 1e10)        # Hz, the band of the noise row
SETTLE_STEP = 0.2               # V of input, a full-scale 0.8 V residue step
SWING_STEP = 0.4                # V of input, the 1.6 V residue of a 125 % input at D = +3
WAKE_LIMIT = 20                 # conversions, the limit of the wake-up row
WAKE_FIGURE = "wake_cycles"
CAL_PAIRS_LOG2 = 4              # 16 pairs a comparison on the model
SINE_POINTS = 4096
SINE_BIN = 1021
SINE_AMPLITUDE = VR * 10 ** (-0.5 / 20)
RATE = 10e6
SEARCH_STOP_US = 3.5
# Set to 1 by nouvra.model_check, which judges the model's own figures only:
# the testbench then leaves out the search on the whole stage and says so.
MODEL_ONLY = "NOUVRA_MODEL_ONLY"
MODEL_SOURCES = ("rtl/cal_logic.sv", "model/stage_model.sv", "model/backend.sv", "model/tb_model.sv")
PARAMETER_COUNT = 1 + 6 + 64 + 7


# ------------------------------------------------------------------------------
# Decks through the sign-off header and netlist
# ------------------------------------------------------------------------------

def signoff_deck(text, header, netlist, extra=(), replace=()):
    """A testbench deck with the kit, temperature, supply and cells of the corner.

    The deck's own .lib, .include and supply lines give way to signoff's
    header and netlist. Each replacement is (pattern, text, count), and
    must match exactly count times.
    """
    lines = text.splitlines()
    if not lines or lines[0].startswith("."):
        raise MeasureError("a deck must start with its title line")
    body = [line for line in lines[1:]
            if not re.match(r"\s*\.(lib|include)\b", line, re.IGNORECASE)
            and not re.match(r"\s*\.param\s+vdd\s*=", line, re.IGNORECASE)]
    body = "\n".join(body)
    for pattern, replacement, count in replace:
        body, found = re.subn(pattern, replacement, body, flags=re.MULTILINE | re.DOTALL)
        if found != count:
            raise MeasureError(f"'{pattern}' matched {found} times in the deck, expected {count}")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *extra, body]) + "\n"


def bench_text(path):
    """A testbench deck with the files that it includes from its own folder written in.

    Cells and the kit are left to signoff_deck, which puts signoff's in
    their place.
    """
    path = Path(path)
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if not match or (path.parent / match[1]).resolve().parent != path.parent.resolve():
            lines.append(line)
            continue
        try:
            lines += (path.parent / match[1]).read_text().splitlines()
        except OSError as error:
            raise MeasureError(f"{path}: cannot read the included {match[1]}: {error}") from None
    return "\n".join(lines) + "\n"


def subcircuit_text(path):
    """A cell file without its own includes, for a deck that has the leaf cells already."""
    return [line for line in Path(path).read_text().splitlines()
            if not re.match(r"\s*\.include\b", line, re.IGNORECASE)]


class Runner:
    """Runs each simulation in one folder on one thread and keeps its CPU time."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text("set num_threads=1\n")
        self.cpu = {}

    def _run(self, name, command, log):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(self.folder / log, "w") as output:
            status = subprocess.run(command, cwd=self.folder, stdout=output,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[name] = self.cpu.get(name, 0.0) + (after.ru_utime - before.ru_utime
                                                    + after.ru_stime - before.ru_stime)
        text = (self.folder / log).read_text(errors="replace")
        if status != 0:
            raise MeasureError(f"{name}: {command[0]} exited with {status}, see {self.folder / log}")
        return text

    def spice(self, name, text, outputs=()):
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        (self.folder / f"{name}.sp").write_text(text)
        log = self._run(name, ["ngspice", "-b", f"{name}.sp"], f"{name}.log")
        bad = [line for line in log.splitlines()
               if re.search(r"\berror\b|aborted|singular matrix|timestep too small", line, re.IGNORECASE)]
        if bad:
            raise MeasureError(f"{name}: ngspice reported '{bad[0].strip()}', see {self.folder / name}.log")
        return log

    def compile_model(self, root):
        sources = [str(Path(root) / source) for source in MODEL_SOURCES]
        self._run("model", ["iverilog", "-g2012", "-Wall", "-o", "tb_model.vvp", *sources], "model_build.log")

    def model(self, name, params, mode, **options):
        arguments = [f"+params={params}", f"+mode={mode}", f"+out={name}.txt"]
        arguments += [f"+{key}={value}" for key, value in options.items()]
        log = self._run("model", ["vvp", "-n", "tb_model.vvp", *arguments], f"{name}.log")
        if f"END tb_model {mode}" not in log:
            raise MeasureError(f"{name}: the model run did not reach its end, see {self.folder / name}.log")
        return self.folder / f"{name}.txt"


# ------------------------------------------------------------------------------
# Block testbenches
# ------------------------------------------------------------------------------

def trim_gains(runner, root, header, netlist):
    text = signoff_deck((root / "benches/trim.sp").read_text(), header, netlist)
    runner.spice("trim", text, outputs=("trim.dat",))
    data = read_columns(runner.folder / "trim.dat", ("frequency", "code", "gain"))
    return model_fit.gains_by_code(data["code"], data["gain"])


def settle_record(runner, root, header, netlist, name, step):
    text = signoff_deck((root / "benches/settle.sp").read_text(), header, netlist, replace=(
        (r"^\.param vstep=0\.1$", f".param vstep={step}", 1),
    ))
    # The deck always writes settle.dat, so each run keeps its record under its own name.
    runner.spice(name, text, outputs=("settle.dat",))
    data = read_columns(runner.folder / "settle.dat", ("time", "vdiff", "phi2"))
    (runner.folder / "settle.dat").replace(runner.folder / f"{name}_record.dat")
    return data


def settle_parameters(runner, root, header, netlist, vdd):
    data = settle_record(runner, root, header, netlist, "settle", SETTLE_STEP)
    return model_fit.settling(data["time"], data["vdiff"], data["phi2"], vdd)


def residue_clip(runner, root, header, netlist, vdd):
    data = settle_record(runner, root, header, netlist, "swing", SWING_STEP)
    return model_fit.swing(data["time"], data["vdiff"], data["phi2"], vdd, 4 * SWING_STEP)


def wake_conversions(runner, root, header, netlist, deck):
    """Wake-up count of a transistor testbench at this corner, printed as wake_cycles."""
    text = signoff_deck((root / deck).read_text(), header, netlist)
    runner.spice("wake", text)
    value = logged_value(runner.folder / "wake.log", WAKE_FIGURE)
    if value < 0 or value != int(value):
        raise MeasureError(f"{deck} gives {WAKE_FIGURE} = {value}, not a count of conversions")
    return int(value)


def noise_rms(runner, root, header, netlist, temp):
    text = signoff_deck((root / "benches/noise.sp").read_text(), header, netlist)
    runner.spice("noise", text, outputs=("noise.dat",))
    data = read_columns(runner.folder / "noise.dat", ("frequency", "density"))
    output = integrated_rms(data["frequency"], data["density"], *NOISE_BAND)
    ktc = sampled_ktc(logged_value(runner.folder / "noise.log", "csample_pf") * 1e-12, temp)
    return input_referred(output, ktc)[0]


def thresholds(runner, root, header, netlist):
    text = signoff_deck(bench_text(root / "benches/subadc.sp"), header, netlist)
    runner.spice("subadc", text)
    values = [logged_value(runner.folder / "subadc.log", f"threshold{k}_v") for k in range(6)]
    nominal = [(2 * k - 5) * VR / 8 for k in range(6)]
    for value, expected in zip(values, nominal):
        if abs(value - expected) > VR / 8:
            raise MeasureError(f"a comparator trips at {value:.4f} V, beyond the redundancy of {expected:.2f} V")
    return values


def transistor_search(runner, root, header, netlist, vdd):
    """Trim code of the whole stage's own search, run from an operating point.

    stage_cal is taken as it stands, with its supplies, references and bias
    at their final values from the start, the input held at VR/8, reset
    released at 0.1 us and the logic built with a settling wait of 2 cycles
    instead of 32. The run stops when done rises.
    """
    half = vdd / 2
    bits = " + ".join(f"{2 ** k}*(v(trim{k})[last] gt {half})" for k in range(6))
    control = "\n".join([
        ".control",
        "set xtrtol=7",
        "save done err trim5 trim4 trim3 trim2 trim1 trim0",
        f"stop when v(done) > {half}",
        "run",
        "let last = length(time) - 1",
        f"let code = {bits}",
        f"let finished = v(done)[last] gt {half}",
        f"let flagged = v(err)[last] gt {half}",
        "let done_us = time[last] * 1e6",
        'echo "search_trim = $&code"',
        'echo "search_done = $&finished"',
        'echo "search_err = $&flagged"',
        'echo "search_done_us = $&done_us"',
        ".endc",
    ])
    text = signoff_deck((root / "benches/stage_cal.sp").read_text(), header, netlist,
                        extra=subcircuit_text(root / "cells/stage1.spice"), replace=(
        (r"PWL\(0 0 \{rise\} ([^)]*)\)", r"DC \1", 5),
        (r"min\(1, time/rise\) \* ", "", 2),
        (r"^\.param tramp=6u$", ".param tramp=1", 1),
        (r"^\.param release=0\.3u$", ".param release=0.1u", 1),
        (r"\$ROOT/build/cosim/cal_cosim\.so", f"{root}/build/cosim/cal_cosim_short.so", 1),
        (r"^\.tran 0\.5n \{tstop\} 0 5n$", f".tran 0.5n {SEARCH_STOP_US}u 0 5n", 1),
        (r"^\.control$.*^\.endc$", control.replace("\\", "\\\\"), 1),
    ))
    runner.spice("search", text)
    log = runner.folder / "search.log"
    if logged_value(log, "search_done") != 1:
        raise MeasureError(f"the transistor search did not finish within {SEARCH_STOP_US} us")
    return (int(logged_value(log, "search_trim")), int(logged_value(log, "search_err")),
            logged_value(log, "search_done_us"))


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def write_parameters(path, params):
    lines = [f"vr 0 {params['vr']:.9e}"]
    lines += [f"threshold {k} {value:.9e}" for k, value in enumerate(params["threshold"])]
    lines += [f"gain {code} {value:.9e}" for code, value in enumerate(params["gain"])]
    lines += [f"{name} 0 {params[name]:.9e}" for name in ("offset", "tau", "slew", "hold", "noise", "clip")]
    if not isinstance(params["wake"], int) or params["wake"] < 0:
        raise MeasureError(f"wake of {params['wake']} is not a count of conversions")
    lines += [f"wake 0 {params['wake']}"]
    if len(lines) != PARAMETER_COUNT:
        raise MeasureError(f"{len(lines)} model parameters, expected {PARAMETER_COUNT}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path, names):
    rows = Path(path).read_text().splitlines()
    if not rows or rows[0].split() != list(names):
        raise MeasureError(f"{path} does not start with the header {' '.join(names)}")
    table = np.array([[float(word) for word in row.split()] for row in rows[1:] if row.strip()])
    if table.ndim != 2 or table.shape[1] != len(names) or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds no complete table")
    return {name: table[:, index] for index, name in enumerate(names)}


def calibrations(runner, params, pairs_log2, seeds, name):
    """Trim code, error flag and cycles from reset of each seed's calibration."""
    table = read_table(runner.model(name, params, "cal", avg=pairs_log2, seeds=seeds),
                       ("seed", "trim", "err", "cycles"))
    if np.any(table["trim"] < 0):
        raise MeasureError(f"{name}: a calibration on the model did not finish")
    return table["trim"].astype(int), table["err"].astype(int), table["cycles"].astype(int)


def gain_error_by_code(runner, params):
    table = read_table(runner.model("ramp", params, "ramp"), ("trim", "vin", "decision", "residue"))
    return np.array([gain_error_pct(table["vin"][table["trim"] == code],
                                    table["decision"][table["trim"] == code],
                                    table["residue"][table["trim"] == code]) for code in range(64)])


def sine_record(runner, params, trim, seed=1):
    table = read_table(runner.model("sine", params, "sine", trim=trim, points=SINE_POINTS, bin=SINE_BIN,
                                    amplitude=f"{SINE_AMPLITUDE:.9f}", seed=seed),
                       ("vin", "decision", "residue"))
    if table["vin"].size != SINE_POINTS:
        raise MeasureError(f"the sine record holds {table['vin'].size} points, expected {SINE_POINTS}")
    return spectrum.reconstruct(table["decision"], table["residue"], VR)


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

def fit(runner, root, header, netlist, vdd, temp, wake):
    gains = trim_gains(runner, root, header, netlist)
    settle = settle_parameters(runner, root, header, netlist, vdd)
    return {
        "vr": VR,
        "threshold": thresholds(runner, root, header, netlist),
        "gain": gains,
        "offset": settle["offset"],
        "tau": settle["tau"],
        "slew": settle["slew"],
        "hold": settle["hold"],
        "noise": noise_rms(runner, root, header, netlist, temp),
        "clip": residue_clip(runner, root, header, netlist, vdd),
        "wake": wake,
    }


def parameter_lines(params):
    lines = [f"vr_v = {params['vr']:.6g}"]
    lines += [f"threshold{k}_mv = {value * 1e3:.6g}" for k, value in enumerate(params["threshold"])]
    lines += [f"gain_code{code} = {value:.8f}" for code, value in enumerate(params["gain"])]
    lines += [f"offset_mv = {params['offset'] * 1e3:.6g}", f"tau_ns = {params['tau']:.6g}",
              f"slew_v_per_us = {params['slew'] * 1e3:.6g}", f"hold_ns = {params['hold']:.6g}",
              f"noise_uv = {params['noise'] * 1e6:.6g}", f"clip_v = {params['clip']:.6g}",
              f"wake_conversions = {params['wake']}"]
    return lines


def signoff_environment():
    """Runner, header, netlist, supply and temperature of a command bench run by signoff."""
    environment = {name: os.environ.get(name) for name in
                   ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")}
    missing = [name for name, value in environment.items() if not value]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set; run through signoff")
    return (Runner(environment["SIGNOFF_DIR"]), environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
            float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"]))


def bench(args):
    """The model_cal testbench of one corner, run by signoff."""
    root = Path.cwd()
    runner, header, netlist, vdd, temp = signoff_environment()

    if args.wake_deck:
        wake, wake_source = wake_conversions(runner, root, header, netlist, args.wake_deck), args.wake_deck
    elif args.wake is not None:
        wake, wake_source = args.wake, "--wake"
    else:
        wake, wake_source = WAKE_LIMIT, "the limit of the wake-up row, no wake-up testbench given"

    params = fit(runner, root, header, netlist, vdd, temp, wake)
    write_parameters(runner.folder / "stage_params.txt", params)
    runner.compile_model(root)
    trims, flags, _ = calibrations(runner, "stage_params.txt", CAL_PAIRS_LOG2, 1, "calibration")
    model_trim, model_err = trims[0], flags[0]
    errors = gain_error_by_code(runner, "stage_params.txt")
    record = sine_record(runner, "stage_params.txt", model_trim)
    sndr = spectrum.sndr_db(record, SINE_BIN)
    model_only = os.environ.get(MODEL_ONLY) == "1"
    if not model_only:
        transistor_trim, search_err, done_us = transistor_search(runner, root, header, netlist, vdd)

    for line in parameter_lines(params):
        print(line)
    print(f"# wake_conversions from {wake_source}")
    print(f"model_trim = {model_trim}")
    print(f"model_err = {model_err}")
    print(f"model_gain_error_pct = {errors[model_trim]:.5f}")
    print(f"sndr_db = {sndr:.4f}")
    if model_only:
        print(f"# {MODEL_ONLY}=1: the search on the whole stage was not run, so there is no "
              f"transistor_trim and no code_diff")
    else:
        print(f"transistor_trim = {transistor_trim}")
        print(f"search_err = {search_err}")
        print(f"search_done_us = {done_us:.4g}")
        print(f"code_diff = {abs(model_trim - transistor_trim)}")
    for name, seconds in runner.cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    return 0


def record(args):
    """Long records on the model from the parameters of one model_cal run."""
    root = Path.cwd()
    runner = Runner(args.out)
    params = Path(args.params).resolve()
    if not params.is_file():
        raise MeasureError(f"no parameter file {params}; run the model_cal testbench first")
    runner.compile_model(root)

    errors = gain_error_by_code(runner, params)
    print(f"Parameters: {args.params}")
    for pairs_log2 in args.pairs_log2:
        trims, flags, cycles = calibrations(runner, params, pairs_log2, args.seeds, f"calibration_avg{pairs_log2}")
        chosen = errors[trims]
        codes, counts = np.unique(trims, return_counts=True)
        print(f"AVG = {pairs_log2} ({2 ** pairs_log2} pairs), {args.seeds} noise seeds, "
              f"{cycles[0]} cycles from reset ({cycles[0] / RATE * 1e6:.1f} us):")
        print("  trim codes " + ", ".join(f"{code} ({count})" for code, count in zip(codes, counts)))
        print(f"  error flag raised in {np.count_nonzero(flags)} of {args.seeds}")
        print(f"  calibrated gain error mean {chosen.mean():+.4f} %, sigma {chosen.std(ddof=1):.4f} %, "
              f"from {chosen.min():+.4f} to {chosen.max():+.4f} %, "
              f"{np.count_nonzero(np.abs(chosen) > 0.1)} of {args.seeds} beyond 0.1 %")

    trim = calibrations(runner, params, 4, 1, "calibration_sine")[0][0]
    output = sine_record(runner, params, trim)
    frequency, power = spectrum.spectrum_dbfs(output, VR, RATE)
    with open(runner.folder / "spectrum.csv", "w") as table:
        table.write("frequency_hz,power_dbfs\n")
        table.writelines(f"{f:.6g},{p:.4f}\n" for f, p in zip(frequency, power))
    print(f"Sine record: {SINE_POINTS} conversions at trim code {trim}, input bin {SINE_BIN} "
          f"({SINE_BIN * RATE / SINE_POINTS / 1e6:.4f} MHz), {SINE_AMPLITUDE:.4f} V peak, "
          f"ideal 10-bit back-end")
    print(f"  sndr_db = {spectrum.sndr_db(output, SINE_BIN):.2f}")
    print(f"  spectrum in {runner.folder / 'spectrum.csv'}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nouvra.model_cal")
    commands = parser.add_subparsers(dest="command", required=True)
    one_corner = commands.add_parser("bench", help="block testbenches, model and transistor search at one corner")
    wake = one_corner.add_mutually_exclusive_group()
    wake.add_argument("--wake", type=int, help=f"conversions after PD falls that are not valid "
                                               f"(default {WAKE_LIMIT}, the limit of the wake-up row)")
    wake.add_argument("--wake-deck", help=f"wake-up testbench run at the corner, which prints {WAKE_FIGURE}")
    long_records = commands.add_parser("record", help="calibration over noise seeds and the sine record")
    long_records.add_argument("--params", required=True, help="stage_params.txt of a model_cal run")
    long_records.add_argument("--out", required=True, help="folder for the model's runs")
    long_records.add_argument("--seeds", type=int, default=200)
    long_records.add_argument("--pairs-log2", type=int, nargs="+", default=[4, 8])
    args = parser.parse_args(argv)
    try:
        return bench(args) if args.command == "bench" else record(args)
    except MeasureError as error:
        print(f"model_cal: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
