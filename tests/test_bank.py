import numpy as np
import pytest

from convclock import spice
from convclock.measure import bank

VDD = 3.3


def code_traces(codes, hold=1e-6, tau=20e-9, slow_from=None, step=2e-9, slow_units=()):
    """Ideal bits and unit gates for a code sequence; each gate settles exponentially.

    Units listed in slow_units settle with 1.5 tau.
    """
    time = np.arange(0, hold * len(codes), step)
    index = np.minimum((time // hold).astype(int), len(codes) - 1)
    band = np.array(codes)[index]
    traces = {bit: VDD * ((band >> i) & 1).astype(float) for i, bit in enumerate(bank.BITS)}
    slow_start = np.inf if slow_from is None else slow_from * hold
    traces["slow"] = np.where(time >= slow_start, VDD, 0.0)
    for unit in range(bank.UNITS):
        constant = 1.5 * tau if unit in slow_units else tau
        level = np.zeros_like(time)
        value = VDD if codes[0] > unit else 0.0
        for k, code in enumerate(codes):
            inside = index == k
            target = VDD if code > unit else 0.0
            elapsed = time[inside] - k * hold
            level[inside] = target + (value - target) * np.exp(-elapsed / constant)
            value = level[inside][-1]
        traces[f"u{unit}"] = level
    return time, traces


def write_table(path, time, traces, names):
    header = "time " + " ".join(f"v({name})" for name in names)
    rows = [" ".join(f"{value:.9e}" for value in [t] + [traces[n][i] for n in names])
            for i, t in enumerate(time)]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


FAST = [0, 15, 7, 8, 3, 12, 1, 14]


def test_band_and_expected_units():
    time, traces = code_traces([0, 5, 15, 8])
    band = bank.band_trace(traces, VDD)
    assert band[0] == 0 and band[-1] == 8
    assert list(bank.expected_units(8)) == [True] * 8 + [False] * 7
    assert not np.any(bank.expected_units(0))
    assert np.all(bank.expected_units(15))


def test_code_check_clean_run():
    codes = FAST + [5, 9]
    time, traces = code_traces(codes, slow_from=8)
    errors, seen, wrong = bank.code_check(time, traces, VDD)
    assert errors == 0 and wrong == []
    assert seen[False] == set(FAST) and seen[True] == {5, 9}


def test_code_check_catches_a_wrong_unit():
    time, traces = code_traces(FAST)
    # unit 7 stuck low: wrong at every code above 7, that is 15, 8, 12 and 14
    traces["u7"] = np.zeros_like(time)
    errors, _, wrong = bank.code_check(time, traces, VDD)
    assert errors == 4
    assert sorted(code for code, unit, _ in wrong) == [8, 12, 14, 15]
    assert {unit for _, unit, _ in wrong} == {7}


def test_code_check_catches_swapped_units():
    time, traces = code_traces(FAST)
    traces["u3"], traces["u11"] = traces["u11"], traces["u3"]
    errors, _, _ = bank.code_check(time, traces, VDD)
    # only codes 7 and 8 have unit 3 on and unit 11 off, so each is wrong twice
    assert errors == 4


def test_fast_settling_known_time_constant():
    time, traces = code_traces(FAST, tau=20e-9, step=0.5e-9)
    # full-swing step to within 5 %: tau ln 20
    assert bank.fast_settling(time, traces, VDD) * 1e9 == pytest.approx(20 * np.log(20), abs=0.5)


@pytest.mark.parametrize("codes", [[0, 15, 7], [15, 0, 7]])
def test_fast_settling_takes_the_slowest_unit(codes):
    time, traces = code_traces(codes, tau=20e-9, step=0.5e-9, slow_units=(4,))
    assert bank.fast_settling(time, traces, VDD) * 1e9 == pytest.approx(30 * np.log(20), abs=0.6)


def test_fast_settling_ignores_slow_high_changes():
    time, traces = code_traces([0, 15], slow_from=1)
    with pytest.raises(bank.MeasureError):
        bank.fast_settling(time, traces, VDD)


def test_settle_time_fails_when_never_settled():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(bank.MeasureError):
        bank.settle_time(time, VDD * time / 1e-6, 0.0, 0.05)


def linear_ramp(slope, rising=True, length=300e-6, step=0.2e-6, vdd=VDD):
    time = np.arange(0, length, step)
    rise = np.clip(slope * time, 0, vdd)
    return time, (rise if rising else vdd - rise)


@pytest.mark.parametrize("rising", [True, False])
def test_ramp_figures_known_slope(rising):
    time, gate = linear_ramp(25e3, rising)
    figures = bank.ramp_figures(time, gate, rising, VDD)
    assert figures["10_90_us"] == pytest.approx(0.8 * VDD / 25e3 * 1e6, rel=1e-3)
    assert figures["slope_mv_per_us"] == pytest.approx(25.0, rel=1e-3)
    assert figures["turn_on_us"] == pytest.approx(0.7 / 25e3 * 1e6, rel=1e-3)
    # within 1 % of the swing: 99 % of it for a rise, and 99 % for a fall too
    assert figures["swing_us"] == pytest.approx(0.99 * VDD / 25e3 * 1e6, rel=2e-3)
    # into the turn-on region: up to 0.5 V, or down from vdd to 1.2 V
    reach = 0.5 if rising else VDD - 1.2
    assert figures["reach_us"] == pytest.approx(reach / 25e3 * 1e6, rel=2e-3)


def two_slope_ramp(rising, knee, fast_us=1.0, slope=25e3, length=300e-6, step=0.05e-6, vdd=VDD):
    """Linear to the knee in fast_us, then at the slow slope to the rail."""
    time = np.arange(0, length, step)
    travel = knee if rising else vdd - knee
    moved = np.where(time < fast_us * 1e-6, travel * time / (fast_us * 1e-6),
                     travel + slope * (time - fast_us * 1e-6))
    moved = np.clip(moved, 0, vdd)
    return time, (moved if rising else vdd - moved)


@pytest.mark.parametrize("rising, knee", [(True, 0.4), (False, 1.1)])
def test_ramp_figures_two_slopes(rising, knee):
    figures = bank.ramp_figures(*two_slope_ramp(rising, knee), rising, VDD)
    # the slope is the slow one, whatever the fast path did before
    assert figures["slope_mv_per_us"] == pytest.approx(25.0, rel=2e-3)
    # rising: 0.1 V after the knee at 0.4 V; falling: the fast path passes 1.2 V within its 1 us
    reach = 1.0 + 0.1 / 25e3 * 1e6 if rising else (VDD - 1.2) / (VDD - knee) * 1.0
    assert figures["reach_us"] == pytest.approx(reach, abs=0.01)
    assert figures["turn_on_us"] < 0.7 / 25e3 * 1e6


def test_ramp_figures_twice_the_slope_halves_the_times():
    slow = bank.ramp_figures(*linear_ramp(25e3), True, VDD)
    fast = bank.ramp_figures(*linear_ramp(50e3), True, VDD)
    assert fast["10_90_us"] == pytest.approx(slow["10_90_us"] / 2, rel=2e-3)
    assert fast["swing_us"] == pytest.approx(slow["swing_us"] / 2, rel=3e-3)


def test_ramp_figures_reject_the_wrong_way_and_unsettled():
    time, gate = linear_ramp(25e3, rising=True)
    with pytest.raises(bank.MeasureError):
        bank.ramp_figures(time, gate, False, VDD)
    time, gate = linear_ramp(10e3, rising=True)
    with pytest.raises(bank.MeasureError):
        bank.ramp_figures(time, gate, True, VDD)
    time, gate = linear_ramp(25e3, rising=True)
    with pytest.raises(bank.MeasureError):
        bank.ramp_figures(time, 0.5 * gate, True, VDD)


def ramp_run(t_in=5e-6, t_out=405e-6, slope=25e3, step=0.2e-6):
    time = np.arange(0, 805e-6, step)
    b3 = np.where((time >= t_in) & (time < t_out), VDD, 0.0)
    up = np.clip(slope * (time - t_in), 0, VDD)
    down = np.clip(slope * (time - t_out), 0, VDD)
    gate = np.where(time < t_out, up, VDD - down)
    return time, {"b3": b3, "u6": np.full_like(time, VDD), "u7": gate,
                  "u8": np.zeros_like(time)}


def test_split_ramp_times_from_each_code_change():
    time, traces = ramp_run(t_in=5e-6, t_out=405e-6)
    ramps = bank.split_ramp(time, traces, VDD)
    t_in, v_in = ramps["in"]
    t_out, v_out = ramps["out"]
    assert t_in[0] == 0 and t_out[0] == 0
    # 1 V is 40 us after each change, up for in and down for out
    assert np.interp(40e-6, t_in, v_in) == pytest.approx(1.0, abs=0.01)
    assert np.interp(40e-6, t_out, v_out) == pytest.approx(VDD - 1.0, abs=0.01)
    assert bank.ramp_figures(t_in, v_in, True, VDD)["turn_on_us"] == pytest.approx(28, rel=0.01)


def test_split_ramp_rejects_a_moving_neighbour_and_extra_steps():
    time, traces = ramp_run()
    traces["u8"] = traces["u7"].copy()
    with pytest.raises(bank.MeasureError):
        bank.split_ramp(time, traces, VDD)
    time, traces = ramp_run()
    traces["b3"] = np.where(time > 600e-6, VDD, traces["b3"])
    with pytest.raises(bank.MeasureError):
        bank.split_ramp(time, traces, VDD)


@pytest.mark.parametrize("order", [(-40.0, 125.0), (125.0, -40.0)])
def test_summary_picks_fastest_and_longest(order):
    figures = {
        -40.0: {"gate_in_10_90_us": 120.0, "gate_out_10_90_us": 118.0, "gate_in_swing_us": 150.0,
                "gate_out_swing_us": 158.0, "gate_in_turn_on_us": 34.0, "gate_out_turn_on_us": 35.0,
                "gate_in_reach_us": 0.6, "gate_out_reach_us": 1.7, "bankdrv_supply_ua": 18.0},
        125.0: {"gate_in_10_90_us": 80.0, "gate_out_10_90_us": 79.0, "gate_in_swing_us": 101.0,
                "gate_out_swing_us": 100.0, "gate_in_turn_on_us": 20.0, "gate_out_turn_on_us": 19.5,
                "gate_in_reach_us": 2.4, "gate_out_reach_us": 0.9, "bankdrv_supply_ua": 26.0},
    }
    ramps = {temp: {"figures": figures[temp]} for temp in order}
    result = bank.summary(ramps)
    assert result["gate_10_90_min_us"] == 79.0
    assert result["gate_turn_on_min_us"] == 19.5
    assert result["gate_swing_max_us"] == 158.0
    assert result["gate_swing_max_cycles"] == 15800
    assert result["bankdrv_supply_max_ua"] == 26.0
    assert result["gate_reach_max_us"] == 2.4


def test_read_table_round_trip_and_garbled(tmp_path):
    time, traces = code_traces([0, 15], hold=0.1e-6)
    path = tmp_path / "codes.txt"
    write_table(path, time, traces, bank.CODE_SIGNALS)
    read_time, read = bank.read_table(path, bank.CODE_SIGNALS)
    assert read_time == pytest.approx(time)
    assert read["u9"] == pytest.approx(traces["u9"], abs=1e-6)

    with pytest.raises(bank.MeasureError):
        bank.read_table(tmp_path / "missing.txt", bank.CODE_SIGNALS)
    with pytest.raises(bank.MeasureError):
        bank.read_table(path, bank.RAMP_SIGNALS)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:5] + [lines[5].rsplit(" ", 1)[0]] + lines[6:]) + "\n")
    with pytest.raises(bank.MeasureError):
        bank.read_table(path, bank.CODE_SIGNALS)
    path.write_text("\n".join(lines[:5] + ["nan " + lines[5].split(" ", 1)[1]] + lines[6:]))
    with pytest.raises(bank.MeasureError):
        bank.read_table(path, bank.CODE_SIGNALS)
    path.write_text(lines[0] + "\n")
    with pytest.raises(bank.MeasureError):
        bank.read_table(path, bank.CODE_SIGNALS)


