"""Bit-exact reference of rtl/mash111.sv and the quantization noise of an m-th order MASH."""

import math
import numbers

import numpy as np

FRACTION_BITS = 20
MODULUS = 1 << FRACTION_BITS
OFFSET = 16
RESET_P = 4
WORD_MIN = 19.5
WORD_MAX = 20.5
N_MIN = -3
N_MAX = 4


def _integer(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise TypeError(f"{name} must be an integer, got {value!r}")
    return int(value)


def check_code(integer, fraction):
    """Raise unless (integer, fraction) is a word from 19.5 to 20.5."""
    integer = _integer(integer, "integer")
    fraction = _integer(fraction, "fraction")
    if not 0 <= fraction < MODULUS:
        raise ValueError(f"fraction code {fraction} is outside 0..{MODULUS - 1}")
    word = integer + fraction / MODULUS
    if not WORD_MIN <= word <= WORD_MAX:
        raise ValueError(f"word {word} (integer {integer}, fraction code {fraction}) "
                         f"is outside {WORD_MIN}..{WORD_MAX}")
    return integer, fraction


def word_code(word):
    """Integer part and 20-bit fraction code of a word, rounded to the nearest code."""
    word = float(word)
    if not math.isfinite(word) or not WORD_MIN <= word <= WORD_MAX:
        raise ValueError(f"word {word} is outside {WORD_MIN}..{WORD_MAX}")
    integer = math.floor(word)
    fraction = round((word - integer) * MODULUS)
    if fraction == MODULUS:
        integer, fraction = integer + 1, 0
    return check_code(integer, fraction)


class Mash111:
    """The RTL's registers, stepped once a clk_div cycle."""

    def __init__(self, integer, fraction, odd_lsb=True):
        self.integer, self.fraction = check_code(integer, fraction)
        self.odd_lsb = bool(odd_lsb)
        self.reset()

    @property
    def effective_fraction(self):
        return self.fraction | 1 if self.odd_lsb else self.fraction

    def reset(self):
        self.acc = [0, 0, 0]
        self.c1_d = [0, 0]
        self.c2_d = [0, 0]
        self.c3_d = [0, 0]
        self.n_mash = 0
        self.p = RESET_P

    def step(self):
        # accumulator cascade, each stage on the registered residue of the one before
        c1, residue1 = divmod(self.acc[0] + self.effective_fraction, MODULUS)
        c2, residue2 = divmod(self.acc[1] + self.acc[0], MODULUS)
        c3, residue3 = divmod(self.acc[2] + self.acc[1], MODULUS)

        # error cancellation, z^-2 c1 + z^-1 (1 - z^-1) c2 + (1 - z^-1)^2 c3
        n_mash = (self.c1_d[1] + (self.c2_d[0] - self.c2_d[1])
                  + (c3 - 2 * self.c3_d[0] + self.c3_d[1]))

        self.acc = [residue1, residue2, residue3]
        self.c1_d = [c1, self.c1_d[0]]
        self.c2_d = [c2, self.c2_d[0]]
        self.c3_d = [c3, self.c3_d[0]]
        self.n_mash = n_mash
        self.p = (self.integer + n_mash - OFFSET) & 0xF
        return self.n_mash, self.p


def run(integer, fraction, cycles, odd_lsb=True):
    """n_mash and p after each of the first `cycles` clk_div edges that follow reset."""
    cycles = _integer(cycles, "cycles")
    if cycles <= 0:
        raise ValueError(f"cycles must be positive, got {cycles}")
    mash = Mash111(integer, fraction, odd_lsb)
    n_mash = np.empty(cycles, dtype=np.int64)
    p = np.empty(cycles, dtype=np.int64)
    for k in range(cycles):
        n_mash[k], p[k] = mash.step()
    return n_mash, p


def quantization_psd(f, order=3, sample_rate=1.0):
    """Two-sided PSD of the MASH output's quantization noise, in modulus steps squared per Hz.

    S(f) = (T / 12) (2 sin(pi f T))^(2m), from M. H. Perrott, M. D. Trott and C. G. Sodini,
    "A Modeling Approach for Sigma-Delta Fractional-N Frequency Synthesizers Allowing
    Straightforward Noise Analysis", IEEE Journal of Solid-State Circuits, 2002, Section VI-D.
    With the default sample rate of 1, f is in cycles a sample and S per unit of that.
    """
    m = _integer(order, "order")
    if m < 1:
        raise ValueError(f"order must be at least 1, got {m}")
    if not sample_rate > 0:
        raise ValueError(f"sample rate must be positive, got {sample_rate}")
    T = 1.0 / sample_rate
    f = np.asarray(f, dtype=float)
    return (T / 12) * (2 * np.sin(np.pi * f * T)) ** (2 * m)
