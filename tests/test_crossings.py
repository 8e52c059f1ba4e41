import pytest

from convclock import crossings, spice


@pytest.fixture
def kit(tmp_path, monkeypatch):
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return tmp_path


def sections(header):
    found = {}
    for line in header.splitlines():
        if line.startswith(".lib"):
            _, path, section = line.split()
            found[path.rsplit("/", 1)[1]] = section
    return found


# names

def test_an_unknown_crossing_fails():
    with pytest.raises(crossings.CrossingError, match="unknown crossing 'nokit_cold'"):
        crossings.crossing("nokit_cold")
    with pytest.raises(crossings.CrossingError):
        crossings.setup("ss")


def test_the_command_refuses_an_unknown_crossing_or_block(capsys):
    with pytest.raises(SystemExit):
        crossings.main(["--crossing", "nokit_cold", "--table"])
    with pytest.raises(SystemExit):
        crossings.main(["--block", "vco_core", "--table"])


# setups

EXPECTED = {
    # process, res, cap, hbt, temp, vdd, vdd_lv
    "ss_cold": ("ss", "wcs", "wcs", "wcs", -40, 3.135, 1.14),
    "ff_hot_low": ("ff", "bcs", "bcs", "bcs", 125, 3.135, 1.14),
    "ss_bcs": ("ss", "bcs", "bcs", "wcs", 125, 3.135, 1.14),
    "ff_wcs": ("ff", "wcs", "wcs", "bcs", -40, 3.465, 1.26),
}


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_setup_carries_process_temperature_supplies_and_passives(kit, name):
    process, res, cap, hbt, temp, vdd, vdd_lv = EXPECTED[name]
    setup = crossings.setup(name, ["lf"])
    assert sections(setup.header) == {
        "cornerMOSlv.lib": f"mos_{process}", "cornerMOShv.lib": f"mos_{process}",
        "cornerRES.lib": f"res_{res}", "cornerCAP.lib": f"cap_{cap}",
        "cornerHBT.lib": f"hbt_{hbt}", "cornerDIO.lib": f"dio_{process}"}
    assert f".temp {temp}\n" in setup.header
    assert f".param vdd={vdd}\n" in setup.header
    assert f".param vdd_lv={vdd_lv}\n" in setup.header
    assert (setup.corner, setup.temp, setup.vdd, setup.params) == (name, temp, vdd, {"vdd_lv": vdd_lv})
    assert ".subckt lf" in setup.netlist and ".subckt bias" not in setup.netlist


def test_every_crossing_differs_from_its_corner(kit):
    for name in crossings.CROSSINGS:
        entry = crossings.crossing(name)
        base = spice.corner(entry["base"])
        assert spice.header_text(entry["base"]).splitlines()[1:] != \
            crossings.header_text(entry).splitlines()[1:]
        assert base["name"] == entry["base"]


def test_the_corner_itself_is_left_alone():
    crossings.crossing("ff_hot_low")
    entry = spice.corner("ff")
    assert (entry["temp"], entry["vdd"], entry["params"]["vdd_lv"]) == (-40, 3.465, 1.26)


def test_a_crossing_header_matches_the_corner_header_where_nothing_changes(kit, monkeypatch):
    monkeypatch.setitem(crossings.CROSSINGS, "ss_same", ("ss", {}))
    assert crossings.header_text(crossings.crossing("ss_same")).splitlines()[1:] == \
        spice.header_text("ss").splitlines()[1:]


# rows

def test_down_shifter_takes_its_slower_edge_in_either_order():
    for rise, fall in ((150.0, 210.0), (210.0, 150.0)):
        _, checks = crossings.lvshift_down_row({"figures": {"lvshift_down_rise_ps": rise,
                                                             "lvshift_down_fall_ps": fall}})
        assert checks[0][1] is False
    _, checks = crossings.lvshift_down_row({"figures": {"lvshift_down_rise_ps": 150.0,
                                                         "lvshift_down_fall_ps": 190.0}})
    assert checks[0][1] is True


