# ------------------------------------------------------------------------------
# test_datasheet.py      datasheet sections, readers and plots
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from nouvra import datasheet
from nouvra.waveform import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RUN_LINE = "Copied by make signoff-record from build/signoff/stage1/spec: a test run."
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
SETTLING = "Residue settling error for a 0.4 V differential step at 10 MS/s, extracted amplifier"
OFFSET = "Comparator offset sigma, untrimmed, schematic mismatch at typical"


@pytest.fixture
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def write_records(folder, values_rows):
    table = folder / "table.md"
    table.write_text(f"{RUN_LINE}\n\n{HEADER}"
                     f"| {SETTLING} | at most 0.5 | 0.119 | mV | ss_hot | 0.0005 | 0.119 | met on the schematic |\n"
                     f"| {OFFSET} | at most 12 | 7.1781 | mV | tt, sigma of 30 samples | 7.1781 | 7.1781 | met on the schematic |\n")
    values = folder / "values.csv"
    values.write_text(f"# {RUN_LINE}\nrow,where,value,unit,netlist\n" + "".join(f"{row}\n" for row in values_rows))
    return table, values


SETTLING_VALUES = ["settling,tt,0.0023,mV,schematic", "settling,ss_cold,0.0312,mV,schematic",
                   "settling,ss_hot,0.119,mV,schematic", "settling,ff_cold,0.0005,mV,schematic",
                   '"comparator_offset","tt, sigma of 30 samples",7.1781,mV,schematic']
OFFSET_CORNERS = ['comparator_offset,"ss_cold, sigma of 30 samples",7.0511,mV,schematic',
                  'comparator_offset,"ss_hot, sigma of 30 samples",7.3287,mV,schematic',
                  'comparator_offset,"ff_cold, sigma of 30 samples",7.0672,mV,schematic']


# ------------------------------------------------------------------------------
# Record tables
# ------------------------------------------------------------------------------

def test_results_give_the_expected_lines(tmp_path, at_root):
    table, values = write_records(tmp_path, SETTLING_VALUES)
    text = datasheet.section_results(table, values, datasheet.limits("signoff/stage1.toml"))
    lines = text.splitlines()
    assert f"| {SETTLING} | at most 0.5 | 0.119 | mV | ss_hot | extracted amplifier | met |" in lines
    assert f"| {OFFSET} | at most 12 | 7.1781 | mV | tt, sigma of 30 samples | schematic | met |" in lines
    assert f"| {SETTLING} | 0.0023 | 0.0312 | 0.119 | 0.0005 | mV | extracted amplifier |" in lines
    assert not any(line.startswith(f"| {OFFSET} (sigma") for line in lines)
    assert RUN_LINE in text


def test_sample_statistic_at_each_corner(tmp_path, at_root):
    table, values = write_records(tmp_path, SETTLING_VALUES + OFFSET_CORNERS)
    lines = datasheet.section_results(table, values, datasheet.limits("signoff/stage1.toml")).splitlines()
    assert f"| {OFFSET} (sigma of 30 samples) | 7.178 | 7.051 | 7.329 | 7.067 | mV | schematic |" in lines


def test_sim_run_is_said_to_be_no_sign_off(tmp_path, at_root):
    table, values = write_records(tmp_path, SETTLING_VALUES)
    for path in (table, values):
        path.write_text(path.read_text().replace("a test run", "`signoff sim ...`, not a sign-off"))
    text = datasheet.section_results(table, values, datasheet.limits("signoff/stage1.toml"))
    assert "This run is not a sign-off." in text


def test_row_missing_a_corner_is_left_out_of_the_corner_table(tmp_path, at_root):
    table, values = write_records(tmp_path, SETTLING_VALUES[:3])
    text = datasheet.section_results(table, values, datasheet.limits("signoff/stage1.toml"))
    assert f"| {SETTLING} | 0.0023 |" not in text


