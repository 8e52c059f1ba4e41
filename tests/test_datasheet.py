import json
import shutil
from pathlib import Path

import pytest

from convclock import datasheet

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
CORNERS = ["tt", "ss", "ff"]


def made_up_report(folder, table="table.md"):
    """The made-up report laid out as signoff writes it."""
    report = folder / "convclock"
    (report / "spec").mkdir(parents=True)
    shutil.copy(CASES / "report.json", report / "report.json")
    shutil.copy(CASES / table, report / "spec" / "table.md")
    shutil.copy(CASES / "values.csv", report / "spec" / "values.csv")
    return report


def limits():
    return datasheet.read_limits(CASES / "limits.toml")


def spec_table(report):
    pending = datasheet.read_pending(CASES / "pending")
    return {row[0]: row for row in datasheet.spec_rows(report, CORNERS, pending)}


def test_values_land_in_their_corner_columns(tmp_path):
    report = datasheet.load_report(made_up_report(tmp_path), limits())
    rows = spec_table(report)
    margin = rows["Phase margin, worst band and tuning point (deg)"]
    assert margin[1] == "at least 50"
    assert margin[2:5] == ["57.5", "51", "53.25"]
    assert margin[5] == "met"
    assert margin[6].startswith("model")
    assert rows["VCO range margin, 1.95 to 2.05 GHz, -40 and 125 C (MHz)"][2:5] == ["90", "45", "20"]


def test_unmet_row_shows_its_pending_reason(tmp_path):
    rows = spec_table(datasheet.load_report(made_up_report(tmp_path), limits()))
    logic = rows["Logic bench, failed cases, one run (cases)"]
    assert logic[2:5] == ["2", "", ""]
    assert logic[5] == "**unmet** (two cases fail in the made-up run)"


def test_unmet_row_without_a_pending_line_fails(tmp_path):
    report = datasheet.load_report(made_up_report(tmp_path), limits())
    with pytest.raises(datasheet.DatasheetError, match="logic_failures is missed"):
        datasheet.spec_rows(report, CORNERS, {})


def test_missing_report_fails(tmp_path):
    report = made_up_report(tmp_path)
    (report / "report.json").unlink()
    with pytest.raises(datasheet.DatasheetError, match="report.json: missing"):
        datasheet.load_report(report, limits())


def test_garbled_report_fails(tmp_path):
    report = made_up_report(tmp_path)
    (report / "report.json").write_text('{"name": "convclock", "verdict": ')
    with pytest.raises(datasheet.DatasheetError, match="unreadable"):
        datasheet.load_report(report, limits())


def test_report_without_spec_check_fails(tmp_path):
    report = made_up_report(tmp_path)
    data = json.loads((report / "report.json").read_text())
    del data["checks"]["spec"]
    (report / "report.json").write_text(json.dumps(data))
    with pytest.raises(datasheet.DatasheetError, match="no spec check"):
        datasheet.load_report(report, limits())


def test_table_without_rows_fails(tmp_path):
    report = made_up_report(tmp_path)
    header = (CASES / "table.md").read_text().splitlines()[:2]
    (report / "spec" / "table.md").write_text("\n".join(header) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="no rows"):
        datasheet.load_report(report, limits())


def test_missing_table_fails(tmp_path):
    report = made_up_report(tmp_path)
    (report / "spec" / "table.md").unlink()
    with pytest.raises(datasheet.DatasheetError, match="table.md: missing"):
        datasheet.load_report(report, limits())


def test_table_missing_a_row_of_the_limits_fails(tmp_path):
    report = made_up_report(tmp_path)
    lines = (CASES / "table.md").read_text().splitlines()
    (report / "spec" / "table.md").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="no row for logic_failures"):
        datasheet.load_report(report, limits())


def test_unknown_status_fails(tmp_path):
    report = made_up_report(tmp_path)
    text = (CASES / "table.md").read_text().replace("| missed |", "| maybe |")
    (report / "spec" / "table.md").write_text(text)
    with pytest.raises(datasheet.DatasheetError, match="status 'maybe'"):
        datasheet.load_report(report, limits())


