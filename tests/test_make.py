import subprocess

from convclock import spice


def dry_run(*arguments):
    result = subprocess.run(["make", "-n", "-C", str(spice.ROOT), *arguments],
                            capture_output=True, text=True, check=False)
    return result.returncode, result.stdout + result.stderr


def order(text, first, second):
    """Both commands are planned, the first one before the second."""
    lines = text.splitlines()
    found = [[index for index, line in enumerate(lines) if wanted in line] for wanted in (first, second)]
    return all(len(indices) == 1 for indices in found) and found[0][0] < found[1][0]


# fresh clone: the corner's fitted.json is built first

def test_model_builds_the_corners_fitted_parameters_when_missing():
    status, text = dry_run("model", "CORNER=zz", "WORD=19.6")
    assert status == 0, text
    assert order(text, "-m convclock.benches blocks --corner zz",
                 "-m convclock.drift model --word 19.6 --fitted build/blocks/zz/fitted.json")


def test_drift_builds_the_corners_fitted_parameters_when_missing():
    status, text = dry_run("drift", "CORNER=zz")
    assert status == 0, text
    assert order(text, "-m convclock.benches blocks --corner zz",
                 "-m convclock.drift drift --corner zz --rate 5 --fitted build/blocks/zz/fitted.json")


def test_a_given_fitted_file_runs_no_blocks_bench(tmp_path):
    fitted = tmp_path / "fitted.json"
    fitted.write_text("{}")
    status, text = dry_run("model", f"FITTED={fitted}")
    assert status == 0, text
    assert "convclock.benches blocks" not in text
    assert f"--fitted {fitted}" in text


def test_a_missing_fitted_file_outside_build_is_an_error(tmp_path):
    status, text = dry_run("drift", f"FITTED={tmp_path / 'none.json'}")
    assert status != 0
    assert "none.json" in text
