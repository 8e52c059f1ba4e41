import os
import re
import subprocess
import tomllib

import pytest

from convclock import datasheet, spice

ROOT = spice.ROOT
# a Python named bare, not the project's own environment's
BARE_PYTHON = re.compile(r"(?<![\w/.-])python3?(?![\w.])")


def bare_setup():
    return spice.Setup("tt", "* no models\n", "* no cells\n", 27.0, 3.3)


# progress lines

def test_a_run_prints_its_start_and_end_and_no_figure(tmp_path, capsys):
    spice.run("tests/cases/spice_good.sp", tmp_path / "good", bare_setup())
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2
    assert re.fullmatch(r"run spice_good tt in \S*good: started", lines[0])
    assert re.fullmatch(r"run spice_good tt in \S*good: done in \d+ s", lines[1])
    assert spice.parse_figures("\n".join(lines)) == {}
    assert not any(datasheet.PRINTED.match(line) or " = " in line for line in lines)


def test_a_failed_run_still_ends_its_progress(tmp_path, capsys):
    with pytest.raises(spice.SimulationError):
        spice.run("tests/cases/spice_aborted.sp", tmp_path / "aborted", bare_setup())
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].endswith("aborted: started")
    assert re.fullmatch(r"run spice_aborted tt in \S*aborted: done in \d+ s", lines[1])


def test_a_stage_that_raises_says_stopped(capsys):
    with pytest.raises(RuntimeError):
        with spice.Stage("blocks tt: noise"):
            raise RuntimeError("broken")
    assert capsys.readouterr().out.splitlines() == ["blocks tt: noise: started",
                                                    "blocks tt: noise: stopped after 0 s"]


@pytest.mark.parametrize("text", ["delay_ps = 3", "run_s=4", "done\nwall_s = 5"])
def test_a_progress_line_that_reads_as_a_figure_is_refused(text, capsys):
    with pytest.raises(ValueError):
        spice.progress(text)
    assert capsys.readouterr().out == ""


def test_progress_lines_sit_between_figures_unchanged(capsys):
    print("lock_up_ns = 3.11388")
    spice.progress("run pump_lock tt in pump/tt/pump_lock: done in 11 s")
    print("icp_up_ua = 490.401")
    figures = spice.parse_figures(capsys.readouterr().out)
    assert figures == {"lock_up_ns": 3.11388, "icp_up_ua": 490.401}


def test_run_label_is_relative_to_signoffs_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert spice.run_label(tmp_path / "runs" / "vco" / "t27-b8") == "runs/vco/t27-b8"
    monkeypatch.delenv("SIGNOFF_DIR")
    assert spice.run_label(ROOT / "build" / "pump" / "tt") == "pump/tt"


# the project's own Python everywhere

def configuration(name):
    with open(ROOT / "signoff" / f"{name}.toml", "rb") as handle:
        return tomllib.load(handle)


def commands():
    for name in ("convclock", "prescaler"):
        config = configuration(name)
        for kind in ("bench", "fault"):
            for entry in config.get(kind, []):
                if "command" in entry:
                    yield f"{name} {kind} {entry['name']}", entry


@pytest.mark.parametrize("key, entry", list(commands()))
def test_commands_run_the_projects_python(key, entry):
    command = entry["command"]
    assert not BARE_PYTHON.search(command), key
    if "bash" not in command:
        assert ".venv/bin/python -m " in command, key


@pytest.mark.parametrize("key, entry", [item for item in commands() if " bench " in item[0]])
def test_simulations_run_niced_and_the_flow_at_the_ci_priority(key, entry):
    niced = entry["command"].startswith("nice -n 10 ")
    assert niced == (entry["name"] != "flow"), key


def test_the_flow_figures_run_on_the_projects_python():
    text = (ROOT / "flow" / "run.sh").read_text()
    lines = [line for line in text.splitlines() if "convclock.flow" in line]
    assert lines and all('"$root/.venv/bin/python" -m convclock.flow' in line for line in lines)


def test_every_make_target_takes_python_from_the_environment():
    targets = ["setup", "test", "blocks", "divider", "pump", "loop", "tuning", "bank-step", "noise",
               "crossings", "model", "drift", "logic", "flow", "datasheet", "layout-plot"]
    done = subprocess.run(["make", "-n", "-B", "PDK_ROOT=/nokit", *targets], cwd=ROOT,
                          capture_output=True, text=True, check=True)
    lines = done.stdout.splitlines()
    made = [line for line in lines if re.search(r"-m venv \.venv$", line)]
    assert made == ["python3 -m venv .venv"]
    runs = [line for line in lines if ".venv/bin/python" in line]
    assert len(runs) >= 12
    assert not [line for line in lines if BARE_PYTHON.search(line) and line not in made]


def test_a_changed_base_python_makes_the_environment():
    done = subprocess.run(["make", "-n", "-B", "BASE_PYTHON=/usr/bin/python3", "setup"], cwd=ROOT,
                          capture_output=True, text=True, check=True)
    assert "/usr/bin/python3 -m venv .venv" in done.stdout.splitlines()


# CI's CPU sum

@pytest.mark.parametrize("text, seconds", [("0m1.500s 0m0.250s\n1m2.750s 0m0.500s\n", 65),
                                           ("0m0.004s 0m0.000s\n61m0.090s 2m3.910s\n", 3784),
                                           ("0m0.000s 0m0.000s\n0m0.000s 0m0.000s\n", 0)])
def test_ci_sums_the_times_of_shell_and_children(tmp_path, text, seconds):
    script = (ROOT / ".ci" / "run").read_text()
    function = re.search(r"(?ms)^sum_times\(\) \{.*?^\}", script)
    assert function
    (tmp_path / "times").write_text(text)
    done = subprocess.run(["bash", "-c", f'{function[0]}\nsum_times "$1"', "bash", str(tmp_path / "times")],
                          capture_output=True, text=True, check=True)
    assert done.stdout.strip() == str(seconds)


# CI's line for each bench run

def test_ci_prints_each_benchs_wall_time_and_its_own_cpu_figure(tmp_path):
    script = (ROOT / ".ci" / "run").read_text()
    function = re.search(r"(?ms)^bench_times\(\) \{.*?^\}", script)
    assert function
    logs = {"blocks/tt": "vco_sweep_cpu_s = 735.9\nblocks_cpu_s = 2107.3\nblocks_wall_s = 1718.0\n",
            "flow/tt": "flow took 280 s\n"}
    for point, text in logs.items():
        folder = tmp_path / "build" / "signoff" / "demo" / "spec" / point
        folder.mkdir(parents=True)
        (folder / "command.log.cmd").write_text("command\n")
        (folder / "command.log").write_text(text)
        os.utime(folder / "command.log.cmd", (1000, 1000))
        os.utime(folder / "command.log", (1075, 1075))
    done = subprocess.run(["bash", "-c", f"{function[0]}\nbench_times demo"], cwd=tmp_path,
                          capture_output=True, text=True, check=True)
    assert done.stdout.splitlines() == ["CI: bench blocks at tt took 75 s, 2107.3 CPU-s",
                                        "CI: bench flow at tt took 75 s, no CPU figure printed"]
