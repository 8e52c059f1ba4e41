import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "rtl" / "tb_reset_release.sv"

PHASES = ("-0.15", "-0.05", "0.05", "0.15", "2.50", "5.00", "7.50")
RUNS = [(phase, "none") for phase in PHASES] + [(phase, "bias") for phase in PHASES] + \
       [("-0.15", "state"), ("0.15", "state")]
LINE = re.compile(r"^release phase (\S+) group (\w+): asserted_at_once (\d+) idle_exit (-?\d+) "
                  r"bias_rise (-?\d+) search (-?\d+) bias_drops (\d+)$")
# the bias wait and the first trial's settling, from seq's parameters
SEARCH_AFTER_IDLE = 200 + 40


def run_release(tmp_path, name=None, text=None):
    """{(phase, group): figures} from the bench; every run must report exactly once."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the reset release bench")
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if name is not None:
        patched = tmp_path / name
        patched.write_text(text)
        sources = [patched if source.name == name else source for source in sources]
    vvp = tmp_path / "release.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "tb_reset_release", "-o", str(vvp), *map(str, sources), str(BENCH)],
                   check=True)
    done = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=120, check=True)
    found = {}
    for line in done.stdout.splitlines():
        match = LINE.match(line.strip())
        if match:
            phase, group, *values = match.groups()
            assert (phase, group) not in found, line
            found[(phase, group)] = dict(zip(("asserted", "idle_exit", "bias_rise", "search", "bias_drops"),
                                             map(int, values)))
    assert sorted(found) == sorted(RUNS), done.stdout + done.stderr
    writes = re.findall(r"^write on edge (\d): taken ([01])$", done.stdout, re.M)
    assert [edge for edge, _ in writes] == ["1", "2", "3", "4"], done.stdout
    found["writes"] = [int(taken) for _, taken in writes]
    return found


def test_release_at_every_phase_starts_the_bias_and_the_search(tmp_path):
    found = run_release(tmp_path)
    # the register block leaves reset with the rest, so the first write taken is on the third edge
    assert found.pop("writes") == [0, 0, 1, 1]
    for (phase, group), figures in found.items():
        where = f"phase {phase} ns, {group} late"
        assert figures["asserted"] == 1, where
        # two synchroniser edges, then IDLE to BIAS; a late state group adds one
        assert figures["idle_exit"] == (4 if group == "state" else 3), where
        assert 0 <= figures["bias_rise"] <= figures["idle_exit"] + 2, where
        assert figures["search"] - figures["idle_exit"] == SEARCH_AFTER_IDLE, where
        assert figures["bias_drops"] == 0, where


def test_release_check_catches_a_bias_set_only_in_idle(tmp_path):
    # deliberate test bug, applied to a copy: bias_en is set only on leaving IDLE
    text = (ROOT / "rtl" / "seq.sv").read_text()
    patched = text.replace("      bias_en <= 1'b1;\n\n      case (state)\n        IDLE: begin\n",
                           "      case (state)\n        IDLE: begin\n          bias_en <= 1'b1;\n")
    assert patched != text
    found = run_release(tmp_path, "seq.sv", patched)
    assert all(found[(phase, "bias")]["bias_rise"] == -1 for phase in PHASES)
    assert all(found[(phase, "none")]["bias_rise"] == 3 for phase in PHASES)


def test_release_check_catches_a_sequencer_without_the_synchroniser(tmp_path):
    # deliberate test bug, applied to a copy: the sequencer takes rst_n straight from the port
    text = (ROOT / "rtl" / "convclock_logic.sv").read_text()
    patched = text.replace(".clk_ref, .rst_n(rst_ref_n), .enable, .restart", ".clk_ref, .rst_n, .enable, .restart")
    assert patched != text
    found = run_release(tmp_path, "convclock_logic.sv", patched)
    assert {figures["idle_exit"] for key, figures in found.items() if key != "writes" and key[1] == "none"} == {1}
