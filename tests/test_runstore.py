import pytest

from convclock import runstore, spice


def bare_setup(cells="* no cells\n"):
    return spice.Setup("tt", "* no models\n", cells, 27.0, 3.3)


# netlists that ngspice reads alike

CELLS = """* The cells of bench blocks
.subckt pair a b
r1 a b 1k $ the load
.ends pair
* unused here
.subckt other a
r1 a 0 1k
.ends other
.subckt top a
xp a mid pair
C1 mid 0 1P
.ends top
"""

SAME = """* The cells of bench divide
.subckt top a
xp a mid
+ pair
c1   mid 0 1p
.ends top

.subckt pair a b
r1 a b 1k
.ends pair
"""


def write(folder, cells, deck="xt in top\n"):
    folder.mkdir()
    (folder / "cells.spice").write_text(cells)
    (folder / "bench.sp").write_text(f"bench\n.include cells.spice\n{deck}.end\n")
    return folder


def test_comments_case_order_and_unused_cells_leave_the_key(tmp_path):
    one = write(tmp_path / "one", CELLS)
    two = write(tmp_path / "two", SAME)
    assert runstore.run_key(one, "bench.sp") == runstore.run_key(two, "bench.sp")


@pytest.mark.parametrize("change", [("1k", "2k"), ("mid 0 1P", "mid 0 2P"), ("xp a mid pair", "xp mid a pair")])
def test_any_change_to_a_used_cell_moves_the_key(tmp_path, change):
    one = write(tmp_path / "one", CELLS)
    two = write(tmp_path / "two", CELLS.replace(*change))
    assert runstore.run_key(one, "bench.sp") != runstore.run_key(two, "bench.sp")


def test_a_cell_becomes_part_of_the_key_once_the_deck_uses_it(tmp_path):
    one = write(tmp_path / "one", CELLS, deck="xt in top\nxo in other\n")
    two = write(tmp_path / "two", CELLS.replace("r1 a 0 1k", "r1 a 0 2k"), deck="xt in top\nxo in other\n")
    assert runstore.run_key(one, "bench.sp") != runstore.run_key(two, "bench.sp")


def test_another_deck_file_moves_the_key(tmp_path):
    one = write(tmp_path / "one", CELLS)
    two = write(tmp_path / "two", CELLS, deck="xt in top\nr9 in 0 1\n")
    assert runstore.run_key(one, "bench.sp") != runstore.run_key(two, "bench.sp")


# runs taken from the store

def test_a_second_run_with_the_same_inputs_is_taken_from_the_store(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv(runstore.ENVIRONMENT, str(tmp_path / "store"))
    first = spice.run("tests/cases/spice_good.sp", tmp_path / "first", bare_setup())
    second = spice.run("tests/cases/spice_good.sp", tmp_path / "second", bare_setup())
    assert second.figures == first.figures
    assert (tmp_path / "second" / "ngspice.log").read_text() == first.log
    printed = capsys.readouterr().out
    assert printed.count(": started") == 1
    assert "taken from the same run in" in printed


def test_other_cells_run_again(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv(runstore.ENVIRONMENT, str(tmp_path / "store"))
    spice.run("tests/cases/spice_good.sp", tmp_path / "first", bare_setup())
    spice.run("tests/cases/spice_good.sp", tmp_path / "second", bare_setup("r0 n0 0 1\n"))
    assert capsys.readouterr().out.count(": started") == 2


def test_a_failed_run_is_not_kept(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv(runstore.ENVIRONMENT, str(tmp_path / "store"))
    for name in ("first", "second"):
        with pytest.raises(spice.SimulationError):
            spice.run("tests/cases/spice_failed_meas.sp", tmp_path / name, bare_setup())
    assert capsys.readouterr().out.count(": started") == 2


def test_without_a_store_every_run_runs(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv(runstore.ENVIRONMENT, raising=False)
    for name in ("first", "second"):
        spice.run("tests/cases/spice_good.sp", tmp_path / name, bare_setup())
    assert capsys.readouterr().out.count(": started") == 2


def test_runs_of_one_key_side_by_side_run_once(tmp_path, monkeypatch, capsys):
    from concurrent.futures import ThreadPoolExecutor

    monkeypatch.setenv(runstore.ENVIRONMENT, str(tmp_path / "store"))
    with ThreadPoolExecutor(max_workers=4) as pool:
        results = list(pool.map(lambda name: spice.run("tests/cases/spice_good.sp", tmp_path / name,
                                                       bare_setup()), ["a", "b", "c", "d"]))
    assert all(result.figures == results[0].figures for result in results)
    assert capsys.readouterr().out.count(": started") == 1