def test_unknown_row_fails(tmp_path, at_root):
    table, values = write_records(tmp_path, SETTLING_VALUES)
    table.write_text(table.read_text().replace(SETTLING, "Some other row"))
    with pytest.raises(MeasureError, match="not a row"):
        datasheet.section_results(table, values, datasheet.limits("signoff/stage1.toml"))


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("| Worst |", "| Best |"),
    lambda text: text.replace(" | met on the schematic |\n", " |\n", 1),
    lambda text: text.split("\n", 2)[2],
    lambda text: RUN_LINE + "\n\n" + HEADER,
])
def test_garbled_table_fails(tmp_path, damage):
    table, _ = write_records(tmp_path, SETTLING_VALUES)
    table.write_text(damage(table.read_text()))
    with pytest.raises(MeasureError):
        datasheet.read_table(table)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("0.0312", "n/a"),
    lambda text: text.replace("row,where", "name,where"),
    lambda text: text.split("\n", 1)[1],
    lambda text: text.replace("settling,tt,0.0023,mV,schematic", "settling,tt,0.0023"),
])
def test_garbled_values_fail(tmp_path, damage):
    _, values = write_records(tmp_path, SETTLING_VALUES)
    values.write_text(damage(values.read_text()))
    with pytest.raises(MeasureError):
        datasheet.read_values(values)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        datasheet.read_table(tmp_path / "table.md")


def test_table_and_values_of_different_runs_fail(tmp_path, at_root):
    table, values = write_records(tmp_path, SETTLING_VALUES)
    values.write_text(values.read_text().replace("a test run", "another run"))
    with pytest.raises(MeasureError, match="different runs"):
        datasheet.section_results(table, values, datasheet.limits("signoff/stage1.toml"))


# ------------------------------------------------------------------------------
# Pins, conditions and calibration time
# ------------------------------------------------------------------------------

def test_pins_follow_the_cell(at_root):
    lines = datasheet.section_pins("cells/stage1.spice", "rtl/cal_logic.sv").splitlines()
    assert any(line.startswith("| 1 | VINP | in |") for line in lines)
    assert any(line.startswith("| 8 | PD | in |") for line in lines)
    assert any(line.startswith("| 9 to 14 | TRIM[5:0] | in |") for line in lines)
    assert any(line.startswith("| 22 to 27 | T[5:0] | out |") for line in lines)
    assert any(line.startswith("| 31 | VSS | supply |") for line in lines)
    assert any(line.startswith("| code[13:0] | in |") for line in lines)
    assert any(line.startswith("| done | out |") for line in lines)
    assert any(line.startswith("| pd | in |") for line in lines)
    assert any(line.startswith("| err | out |") for line in lines)


def test_undescribed_port_fails(tmp_path):
    cell = tmp_path / "stage1.spice"
    cell.write_text(".subckt stage1 VINP VINN SPARE\n.ends\n")
    with pytest.raises(MeasureError, match="SPARE"):
        datasheet.section_pins(cell, ROOT / "rtl" / "cal_logic.sv")


def test_conditions_read_the_bench(at_root):
    lines = datasheet.section_conditions("benches/stage_cal.sp").splitlines()
    assert "| VREFP | 1.3 V | 25 ohm |" in lines
    assert "| VCM | 0.9 V | 50 ohm |" in lines
    assert "| CLK | 10 MHz, 50 % duty, 0.2 ns edges, high is track | 50 ohm |" in lines


@pytest.mark.parametrize("avg, cycles", [(0, 53), (1, 65), (4, 233), (8, 3113), (12, 3113), (15, 3113)])
def test_calibration_cycles(avg, cycles):
    assert datasheet.calibration_cycles(avg, 32) == cycles


def test_calibration_cycles_match_the_logic_bench():
    # tb_cal_search: force rises at WAIT + 2 + 1, done 6 (2 pairs + 1) edges later
    for avg in range(9):
        assert datasheet.calibration_cycles(avg, 32) == 32 + 2 + 1 + 6 * (2 * 2**avg + 1)
    assert datasheet.calibration_cycles(0, 8) == 29


@pytest.mark.parametrize("times, worst", [((0.9975, 1.0975, 0.9975, 1.1975), "1.20 us after the start of the ramp at worst (ff_cold)"),
                                          ((0.9975, 1.1975, 0.9975, 1.0975), "1.20 us after the start of the ramp at worst (ss_cold)")])
