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


def fake(modulus, delay, ok=True, current=4e-3, vbc_pre=-0.1, vbc_c2c=-0.2, vbc_tail=-0.3):
    return {"modulus": modulus, "counts": [modulus] * 4, "count_ok": ok, "delay": delay,
            "delay_min": delay - 1e-12, "delay_max": delay + 1e-12, "current": current,
            "vbc": {"prescaler": (vbc_pre, f"prescaler_xq{modulus}"),
                    "cml2cmos": (vbc_c2c, f"cml2cmos_xq{modulus}"),
                    "tail": (vbc_tail, f"prescaler_xqt{modulus}")}}


@pytest.mark.parametrize("order", [1, -1])
def test_figures_pick_worst_in_either_order(order):
    results = [fake(16, 700e-12, current=3e-3, vbc_pre=0.05, vbc_c2c=-0.4, vbc_tail=0.8),
               fake(17, 760e-12, ok=False, current=5e-3, vbc_pre=-0.2, vbc_c2c=-0.1)][::order]
    found = divider.figures(results)
    assert found["divider_vbc_prescaler_v"] == pytest.approx(0.05)
    assert found["divider_vbc_cml2cmos_v"] == pytest.approx(-0.1)
    assert found["divider_vbc_tail_v"] == pytest.approx(0.8)
    # the tails are listed but the judged figure is the pairs'
    assert found["divider_vbc_max_v"] == pytest.approx(0.05)
    assert divider.worst_devices(results) == {"prescaler": "prescaler_xq16",
                                              "cml2cmos": "cml2cmos_xq17",
                                              "tail": "prescaler_xqt16"}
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


NETLIST = """
.subckt prescaler vdd vss ckp ckn p0 p1 mi op on mo ib
XQinp vdd ckp eip vss npn13G2 Nx=2
XQa2d1 op ma2p eda2 vss npn13G2 Nx=1  $ a comment
XQa2d2 on ma2n eda2 vss npn13G2 Nx=1
XQt ta2 nb tea2 vss npn13G2
+ Nx=1
XRl vdd op vss rppd w=0.5u l=5.6u
.ends prescaler
.subckt cml2cmos vdd vss inp inn out ib
XQp c2n esp tail vss npn13G2 Nx=2
XQn c2p esn tail vss npn13G2 Nx=2
.ends cml2cmos
"""

LEVEL = """
.subckt mmd vdd vss ckp ckn p0 p1 p2 p3 ib_pre ib_c2c div cnt
xpre vdd vss ckp ckn p0r p1r mo3 op on mo1 ib_pre prescaler
xc2c vdd vss op on cnt ib_c2c cml2cmos
.ends mmd
"""

TOP = "xmmd vdd 0 ckp ckn p0 p1 p2 p3 ib_pre ib_c2c div cnt mmd"


def test_cml_transistors_named_as_ngspice_names_them():
    devices = divider.cml_transistors(NETLIST + LEVEL, TOP)
    assert devices == [
        ("prescaler_xqa2d1", "xmmd.xpre.ma2p", "xmmd.op", "prescaler"),
        ("prescaler_xqa2d2", "xmmd.xpre.ma2n", "xmmd.on", "prescaler"),
        ("prescaler_xqt", "xmmd.xpre.nb", "xmmd.xpre.ta2", "tail"),
        ("cml2cmos_xqp", "xmmd.xc2c.esp", "xmmd.xc2c.c2n", "cml2cmos"),
        ("cml2cmos_xqn", "xmmd.xc2c.esn", "xmmd.xc2c.c2p", "cml2cmos"),
    ]


def test_cml_transistors_need_both_cells():
    with pytest.raises(divider.MeasureError):
        divider.cml_transistors(NETLIST.replace("XQp c2n esp tail vss npn13G2 Nx=2\n", "") + LEVEL,
                                TOP)
    with pytest.raises(divider.MeasureError):
        divider.cml_transistors(NETLIST.replace("esn tail", "esn tailn") + LEVEL, TOP)
    with pytest.raises(divider.MeasureError):
        divider.cml_transistors(NETLIST, TOP)


def test_vbc_probe_is_base_minus_collector():
    text = divider.vbc_probes([("prescaler_xq1", "xmmd.xpre.b", "xmmd.xpre.c", "prescaler")],
                              1e-9, 2e-9)
    assert "let vbc0 = v(xmmd.xpre.b) - v(xmmd.xpre.c)" in text
    assert "meas tran vbc_prescaler_xq1 max vbc0 from=1e-09 to=2e-09" in text
    assert text.splitlines()[1] == ".control" and text.splitlines()[-1] == ".endc"


DEVICES = [("prescaler_xqa", "b", "c", "prescaler"), ("prescaler_xqb", "b", "c", "prescaler"),
           ("cml2cmos_xqp", "b", "c", "cml2cmos"), ("prescaler_xqt", "b", "c", "tail")]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_vbc_in_either_order(order):
    values = [0.12, -0.3][::order]
    figures = {"vbc_prescaler_xqa": values[0], "vbc_prescaler_xqb": values[1],
               "vbc_cml2cmos_xqp": -0.25, "vbc_prescaler_xqt": 0.7}
    worst = divider.worst_vbc(figures, DEVICES)
    assert worst["prescaler"] == (0.12, "prescaler_xqa" if order == 1 else "prescaler_xqb")
    assert worst["cml2cmos"] == (-0.25, "cml2cmos_xqp")
    assert worst["tail"] == (0.7, "prescaler_xqt")


def test_worst_vbc_missing_or_not_finite_fails():
    with pytest.raises(divider.MeasureError):
        divider.worst_vbc({"vbc_prescaler_xqa": 0.1, "vbc_prescaler_xqb": 0.1,
                           "vbc_prescaler_xqt": 0.1}, DEVICES)
    with pytest.raises(divider.MeasureError):
        divider.worst_vbc({"vbc_prescaler_xqa": float("nan"), "vbc_prescaler_xqb": 0.1,
                           "vbc_cml2cmos_xqp": 0.0, "vbc_prescaler_xqt": 0.1}, DEVICES)
    with pytest.raises(divider.MeasureError):
        divider.worst_vbc({"vbc_prescaler_xqa": 0.1, "vbc_prescaler_xqb": 0.1}, DEVICES[:2])


def test_tank_params_amplitude_is_half_the_swing():
    params = divider.tank_params(2.3e9, 0.39, 0.0, 140.0)
    assert float(params["amp"]) == pytest.approx(0.195)
    with pytest.raises(divider.MeasureError):
        divider.tank_params(2.3e9, 0.0, 0.0, 140.0)
