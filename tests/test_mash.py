import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from convclock import mash

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "mash111.sv"
BENCH = ROOT / "tests" / "rtl" / "tb_mash111.sv"
BUILD = ROOT / "build" / "rtl"

WORDS = [19.5, 19.6, 20.0, 20.25, 20.5]
SPECTRUM_CODE = (19, 629147)
SPECTRUM_BAND = (0.05, 0.45)
SPECTRUM_TOLERANCE_DB = 0.5


# spectrum against Perrott's formula

def band_errors_db(frequency, psd, expected):
    """Mean measured over expected power in eight sub-bands, in dB."""
    edges = np.linspace(*SPECTRUM_BAND, 9)
    errors = []
    for low, high in zip(edges[:-1], edges[1:]):
        chosen = (frequency >= low) & (frequency < high)
        if chosen.sum() < 20:
            raise ValueError(f"only {chosen.sum()} bins from {low} to {high}")
        errors.append(10 * np.log10(np.mean(psd[chosen] / expected[chosen])))
    return np.array(errors)


@pytest.fixture(scope="module")
def spectrum():
    n_mash, _ = mash.run(*SPECTRUM_CODE, 1 << 16)
    frequency, psd = signal.welch(n_mash.astype(float), fs=1.0, window="hann", nperseg=1024,
                                  noverlap=512, detrend="constant", return_onesided=False)
    return frequency, psd


def test_spectrum_matches_third_order_formula(spectrum):
    frequency, psd = spectrum
    errors = band_errors_db(frequency, psd, mash.quantization_psd(frequency, order=3))
    assert np.all(np.abs(errors) <= SPECTRUM_TOLERANCE_DB), errors


def test_spectrum_check_catches_wrong_order_and_power(spectrum):
    frequency, psd = spectrum
    second_order = band_errors_db(frequency, psd, mash.quantization_psd(frequency, order=2))
    doubled = band_errors_db(frequency, psd, 2 * mash.quantization_psd(frequency, order=3))
    assert np.max(np.abs(second_order)) > 3 * SPECTRUM_TOLERANCE_DB
    assert np.all(np.abs(doubled) > 4 * SPECTRUM_TOLERANCE_DB)


def test_formula_values():
    assert mash.quantization_psd(0.5, order=1) == pytest.approx(4 / 12)
    assert mash.quantization_psd(0.5, order=3) == pytest.approx(64 / 12)
    assert mash.quantization_psd(1 / 6, order=3) == pytest.approx(1 / 12)
    # per Hz at 100 MHz: T / 12 times the same shape
    assert mash.quantization_psd(25e6, order=3, sample_rate=100e6) == pytest.approx(8 / 12 / 100e6)


# range and mean

@pytest.mark.parametrize("word", WORDS)
def test_output_range(word):
    integer, fraction = mash.word_code(word)
    n_mash, p = mash.run(integer, fraction, 1 << 14)
    assert n_mash.min() >= mash.N_MIN and n_mash.max() <= mash.N_MAX
    assert p.min() >= 0 and p.max() <= 8
    np.testing.assert_array_equal(p, integer - mash.OFFSET + n_mash)


def test_busy_word_reaches_both_ends():
    n_mash, _ = mash.run(*SPECTRUM_CODE, 1 << 14)
    assert n_mash.min() == mash.N_MIN and n_mash.max() == mash.N_MAX


@pytest.mark.parametrize("word", WORDS)
@pytest.mark.parametrize("odd_lsb", [True, False])
def test_mean_equals_fraction(word, odd_lsb):
    integer, fraction = mash.word_code(word)
    cycles = 1 << 14
    modulator = mash.Mash111(integer, fraction, odd_lsb)
    total = 0
    residues = [0, 0, 0]
    for _ in range(cycles):
        total += modulator.step()[0]
        residues = residues[1:] + [modulator.acc[2]]
    x = modulator.effective_fraction
    assert x == (fraction | 1 if odd_lsb else fraction)

    # the first stage's carry comes two cycles late, and the shaped error telescopes to a
    # second difference of the last residues
    assert total * mash.MODULUS == (cycles - 2) * x - (residues[2] - 2 * residues[1] + residues[0])
    assert abs(total / cycles - x / mash.MODULUS) < 4 / cycles


def test_word_code():
    assert mash.word_code(19.5) == (19, 1 << 19)
    assert mash.word_code(20.5) == (20, 1 << 19)
    assert mash.word_code(20.0) == (20, 0)
    assert mash.word_code(20.25) == (20, 1 << 18)
    assert mash.word_code(19.6) == (19, 629146)
    assert mash.word_code(20.0 - 2**-22) == (20, 0)


def test_reset_state_and_idle_word():
    modulator = mash.Mash111(20, 0, odd_lsb=False)
    assert (modulator.n_mash, modulator.p) == (0, mash.RESET_P)
    n_mash, p = mash.run(20, 0, 1000, odd_lsb=False)
    assert not n_mash.any() and np.all(p == 4)


# garbled input

@pytest.mark.parametrize("word", [19.49, 20.51, 21.0, -20.0, float("nan"), float("inf"), "abc"])
def test_word_out_of_range_raises(word):
    with pytest.raises((ValueError, TypeError)):
        mash.word_code(word)


@pytest.mark.parametrize("integer, fraction", [
    (21, 0), (19, 0), (19, (1 << 19) - 1), (20, (1 << 19) + 1), (20, -1), (19, 1 << 20),
    (16, 0), (20, 0.5), (20.0, 0), (True, 0), ("20", 0), (20, None),
])
def test_code_out_of_range_raises(integer, fraction):
    with pytest.raises((ValueError, TypeError)):
        mash.Mash111(integer, fraction)