def test_calibration_time_table(at_root, times, worst):
    values = [{"row": "startup", "where": corner, "value": value, "unit": "us", "netlist": "schematic"}
              for corner, value in zip(datasheet.CORNERS, times)]
    values.append({"row": "settling", "where": "tt", "value": 9.0, "unit": "mV", "netlist": "schematic"})
    lines = datasheet.section_start_up("benches/stage_cal.sp", "rtl/cal_logic.sv", values).splitlines()
    assert "| 0 | 1 | 53 | 5.3 |" in lines
    assert "| 8 | 256 | 3113 | 311.3 |" in lines
    assert any(worst in line for line in lines)


def input_values(skip=None):
    figures = {"column_step": (0.0026, 0.0026, 0.013, 0.019), "track_lag": (0.71, 1.89, 1.6, 0.32),
               "decision_aperture": (0.8, 13.9, 9.0, 0.6), "kickback": (4.1, 3.0, 3.5, 4.4),
               "overrange_recovery": (0.28, 0.26, 0.3, 0.27)}
    return [{"row": name, "where": corner, "value": value, "unit": "", "netlist": "schematic"}
            for name, row in figures.items() for corner, value in zip(datasheet.CORNERS, row)
            if (name, corner) != skip]


def test_input_sampling_from_the_values():
    lines = datasheet.section_input(input_values(), "values.csv").splitlines()
    assert "| ss_cold | 0.0026 | 1.89 | 84 | 14 | 3 | 0.26 |" in lines
    assert "| ff_cold | 0.019 | 0.32 | 497 | 0.6 | 4.4 | 0.27 |" in lines
    assert "0.83 mV/ns" in lines[-1] and "at ss_cold" in lines[-1]


def test_input_values_missing_a_corner_fails():
    with pytest.raises(MeasureError, match="kickback row at ss_hot"):
        datasheet.section_input(input_values(skip=("kickback", "ss_hot")), "values.csv")


@pytest.mark.parametrize("vr, span, window", [(0.8, 0.8, (0.0, 0.2)), (0.8, 0.6, (0.05, 0.15))])
def test_calibration_window(vr, span, window):
    assert datasheet.calibration_window(vr, 0.8, span) == pytest.approx(window)
    assert datasheet.calibration_window(vr, span, 0.8) == pytest.approx(window)


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("second_pole", [30e6, 300e6])
def test_crossover_of_two_poles(second_pole):
    frequency = np.logspace(0, 10, 4001)
    loop = 3000 / ((1 + 1j * frequency / 10e3) * (1 + 1j * frequency / second_pole))
    ugf, margin = datasheet.crossover(frequency, 20 * np.log10(abs(loop)), np.degrees(np.unwrap(np.angle(loop))))
    fine = np.logspace(6, 9, 300001)
    exact = fine[np.argmin(abs(abs(3000 / ((1 + 1j * fine / 10e3) * (1 + 1j * fine / second_pole))) - 1))]
    assert ugf == pytest.approx(exact, rel=2e-3)
    assert margin == pytest.approx(180 - np.degrees(np.arctan(exact / 10e3) + np.arctan(exact / second_pole)), abs=0.05)


def test_loop_that_never_crosses_fails():
    frequency = np.logspace(0, 6, 50)
    with pytest.raises(MeasureError):
        datasheet.crossover(frequency, np.full(50, 20.0), np.zeros(50))


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def is_small_png(path):
    data = Path(path).read_bytes()
    return data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) < 100_000


def test_trim_plot_writes_a_png(tmp_path):
    codes = np.arange(64)
    gains = 1 / (1 + (2 * codes - 63) * 0.000962 / 2)
    data = tmp_path / "trim.dat"
    data.write_text("".join(f" 1e5 {code} {gain:.10e}\n" for code, gain in zip(codes, gains)))
    assert is_small_png(datasheet.plot_trim(data, tmp_path / "trim.png", "trim, test"))


