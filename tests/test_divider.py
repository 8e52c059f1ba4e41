import numpy as np
import pytest

from convclock.measure import divider

FIN = 2.0e9
PERIOD = 1 / FIN
VDD = 3.3


def square(time, edges, width):
    high = np.zeros_like(time)
    for edge in edges:
        high[(time >= edge) & (time < edge + width)] = VDD
    return high


def bench_table(modulus, periods=5, op_delay=60e-12, cnt_delay=300e-12, div_delay=450e-12,
                swallow_at=None, wobble=0.0, step=PERIOD / 50):
    """A divider record with known delays; one period gets an extra cycle if asked."""
    time = np.arange(0, (periods + 2) * modulus * PERIOD + 2e-9, step)
    vin = 0.4 * np.sin(2 * np.pi * FIN * time)
    starts = []
    count = 0
    while True:
        count += modulus + (1 if swallow_at is not None and len(starts) == swallow_at else 0)
        if count * PERIOD > time[-1] - 2e-9:
            break
        starts.append(count * PERIOD)
    starts = np.array(starts)
    op_edges = starts + op_delay
    cnt_edges = op_edges + cnt_delay
    div_edges = cnt_edges + div_delay + wobble * (-1.0) ** np.arange(len(starts))
    vop = square(time, op_edges, 2 * PERIOD) - VDD / 2
    cnt = square(time, cnt_edges, 2 * PERIOD)
    div = square(time, div_edges, 4 * PERIOD)
    idd = np.full_like(time, 4e-3)
    return np.column_stack([time, vin, vop, cnt, div, idd])


def test_crossings_of_a_sine():
    time = np.linspace(0, 3e-9, 3001)
    edges = divider.crossings(time, np.sin(2 * np.pi * 1e9 * time), 0.0)
    assert np.allclose(edges, [1e-9, 2e-9], atol=1e-13)
    falls = divider.crossings(time, np.sin(2 * np.pi * 1e9 * time), 0.0, rising=False)
    assert np.allclose(falls, [0.5e-9, 1.5e-9, 2.5e-9], atol=1e-13)


def test_counts_and_delay_of_a_clean_divider():
    table = bench_table(20)
    result = divider.analyse(table, 20, VDD, periods=4)
    assert result["counts"] == [20, 20, 20, 20]
    assert result["count_ok"]
    # 810 ps spans almost two input cycles: the chain must find the causing edge
    assert result["delay"] == pytest.approx(810e-12, abs=2e-12)
    assert result["current"] == pytest.approx(4e-3, rel=1e-6)


def test_extra_cycle_is_caught():
    table = bench_table(16, periods=6, swallow_at=4)
    result = divider.analyse(table, 16, VDD, periods=4)
    assert 17 in result["counts"]
    assert not result["count_ok"]


def test_wrong_modulus_is_caught():
    table = bench_table(18)
    assert not divider.analyse(table, 19, VDD, periods=4)["count_ok"]


def fake(modulus, delay, ok=True, current=4e-3):
    return {"modulus": modulus, "counts": [modulus] * 4, "count_ok": ok, "delay": delay,
            "delay_min": delay - 1e-12, "delay_max": delay + 1e-12, "current": current}


@pytest.mark.parametrize("order", [1, -1])
def test_figures_pick_worst_in_either_order(order):
    results = [fake(16, 700e-12, current=3e-3), fake(17, 760e-12, ok=False, current=5e-3)][::order]
    found = divider.figures(results)
    assert found["divider_count_ok"] == 0
    assert found["divider_delay_spread_ps"] == pytest.approx(62.0)
    assert found["divider_current_ma"] == pytest.approx(5.0)
    assert found["divider_delay_ps_n16"] == pytest.approx(700.0)
    assert found["divider_delay_ps_n17"] == pytest.approx(760.0)


def test_all_good_gives_count_ok():
    assert divider.figures([fake(16, 7e-10), fake(24, 7e-10)])["divider_count_ok"] == 1


def test_missing_and_garbled_inputs_raise():
    table = bench_table(16)
    with pytest.raises(divider.MeasureError):
        divider.analyse(table[:, :5], 16, VDD, periods=4)
    broken = table.copy()
    broken[100, 4] = np.nan
    with pytest.raises(divider.MeasureError):
        divider.analyse(broken, 16, VDD, periods=4)
    flat = table.copy()
    flat[:, 4] = 0.0
    with pytest.raises(divider.MeasureError):
        divider.analyse(flat, 16, VDD, periods=4)
    with pytest.raises(divider.MeasureError):
        divider.figures([])
    with pytest.raises(divider.MeasureError):
        divider.chain_counts([], [1e-9], [1e-9], [1e-9, 2e-9])


def test_div_edge_next_to_an_input_edge_still_counts_exactly():
    # 1 ns total delay = 2 input cycles; +-10 ps puts div on either side of an input edge
    table = bench_table(16, op_delay=100e-12, cnt_delay=400e-12, div_delay=500e-12, wobble=10e-12,
                        step=PERIOD / 1000)
    result = divider.analyse(table, 16, VDD, periods=4)
    assert result["counts"] == [16, 16, 16, 16]
    assert result["delay_max"] - result["delay_min"] == pytest.approx(20e-12, abs=2e-12)


def test_change_plan_times_and_counts():
    times, expected = divider.change_plan(10e-9, 2e9, (16, 23, 24, 17), 0.1e-9, 0.3e-9)
    assert times[0] == pytest.approx(10.1e-9)
    assert times[1] == pytest.approx(10e-9 + 39 * 0.5e-9 - 0.3e-9)
    assert times[2] == pytest.approx(10e-9 + 39 * 0.5e-9 + 0.1e-9)
    assert expected == [16, 23, 24, 17, 17]
    with pytest.raises(divider.MeasureError):
        divider.change_plan(10e-9, 2e9, (16, 23, 24, 17), -0.1e-9, 0.3e-9)