def test_check_supply_catches_a_wrong_corner():
    _, traces = code_traces([0, 15])
    bank.check_supply(traces, bank.BITS, VDD)
    with pytest.raises(bank.MeasureError):
        bank.check_supply(traces, bank.BITS, 3.465)


def test_netlist_adds_the_cell_once():
    setup = spice.Setup("tt", "", "* cells\n", 27.0, 3.3, {})
    text = bank.netlist(setup)
    assert text.lower().count(".subckt bankdrv") == 1
    setup.netlist = text
    assert bank.netlist(setup) == text


def start_traces(tau_n=50e-9, tau_p=50e-9, nbias_final=0.9, vsg_final=1.1):
    time = np.arange(0, 3e-6, 1e-9)
    supply = np.clip(time / 200e-9, 0, 1) * VDD
    since = np.clip(time - 200e-9, 0, None)
    nbias = nbias_final * (1 - np.exp(-since / tau_n))
    pbias = supply - vsg_final * (1 - np.exp(-since / tau_p))
    return time, {"vdd_drv": supply, "xdrv.nbias": nbias, "xdrv.pbias": pbias}


@pytest.mark.parametrize("tau_n, tau_p", [(50e-9, 100e-9), (100e-9, 50e-9)])
def test_bias_start_takes_the_later_line(tau_n, tau_p):
    time, traces = start_traces(tau_n, tau_p)
    # the supply passes 1 % at 2 ns; the slower line is within 5 % at 200 ns + 100 ns ln 20
    expected = 200e-9 + 100e-9 * np.log(20) - 2e-9
    assert bank.bias_start(time, traces, VDD) == pytest.approx(expected, abs=2e-9)


def test_bias_start_fails_when_the_reference_stays_off():
    time, traces = start_traces(nbias_final=0.0)
    with pytest.raises(bank.MeasureError):
        bank.bias_start(time, traces, VDD)
    time, traces = start_traces()
    with pytest.raises(bank.MeasureError):
        bank.bias_start(time, traces, 3.465)
