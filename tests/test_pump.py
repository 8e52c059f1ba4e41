import numpy as np
import pytest

from convclock import spice
from convclock.measure import pump


def sweep(up=lambda v: 500 + 0 * v, down=lambda v: 480 + 0 * v, bleed=lambda v: 80 + 0 * v,
          low=0.55, high=2.65, step=0.05):
    volts = np.arange(low, high + step / 2, step)
    return np.column_stack([volts, volts, up(volts), down(volts), bleed(volts)]).tolist()


def test_centre_currents_and_mismatch():
    figures = pump.sweep_figures(sweep(up=lambda v: 500 + 20 * (v - 1.6)))
    assert figures["icp_up_ua"] == pytest.approx(500, rel=1e-9)
    assert figures["icp_dn_ua"] == pytest.approx(480, rel=1e-9)
    assert figures["ibleed_ua"] == pytest.approx(80, rel=1e-9)
    assert figures["icp_mismatch_pct"] == pytest.approx(20 / 490 * 100, rel=1e-9)
    # 20 uA/V over 1.05 V either side of 500 uA
    assert figures["icp_dev_up_pct"] == pytest.approx(4.2, rel=1e-6)
    assert figures["icp_dev_dn_pct"] == pytest.approx(0, abs=1e-9)


def test_centre_between_sweep_points():
    rows = sweep(up=lambda v: 400 + 100 * v, step=0.07)
    assert pump.sweep_figures(rows)["icp_up_ua"] == pytest.approx(560, rel=1e-9)


def test_worst_deviation_picked_in_both_orders():
    droop = lambda v: 500 - 100 * np.maximum(v - 2.5, 0)
    up_worse = pump.sweep_figures(sweep(up=droop))
    down_worse = pump.sweep_figures(sweep(down=lambda v: 480 * droop(v) / 500))
    assert up_worse["icp_dev_pct"] == pytest.approx(3.0, rel=1e-6)
    assert up_worse["icp_dev_pct"] == up_worse["icp_dev_up_pct"]
    assert down_worse["icp_dev_pct"] == pytest.approx(3.0, rel=1e-6)
    assert down_worse["icp_dev_pct"] == down_worse["icp_dev_dn_pct"]


def test_mismatch_sign_follows_the_larger_current():
    assert pump.sweep_figures(sweep())["icp_mismatch_pct"] > 0
    assert pump.sweep_figures(sweep(up=lambda v: 460 + 0 * v))["icp_mismatch_pct"] < 0


def test_offset():
    assert pump.offset_ns(80, 500) == pytest.approx(1.6, rel=1e-12)
    assert pump.offset_ns(80, 500, period_ns=5) == pytest.approx(0.8, rel=1e-12)


def test_swapped_sign_raises():
    with pytest.raises(pump.MeasureError):
        pump.sweep_figures(sweep(up=lambda v: -500 + 0 * v))
    with pytest.raises(pump.MeasureError):
        pump.sweep_figures(sweep(bleed=lambda v: -80 + 0 * v))
    with pytest.raises(pump.MeasureError):
        pump.offset_ns(-80, 500)


def test_short_sweep_raises():
    with pytest.raises(pump.MeasureError):
        pump.sweep_figures(sweep(low=0.8, high=2.4))


def test_garbled_tables_raise():
    rows = sweep()
    rows[5][3] = float("nan")
    with pytest.raises(pump.MeasureError):
        pump.sweep_figures(rows)
    with pytest.raises(pump.MeasureError):
        pump.sweep_figures([row[:4] for row in sweep()])
    with pytest.raises(pump.MeasureError):
        pump.sweep_figures([])
    with pytest.raises(pump.MeasureError):
        pump.sweep_figures(sweep()[::-1])


class FakeResult:
    def __init__(self, rows, figures):
        self.rows = rows
        self.figures = figures

    def table(self, name):
        assert name == pump.SWEEP_FILE
        return self.rows

    def __getitem__(self, name):
        if name not in self.figures:
            raise spice.SimulationError(name)
        return self.figures[name]


def test_pump_figures_from_a_result():
    figures = {"r1_ohm": 7650.0, **{name: 1.0 for name in pump.DECK_FIGURES}}
    result = pump.pump_figures(FakeResult(sweep(), figures))
    assert result["icp_r1_v"] == pytest.approx(500e-6 * 7650, rel=1e-9)
    assert result["offset_ns"] == pytest.approx(1.6, rel=1e-9)


def test_missing_figure_raises():
    figures = {name: 1.0 for name in pump.DECK_FIGURES}
    with pytest.raises(spice.SimulationError):
        pump.pump_figures(FakeResult(sweep(), figures))
    with pytest.raises(pump.MeasureError):
        pump.pump_figures(FakeResult(sweep(), {**figures, "r1_ohm": 0.0}))


def test_dead_bias_output_raises():
    figures = {f"bias_{name}_ua": 50.0 for name in pump.BIAS_FIGURES}
    figures.update({f"bias_{name}": 1.6 for name in pump.BIAS_VOLTAGES})
    figures.update(bias_own_ua=80.0, bias_settle_us=1.2)
    assert pump.bias_figures(FakeResult([], figures))["ib_vco_ua"] == 50.0
    figures["bias_ib_vco_ua"] = 0.0
    with pytest.raises(pump.MeasureError):
        pump.bias_figures(FakeResult([], figures))


def test_r1_copy_matches_the_filter():
    width, length = pump.check_r1_copy()
    assert width and length


def test_r1_copy_out_of_step_raises(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "bench").mkdir()
    (tmp_path / "cells" / "lf.spice").write_text("xr1 in n1 vss rppd w=2u l=61u\n")
    (tmp_path / "bench" / "pump.sp").write_text("xr1 r1a 0 0 rppd w=2u l=58u\n")
    with pytest.raises(pump.MeasureError):
        pump.check_r1_copy(tmp_path)
    (tmp_path / "bench" / "pump.sp").write_text("xr1 r1a 0 0 rppd w=2u l=61u\n")
    assert pump.check_r1_copy(tmp_path) == ("2u", "61u")


def test_r1_geometry_mismatch_and_absence_raise():
    assert pump.r1_geometry("xr1 in n1 vss rppd w=2u l=61u\n") == ("2u", "61u")
    with pytest.raises(pump.MeasureError):
        pump.r1_geometry("xr3 in n3 vss rppd w=1u l=38u\n")
    with pytest.raises(pump.MeasureError):
        pump.r1_geometry("xr1 a b c rppd w=1u l=2u\nxr1 d e f rppd w=1u l=2u\n")