def test_garbled_values_fail(tmp_path):
    report = made_up_report(tmp_path)
    text = (CASES / "values.csv").read_text().replace("57.5", "fifty")
    (report / "spec" / "values.csv").write_text(text)
    with pytest.raises(datasheet.DatasheetError, match="values.csv: line"):
        datasheet.load_report(report, limits())


def test_netlist_missing_a_port_fails():
    with pytest.raises(datasheet.DatasheetError, match="missing: outn"):
        datasheet.analog_pins(CASES / "convclock_no_outn.spice")


def test_ports_of_the_sources():
    analog = datasheet.analog_pins(ROOT / "cells" / "convclock.spice")
    assert analog[:3] == ["vdd", "vdd_lv", "vss"]
    assert "outn" in analog
    logic = {name: (direction, width) for name, direction, width in
             datasheet.logic_pins(ROOT / "rtl" / "convclock_logic.sv")}
    assert logic["band"] == ("output", "[3:0]")
    assert logic["reg_write_data"] == ("input", "[31:0]")
    assert datasheet.bit_width("[31:0]") == 32


def test_renamed_logic_port_fails(tmp_path):
    source = (ROOT / "rtl" / "convclock_logic.sv").read_text().replace("range_error\n", "range_flag\n")
    path = tmp_path / "convclock_logic.sv"
    path.write_text(source)
    with pytest.raises(datasheet.DatasheetError, match="without a description: range_flag"):
        datasheet.logic_pins(path)


def test_registers_agree_with_the_rtl(tmp_path):
    datasheet.check_registers(ROOT / "rtl" / "regs.sv")
    changed = (ROOT / "rtl" / "regs.sv").read_text().replace("bank_wait     <= 16'd16384",
                                                              "bank_wait     <= 16'd8192")
    path = tmp_path / "regs.sv"
    path.write_text(changed)
    with pytest.raises(datasheet.DatasheetError, match="bank_wait resets"):
        datasheet.check_registers(path)


@pytest.mark.parametrize("bound", ["WORD_INT_LOW  = 5'd19", "WORD_INT_HIGH = 5'd27"])
def test_word_range_agrees_with_the_rtl(tmp_path, bound):
    text = (ROOT / "rtl" / "regs.sv").read_text()
    changed = text.replace(bound, bound[:-2] + str(int(bound[-2:]) + 1))
    assert changed != text
    path = tmp_path / "regs.sv"
    path.write_text(changed)
    with pytest.raises(datasheet.DatasheetError, match="integer parts"):
        datasheet.check_registers(path)


def test_register_table_names_the_word_range():
    text = next(entry[-1] for entry in datasheet.REGISTERS if entry[3] == "word")
    assert "Words from 19.0 up to 28.0 less one LSB are taken" in text


def test_printed_figures():
    figures = datasheet.printed_figures(CASES / "divide.log")
    assert figures == {"fmax_ghz": 3.0, "prescaler_current_ma": 7.25}


def test_log_without_figures_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("divide at tt: nothing printed\n")
    with pytest.raises(datasheet.DatasheetError, match="no figures printed"):
        datasheet.printed_figures(path)


def test_missing_bench_figure_fails():
    figures = datasheet.Figures("blocks bench", {"tt": {"offset_ns": 1.6}, "ss": {}})
    with pytest.raises(datasheet.DatasheetError, match="blocks bench at ss: no figure offset_ns"):
        figures.one("offset_ns")


def test_number_format():
    assert datasheet.number(55.3632) == "55.36"
    assert datasheet.number(-60.5579) == "-60.56"
    assert datasheet.number(73522.2864) == "73,522"
    assert datasheet.number(0.0) == "0"


def test_build_without_reports_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="convclock/report.json: missing"):
        datasheet.build(ROOT, tmp_path)



# the divider bench's sweep, a row of the configuration beside the locked limits

def sweep_spec():
    [spec] = [spec for spec in datasheet.own_specs(ROOT / "signoff" / "convclock.toml")
              if spec["name"] == "divider_sweep"]
    return spec