@pytest.mark.parametrize("cycles", [0, -1, 2.5, None])
def test_bad_cycle_count_raises(cycles):
    with pytest.raises((ValueError, TypeError)):
        mash.run(20, 0, cycles)


@pytest.mark.parametrize("order, rate", [(0, 1.0), (-3, 1.0), (2.5, 1.0), (3, 0.0), (3, -1.0)])
def test_bad_formula_arguments_raise(order, rate):
    with pytest.raises((ValueError, TypeError)):
        mash.quantization_psd(0.1, order=order, sample_rate=rate)


# RTL in Icarus against the reference

def parse_bench(text, cycles):
    """Reset and cycle lines of the testbench as (kind, p, n_mash) with n_mash signed."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("reset", "cycle"):
            continue
        if len(fields) != 3 or len(fields[1]) != 4 or len(fields[2]) != 4:
            raise ValueError(f"garbled testbench line '{line}'")
        p = int(fields[1], 2)
        n_mash = int(fields[2], 2)
        rows.append((fields[0], p, n_mash - 16 if n_mash >= 8 else n_mash))
    if sum(kind == "cycle" for kind, _, _ in rows) != cycles:
        raise ValueError(f"expected {cycles} cycle lines, got {len(rows)} lines")
    return rows


def expected_rows(integer, fraction, cycles, odd_lsb, reset_at=0):
    modulator = mash.Mash111(integer, fraction, odd_lsb)
    rows = [("reset", modulator.p, modulator.n_mash)]
    for k in range(1, cycles + 1):
        n_mash, p = modulator.step()
        rows.append(("cycle", p, n_mash))
        if k == reset_at:
            modulator.reset()
            rows.append(("reset", modulator.p, modulator.n_mash))
    return rows


@pytest.fixture(scope="module")
def bench_builds():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the RTL comparison")
    BUILD.mkdir(parents=True, exist_ok=True)
    builds = {}
    for odd_lsb in (True, False):
        target = BUILD / f"tb_mash111_odd{int(odd_lsb)}.vvp"
        subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "tb_mash111",
                        f"-Ptb_mash111.ODD_LSB={int(odd_lsb)}", "-o", str(target),
                        str(RTL), str(BENCH)], check=True, capture_output=True, text=True)
        builds[odd_lsb] = target
    return builds


def first_difference(rows, expected):
    """None when the rows agree, else the first row where they part, kept short because
    pytest's own diff of two 3000-row lists takes many minutes."""
    for index, (row, want) in enumerate(zip(rows, expected)):
        if row != want:
            return f"row {index}: RTL {row}, reference {want}"
    if len(rows) != len(expected):
        return f"{len(rows)} rows from the RTL, {len(expected)} from the reference"
    return None


def run_bench(builds, integer, fraction, cycles, odd_lsb, reset_at=0):
    done = subprocess.run(["vvp", "-n", str(builds[odd_lsb]), f"+word_int={integer}",
                           f"+word_frac={fraction}", f"+cycles={cycles}",
                           f"+reset_at={reset_at}"], capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"vvp exit {done.returncode}: {done.stdout}{done.stderr}")
    return parse_bench(done.stdout, cycles)


@pytest.mark.parametrize("integer, fraction, odd_lsb", [
    (19, 1 << 19, True), (19, 629146, True), (20, 0, True), (20, 1 << 18, True),
    (20, 1 << 19, True), (19, 629147, False), (20, 1 << 18, False), (20, 0, False),
])
def test_rtl_matches_reference(bench_builds, integer, fraction, odd_lsb):
    cycles = 3000
    rows = run_bench(bench_builds, integer, fraction, cycles, odd_lsb)
    difference = first_difference(rows, expected_rows(integer, fraction, cycles, odd_lsb))
    assert difference is None, difference


def test_rtl_reset_mid_run(bench_builds):
    cycles, reset_at = 600, 333
    rows = run_bench(bench_builds, 19, 629147, cycles, True, reset_at)
    difference = first_difference(rows, expected_rows(19, 629147, cycles, True, reset_at))
    assert difference is None, difference
    assert ("reset", 4, 0) in rows[reset_at + 1:reset_at + 3]


def test_first_difference_names_the_row():
    rows = [("reset", 4, 0), ("cycle", 5, 1), ("cycle", 3, -1)]
    assert first_difference(rows, list(rows)) is None
    assert first_difference(rows, rows[:2] + [("cycle", 3, 0)]) == \
        "row 2: RTL ('cycle', 3, -1), reference ('cycle', 3, 0)"
    assert first_difference(rows[:2], rows) == "2 rows from the RTL, 3 from the reference"


def test_bench_parser_rejects_garbled_output():
    with pytest.raises(ValueError):
        parse_bench("reset 0100 0000\ncycle 01x1 0000\n", 1)
    with pytest.raises(ValueError):
        parse_bench("reset 0100 0000\ncycle 0101 0001\n", 2)
    with pytest.raises(ValueError):
        parse_bench("reset 0100 0000\ncycle 0101\n", 1)


def test_rtl_synthesises_in_yosys():
    if shutil.which("yosys") is None:
        pytest.fail("yosys is needed for the synthesis check")
    done = subprocess.run(["yosys", "-q", "-p",
                           f"read_slang {RTL}; synth -top mash111; check -assert; "
                           "select -assert-none t:$_DLATCH*"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