def test_loop_plot_writes_a_png(tmp_path):
    frequency = np.logspace(0, 10, 201)
    loop = 3000 / ((1 + 1j * frequency / 10e3) * (1 + 1j * frequency / 300e6))
    data = tmp_path / "loop.dat"
    data.write_text("".join(f" {f:e} {g:e} {p:e}\n" for f, g, p in
                            zip(frequency, 20 * np.log10(abs(loop)), np.degrees(np.unwrap(np.angle(loop))))))
    assert is_small_png(datasheet.plot_loop(data, tmp_path / "loop.png", "loop, test"))


def test_spectrum_plot_writes_a_png(tmp_path):
    png = datasheet.plot_spectrum(CASES / "model_spectrum.csv", tmp_path / "spectrum.png", "model, test")
    assert is_small_png(png)


# ------------------------------------------------------------------------------
# Model spectrum
# ------------------------------------------------------------------------------

def test_spectrum_case_reads():
    frequency, power = datasheet.read_spectrum(CASES / "model_spectrum.csv")
    assert frequency.size == 33
    assert frequency[np.argmax(power)] == pytest.approx(781250)
    assert power.max() == pytest.approx(-1.02)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("frequency_hz,power_dbfs", "frequency,power"),
    lambda text: text.replace("-81.70", "loud"),
    lambda text: text.replace("937500.0", "100.0"),
    lambda text: "\n".join(text.splitlines()[:5]),
])
def test_garbled_spectrum_fails(tmp_path, damage):
    path = tmp_path / "spectrum.csv"
    path.write_text(damage((CASES / "model_spectrum.csv").read_text()))
    with pytest.raises(MeasureError):
        datasheet.read_spectrum(path)


def test_missing_model_files_fail(tmp_path, at_root):
    with pytest.raises(MeasureError, match="make model-cal"):
        datasheet.section_model(tmp_path / "table.md", {}, tmp_path / "spectrum.csv", tmp_path / "model_cal.md",
                                tmp_path / "spectrum.png", skip=False)
    assert not (tmp_path / "spectrum.png").exists()


def test_model_section_can_be_left_out():
    text = datasheet.section_model("table.md", {}, "absent.csv", "absent.md", "spectrum.png", skip=True)
    assert "NO_MODEL=1" in text and "Figure" not in text


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def test_netlists_from_cells_file(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench settle\n* amp, extracted by Magic\n.subckt amp\n.ends\n"
                                          "* clkgen\n* Supplies\n* mdac\n")
    extracted, schematic = datasheet.netlists(tmp_path, ["amp", "mdac", "clkgen"])
    assert extracted == ["amp"]
    assert schematic == ["clkgen", "mdac"]


def test_first_run_holding_the_data_wins(tmp_path):
    first, second = tmp_path / "signoff", tmp_path / "datasheet"
    for folder in (first, second):
        (folder / "spec" / "trim" / "tt").mkdir(parents=True)
    (second / "spec" / "trim" / "tt" / "trim.dat").write_text("1 2 3\n")
    assert datasheet.find_run("trim", "trim.dat", [first, second])[0] == second
    (first / "spec" / "trim" / "tt" / "trim.dat").write_text("1 2 3\n")
    assert datasheet.find_run("trim", "trim.dat", [first, second])[0] == first
    with pytest.raises(MeasureError, match="make datasheet"):
        datasheet.find_run("loop", "loop.dat", [first, second])


@pytest.mark.parametrize("where, corner", [("tt", "tt"), ("ss_cold, sigma of 30 samples", "ss_cold"),
                                           ("ff_cold ibias=5e-06 period=2e-07", "ff_cold"), ("", "")])
def test_corner_of_a_place(where, corner):
    assert datasheet.where_corner(where) == corner


def test_row_at_other_parameters_counts_at_its_corner():
    values = [{"row": "settle_half_rate", "where": f"{corner} ibias=5e-06 period=2e-07", "value": value,
               "unit": "mV", "netlist": "schematic"} for corner, value in zip(datasheet.CORNERS, (1, 2, 3, 4))]
    assert datasheet.corner_values(values, "settle_half_rate") == [1, 2, 3, 4]
    assert datasheet.tt_value(values, "settle_half_rate") == (1, "mV")
    assert datasheet.tt_value(values, "power_half_rate") is None
