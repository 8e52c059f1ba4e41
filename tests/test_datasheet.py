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

