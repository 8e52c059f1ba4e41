import os
import stat

import pytest

from convclock import spice


def bare_setup():
    return spice.Setup("tt", "* no models\n", "* no cells\n", 27.0, 3.3)


# figure lines

def test_figures_with_trailing_text_and_case():
    text = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "period_s            =  1.000000e-08 targ=  2.0e-08 trig=  1.0e-08\n"
            "Gain_DB = -3.5\n"
            "count = 16, 17\n")
    assert spice.parse_figures(text) == {"period_s": 1e-08, "gain_db": -3.5, "count": 16.0}


def test_a_value_never_comes_from_the_next_line():
    with pytest.raises(spice.SimulationError, match="without a number"):
        spice.parse_figures("delay_ps =\n42\n")
    with pytest.raises(spice.SimulationError, match="without a number"):
        spice.parse_figures("delay_ps = \n  7.5e-12\n")


@pytest.mark.parametrize("line", ["delay_ps = failed", "delay_ps = $&delay", "delay_ps = 1.2.3",
                                  "delay_ps = 12ps", "delay_ps = e"])
def test_garbled_values_fail(line):
    with pytest.raises(spice.SimulationError):
        spice.parse_figures(line + "\n")


def test_a_measured_value_echoed_with_fewer_digits_is_one_figure():
    log = "lo_clear_v          =  8.164721e-01 at=  1.000000e-06\nlo_clear_v = 0.816472\n"
    assert spice.parse_figures(log)["lo_clear_v"] == pytest.approx(0.816472)


def test_a_figure_printed_twice_with_two_values_fails():
    assert spice.parse_figures("a = 1\na = 1.0\n") == {"a": 1.0}
    with pytest.raises(spice.SimulationError, match="twice"):
        spice.parse_figures("a = 1\nb = 2\na = 3\n")


def test_nan_is_read_as_nan():
    figures = spice.parse_figures("gain = nan\n")
    assert figures["gain"] != figures["gain"]


# cells of the levels

def test_every_cell_of_the_divider_level_is_listed():
    listed = {name for name, _ in spice.leaf_cells()}
    level = (spice.ROOT / "cells" / "mmd.spice").read_text().splitlines()
    used = {line.split()[-1] for line in level if line.lower().startswith("x")}
    assert used <= listed


# whole runs

def test_run_reads_a_known_figure(tmp_path):
    result = spice.run("tests/cases/spice_good.sp", tmp_path / "good", bare_setup())
    assert result["tap_v"] == pytest.approx(1.0, rel=1e-9)
    with pytest.raises(spice.SimulationError, match="no figure"):
        result["tap_a"]


def test_failed_measurement_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run("tests/cases/spice_failed_meas.sp", tmp_path / "meas", bare_setup())
    assert "above_two_s" in (tmp_path / "meas" / "ngspice.log").read_text()


def test_aborted_run_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run("tests/cases/spice_aborted.sp", tmp_path / "aborted", bare_setup())


def test_missing_deck_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="no deck"):
        spice.run("tests/cases/no_such_deck.sp", tmp_path / "none", bare_setup())


def fake_ngspice(folder, body):
    folder.mkdir()
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return folder


def test_empty_log_fails(tmp_path, monkeypatch):
    tools = fake_ngspice(tmp_path / "bin", "exit 0\n")
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(spice.SimulationError, match="wrote nothing"):
        spice.run("tests/cases/spice_good.sp", tmp_path / "empty", bare_setup())


def test_killed_simulator_fails(tmp_path, monkeypatch):
    tools = fake_ngspice(tmp_path / "bin", "echo 'tap_v = 1.0'\nkill -9 $$\n")
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(spice.SimulationError, match="exit"):
        spice.run("tests/cases/spice_good.sp", tmp_path / "killed", bare_setup())