def test_a_row_without_checks_or_with_an_error_fails(tmp_path):
    assert crossings.record(tmp_path, "ss_cold", "bias")["status"] == "fail"
    assert crossings.record(tmp_path, "ss_cold", "bias", {"a": 1}, [["ok", True]],
                            error="no end")["status"] == "fail"
    assert crossings.record(tmp_path, "ss_cold", "bias", {"a": 1},
                            [["ok", True], ["not ok", False]])["status"] == "fail"
    assert crossings.record(tmp_path, "ss_cold", "bias", {"a": 1}, [["ok", True]])["status"] == "pass"


def test_the_table_counts_missing_and_failed_rows(tmp_path):
    crossings.record(tmp_path, "ss_cold", "searchcnt", {"count_ok": 1}, [["reads 01, 00, 10", True]])
    crossings.record(tmp_path, "ff_wcs", "searchcnt", {"count_ok": 0}, [["reads 01, 00, 10", False]])
    text, failures = crossings.table(tmp_path, ["ss_cold", "ff_wcs", "ss_bcs"], ["searchcnt"])
    assert failures == 2
    assert "| searchcnt | ss_bcs | | not run | |" in text
    assert "| searchcnt | ff_wcs |" in text and "| fail | reads 01, 00, 10 |" in text
    _, failures = crossings.table(tmp_path, ["ss_cold"], ["searchcnt"])
    assert failures == 0


def test_a_derived_row_fails_when_its_source_failed(tmp_path):
    crossings.record(tmp_path, "ss_cold", "pfd", error="SimulationError: no end")
    crossings.derive(tmp_path, "ss_cold")
    row = crossings.load(tmp_path, "ss_cold", "lvshift_down")
    assert row["status"] == "fail" and "pfd" in row["error"]


def test_an_error_keeps_one_table_line_with_the_simulator_complaint():
    text = ("SimulationError: bias.sp in /work/build/crossings/ff_hot_low/bias/run: ngspice exit 1\n"
            "Error: RHS invalid\n"
            "doAnalyses: TRAN:  Timestep too small; time = 1.3e-06\n")
    line = crossings.error_text(text)
    assert "\n" not in line and "/work" not in line
    assert line.startswith("SimulationError: bias.sp in run: ngspice exit 1")
    assert line.endswith("Timestep too small; time = 1.3e-06")


# divider

def test_the_divider_runs_every_modulus():
    assert crossings.DIVIDER_MODULI == tuple(range(16, 25))


@pytest.mark.parametrize("name", ["ss_cold", "ff_hot_low"])
def test_the_divider_drive_is_the_least_swing_at_the_crossing_temperature(kit, monkeypatch, tmp_path, name):
    temp = EXPECTED[name][4]
    runs = []
    monkeypatch.setattr(crossings.spice, "netlist_text", lambda cells=None: "")
    monkeypatch.setattr(crossings.vco_measure, "level_run", lambda **job: runs.append(job) or job)
    points = crossings.prescaler_measure.SWING_POINTS
    swings = {(temp, band, level): 0.45 - 0.01 * number for number, (band, level) in enumerate(points)}
    swings[(temp, 15, 2.4)] = 0.28
    monkeypatch.setattr(crossings.prescaler_measure, "least_swing",
                        lambda results: crossings.prescaler_measure.least_of({key: swings[key] for key in results}))
    amp, where = crossings.divider_drive(name, tmp_path)
    assert amp == pytest.approx(0.14) and where == (temp, 15, 2.4)
    assert len(runs) == len(points)
    assert all(job["temp"] == temp and job["setup"].temp == temp for job in runs)


def test_the_divider_key_text_names_the_drive():
    text = crossings.key_text("divider", {"counts": list(range(16, 25)), "drive_amp_v": 0.1395,
                                          "divider_delay_ps": 1250.0, "divider_current_ma": 5.5})
    assert text.startswith("counts 16 17 18 19 20 21 22 23 24, drive 0.1395 V a side")
