import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
REGS_BENCH = ROOT / "tests" / "rtl" / "tb_regs_range.sv"
MASH_BENCH = ROOT / "tests" / "rtl" / "tb_mash111.sv"

WRITE = re.compile(r"^write (\d+): before (\d+) after (\d+) refused ([01]) restart ([01]) cleared ([01]) "
                   r"low_status (\w+) enable ([01])$")
TOP = (28 << 20) - 1
# the bench's writes in order: (code, taken)
WRITES = [(19 << 20, True), (943718 + (18 << 20), False), (19921895, False), ((19 << 20) - 1, False),
          (27 << 20, True), (TOP, True), (28 << 20, False), ((32 << 20) - 1, False), (20 << 20, True)]
MASH_CYCLES = 20000


def tools():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the word range benches")


def run_registers(tmp_path, text=None):
    tools()
    source = ROOT / "rtl" / "regs.sv"
    if text is not None:
        source = tmp_path / "regs.sv"
        source.write_text(text)
    vvp = tmp_path / "range.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "tb_regs_range", "-o", str(vvp), str(source), str(REGS_BENCH)],
                   check=True)
    done = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=60, check=True)
    rows = [WRITE.match(line.strip()) for line in done.stdout.splitlines() if line.startswith("write ")]
    assert rows and all(rows), done.stdout + done.stderr
    sticky = re.findall(r"^sticky ([01])$", done.stdout, re.M)
    assert len(sticky) == 1, done.stdout
    return [[int(value, 16) if k == 6 else int(value) for k, value in enumerate(row.groups())] for row in rows], \
        int(sticky[0])


def word_code(word):
    return int(word * (1 << 20) + 0.5)


def test_known_codes():
    assert word_code(18.9) == WRITES[1][0] and word_code(18.999) == WRITES[2][0]
    assert word_code(19.0) == WRITES[0][0] and word_code(27.0) == WRITES[4][0]
    assert TOP / (1 << 20) == pytest.approx(28.0 - 2 ** -20)


def test_words_outside_19_to_below_28_are_refused(tmp_path):
    rows, sticky = run_registers(tmp_path)
    assert [row[0] for row in rows] == [code for code, _ in WRITES]
    held = 20 << 20
    for (code, taken), (written, before, after, refused, restart, cleared, low, enable) in zip(WRITES, rows):
        assert before == held, code
        assert after == (code if taken else held), code
        assert refused == (0 if taken else 1), code
        # a refused write never restarts the search; a taken one does when 0.05 from 20.0
        assert restart == (1 if taken and abs(code - (20 << 20)) >= 52429 else 0), code
        assert cleared == 0 and low == 0xffff and enable == 1, code
        held = after
    assert sticky == 1


def test_range_check_catches_an_upper_end_one_too_high(tmp_path):
    # deliberate test bug, applied to a copy: integer part 28 is taken
    text = (ROOT / "rtl" / "regs.sv").read_text()
    patched = text.replace("WORD_INT_HIGH = 5'd27;", "WORD_INT_HIGH = 5'd28;")
    assert patched != text
    rows, _ = run_registers(tmp_path, patched)
    assert [row[3] for row in rows if row[0] == 28 << 20] == [0]


def mash_moduli(tmp_path, integer, fraction):
    """(least n, greatest n, cycles where 16 + p differs from word_int + n) over MASH_CYCLES."""
    vvp = tmp_path / "mash.vvp"
    if not vvp.exists():
        tools()
        subprocess.run(["iverilog", "-g2012", "-s", "tb_mash111", "-o", str(vvp), str(ROOT / "rtl" / "mash111.sv"),
                        str(MASH_BENCH)], check=True)
    done = subprocess.run(["vvp", "-n", str(vvp), f"+word_int={integer}", f"+word_frac={fraction}",
                           f"+cycles={MASH_CYCLES}"], capture_output=True, text=True, timeout=120, check=True)
    rows = [line.split()[1:] for line in done.stdout.splitlines() if line.startswith("cycle ")]
    assert len(rows) == MASH_CYCLES, done.stdout[-500:]
    swings, wraps = [], 0
    for p, n in rows:
        swing = int(n, 2) - (16 if n[0] == "1" else 0)
        swings.append(swing)
        wraps += 16 + int(p, 2) != integer + swing
    return min(swings), max(swings), wraps


def test_legal_ends_are_the_modulators_own(tmp_path):
    half = 1 << 19
    # the ends of the legal range keep every modulus, and the swing reaches -3 and +4 there,
    # so 18.5 and 28.5 wrap
    assert mash_moduli(tmp_path, 19, 0)[::2] == (-3, 0)
    assert mash_moduli(tmp_path, 19, half) == (-3, 4, 0)
    assert mash_moduli(tmp_path, 27, half) == (-3, 4, 0)
    assert mash_moduli(tmp_path, 27, (1 << 20) - 1)[1:] == (4, 0)
    assert mash_moduli(tmp_path, 18, half)[2] > 0
    assert mash_moduli(tmp_path, 18, word_code(18.9) - (18 << 20))[2] > 0
    assert mash_moduli(tmp_path, 28, half)[2] > 0
