"""Compile mash111, run bench/mash_cosim.sp in ngspice and compare it with the Python reference."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

from convclock import mash, spice

ROOT = Path(__file__).resolve().parents[2]
VVP = "build/rtl/mash111.vvp"
FILES = ["bench/mash_dcosim.inc", VVP]
RESET_N = mash.OFFSET + mash.RESET_P


def compile_vvp():
    """The Makefile's command for build/rtl/mash111.vvp, written through a temporary file."""
    (ROOT / "build" / "rtl").mkdir(parents=True, exist_ok=True)
    # concurrent runs must never copy a half-written file
    partial = f"{VVP}.{os.getpid()}"
    subprocess.run(["iverilog", "-g2012", "-s", "mash111", "-o", partial, "rtl/mash111.sv"],
                   cwd=ROOT, check=True)
    os.replace(ROOT / partial, ROOT / VVP)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--word-int", type=int, default=19)
    parser.add_argument("--word-frac", type=int, default=629147)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/runs/mash/cosim-tt")
    args = parser.parse_args(argv)

    mash.check_code(args.word_int, args.word_frac)
    compile_vvp()

    setup = spice.Setup.from_environment(args.corner, cells=[])
    params = {"word_int": args.word_int, "word_frac": args.word_frac}
    result = spice.run("bench/mash_cosim.sp", ROOT / args.out, setup, params, files=FILES)

    # the deck's samples are the outputs after the first `cycles` edges that follow reset
    cycles = int(result["cycles"])
    _, p = mash.run(args.word_int, args.word_frac, cycles)
    expected = {
        "cycles": 200,
        "n_sum": int(mash.OFFSET * cycles + p.sum()),
        "n_min": int(mash.OFFSET + p.min()),
        "n_max": int(mash.OFFSET + p.max()),
        "p_invalid": 0,
        "n_reset_min": RESET_N,
        "n_reset_max": RESET_N,
    }
    failures = []
    for name, value in expected.items():
        print(f"{name} = {result[name]:g} (reference {value})")
        if result[name] != value:
            failures.append(name)

    # cycle by cycle from the deck's fall and n columns
    rows = result.table("mash_samples.txt")
    if any(len(row) != 4 for row in rows):
        raise spice.SimulationError("mash_samples.txt: expected four columns")
    sampled = [int(row[3]) for row in rows if row[1] == 1.0]
    reference = [int(mash.OFFSET + value) for value in p]
    first_difference = next((k for k, (a, b) in enumerate(zip(sampled, reference)) if a != b), None)
    if len(sampled) != cycles or first_difference is not None:
        failures.append(f"sequence (first difference at cycle {first_difference}, "
                        f"{len(sampled)} samples)")
    print(f"cycles_equal = {sum(a == b for a, b in zip(sampled, reference))}")
    print(f"n_mean = {result['n_mean']:.6g} (word {args.word_int + args.word_frac / mash.MODULUS:.6f})")
    print(f"run folder: {result.folder}")
    if failures:
        print(f"mismatch in {', '.join(failures)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
