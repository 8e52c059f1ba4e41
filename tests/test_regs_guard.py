import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "rtl" / "tb_regs_guard.sv"
SOURCES = [ROOT / "rtl" / "regs.sv", ROOT / "rtl" / "seq.sv"]


def word_code(word):
    return int(word * (1 << 20) + 0.5)


def run_guard(tmp_path, name=None, text=None):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the word guard bench")
    sources = list(SOURCES)
    if name is not None:
        patched = tmp_path / name
        patched.write_text(text)
        sources = [patched if s.name == name else s for s in sources]
    vvp = tmp_path / "guard.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "tb_regs_guard", "-o", str(vvp), *map(str, sources), str(BENCH)],
                   check=True)
    done = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=120, check=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert "enable_after_restart" in figures, done.stdout + done.stderr
    return figures


def test_guard_compares_with_the_searched_word(tmp_path):
    figures = run_guard(tmp_path)
    assert int(figures["bias_searched"]) == word_code(19.60)
    # 19.68 is 0.08 from 19.60, and each restart's search is made for the word that asked
    assert figures["walk_restarts"] == "0,1,0,1,0,1,0"
    assert int(figures["walk_searched"]) == word_code(19.84)
    assert (figures["small_writes"], figures["small_restarts"]) == ("6", "0")
    assert figures["large_step_restart"] == "1"
    assert figures["control_near_restart"] == "0"
    assert figures["control_searched_is_near"] == "1"
    assert figures["control_after_restart"] == "0"
    assert figures["enable_searched_is_same_edge"] == "1"
    assert figures["enable_after_restart"] == "0"


def test_guard_check_catches_the_previous_word_rule(tmp_path):
    # deliberate test bug, applied to a copy: the guard compares with the previous write
    text = (ROOT / "rtl" / "regs.sv").read_text()
    patched = text.replace("(new_word > searched_word) ? new_word - searched_word : searched_word - new_word",
                           "(new_word > word) ? new_word - word : word - new_word")
    assert patched != text
    figures = run_guard(tmp_path, "regs.sv", patched)
    assert figures["walk_restarts"] == "0,0,0,0,0,0,0"
    assert figures["small_restarts"] != "0"


def test_guard_check_catches_a_restart_that_keeps_the_old_word(tmp_path):
    # deliberate test bug, applied to a copy: search_start is not raised on a restart, so
    # the guard keeps the word of the search before it
    text = (ROOT / "rtl" / "seq.sv").read_text()
    patched = text.replace("(restart && state != IDLE && state != BIAS));", "1'b0);")
    assert patched != text
    figures = run_guard(tmp_path, "seq.sv", patched)
    assert figures["walk_restarts"] != "0,1,0,1,0,1,0"
    assert figures["control_searched_is_near"] == "0"