def report_with_sweep(folder):
    report = made_up_report(folder)
    with (report / "spec" / "table.md").open("a") as table:
        table.write(f"| {sweep_spec()['about']} | at most 0 | 3 | periods | ss | 0 | 3 | missed |\n")
    with (report / "spec" / "values.csv").open("a") as values:
        values.write("divider_sweep,tt,0,periods,configured\ndivider_sweep,ss,3,periods,configured\n"
                     "divider_sweep,ff,0,periods,configured\n")
    return report


def test_sweep_row_of_the_configuration_lands_in_its_corner_columns(tmp_path):
    report = report_with_sweep(tmp_path)
    with_own = dict(limits(), spec=limits()["spec"] + [sweep_spec()])
    pending = {**datasheet.read_pending(CASES / "pending"),
               "convclock:spec:divider_sweep": "unmet: three periods missed in the made-up run"}
    rows = {row[0]: row for row in datasheet.spec_rows(datasheet.load_report(report, with_own),
                                                       CORNERS, pending)}
    row = rows["Divider counts every modulus 16 to 24, input stepped 1.95 to 2.10 GHz, -40 and 125 C "
               "(periods)"]
    assert row[1] == "at most 0"
    assert row[2:5] == ["0", "3", "0"]
    assert row[5] == "**unmet** (three periods missed in the made-up run)"
    assert row[6] == "schematic with the extracted prescaler, divider bench"


def test_sweep_row_without_the_configurations_specs_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="is in no \\[\\[spec\\]\\]"):
        datasheet.load_report(report_with_sweep(tmp_path), limits())


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="convclock.toml: missing"):
        datasheet.own_specs(tmp_path / "convclock.toml")


class Anything(dict):
    """A bench's figures where every figure is 1."""

    def __contains__(self, key):
        return True

    def __getitem__(self, key):
        return 1.0


def divider_table(sweep):
    anything = datasheet.Figures("bench", {corner: Anything() for corner in CORNERS})
    tables = dict(datasheet.block_tables(anything, anything, anything, sweep))
    return {label: (cells, source) for label, cells, source in tables["Divider"]}


def test_divider_table_takes_the_sweeps_missed_periods():
    sweep = datasheet.Figures("divider bench", {"tt": {"sweep_miss_periods": 0.0},
                                                "ss": {"sweep_miss_periods": 3.0},
                                                "ff": {"sweep_miss_periods": 0.0}})
    cells, source = divider_table(sweep)["Counts every modulus 16 to 24 at 1.95 to 2.10 GHz in 10 MHz "
                                         "steps, -40 and 125 C (periods missed)"]
    assert cells == ["0", "3", "0"]
    assert source == "schematic with the extracted prescaler, divider bench"


def test_divider_table_without_the_sweeps_figure_fails():
    sweep = datasheet.Figures("divider bench", {"tt": {"sweep_miss_periods": 0.0}, "ss": {},
                                                "ff": {"sweep_miss_periods": 0.0}})
    with pytest.raises(datasheet.DatasheetError, match="divider bench at ss: no figure sweep_miss_periods"):
        divider_table(sweep)


def test_divider_bench_figures_come_from_each_corners_run(tmp_path):
    for corner, missed in zip(CORNERS, (0, 3, 0)):
        folder = tmp_path / "convclock" / "spec" / "divider" / corner / "runs"
        folder.mkdir(parents=True)
        (folder / "figures.json").write_text(json.dumps({"sweep_miss_periods": missed}))
    figures = datasheet.bench_figures(tmp_path, "divider", CORNERS)
    assert [figures[corner]["sweep_miss_periods"] for corner in CORNERS] == [0, 3, 0]
    (tmp_path / "convclock" / "spec" / "divider" / "ff" / "runs" / "figures.json").unlink()
    with pytest.raises(datasheet.DatasheetError, match="figures.json: missing"):
        datasheet.bench_figures(tmp_path, "divider", CORNERS)
