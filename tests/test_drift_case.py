import sys
from pathlib import Path

import pytest

from convclock import logicbench

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import logic_cases  # noqa: E402
import plant  # noqa: E402

LEVELS = [0.8, 1.6, 2.4]


def curves(rail=None):
    """Band b makes 2000 - 20 (b - 7) MHz at 1.6 V with 25 MHz/V, 10 MHz/V out to a 3.2 V rail."""
    def source(band):
        return LEVELS, [2000.0 - 20.0 * (band - 7) + 25.0 * (v - 1.6) for v in LEVELS]

    def top(band, kind):
        return 3.2, 2000.0 - 20.0 * (band - 7) + 20.0 + 8.0
    return plant.Curves(source, rail=top if rail else None)


def test_drift_reaches_the_level_on_the_band_s_own_curve():
    # band 7 locks 2000 MHz at 1.6 V, band 6 at 0.8 V; both are sized to reach 2.2 V
    assert plant.drift_to_level(curves(), 7, 2000.0, 2.2, 3.2) == pytest.approx(15.0)
    assert plant.drift_to_level(curves(), 6, 2000.0, 2.2, 3.2) == pytest.approx(35.0)


def test_drift_past_the_window_takes_the_rail_segment():
    # 2.61 V lies beyond the measured 2.4 V, so the curve runs on to the rail at 10 MHz/V
    assert plant.drift_to_level(curves(rail=True), 7, 2000.0, 2.61, 3.2) == pytest.approx(20.0 + 2.1)


@pytest.mark.parametrize("level, top, match", [
    (3.2, 3.2, "at or beyond the top rail"),
    (3.3, 3.2, "at or beyond the top rail"),
    (float("nan"), 3.2, "at or beyond the top rail"),
    (1.2, 3.2, "not above the target"),
])
def test_drift_to_a_level_the_loop_can_t_hold_fails(level, top, match):
    with pytest.raises(plant.PlantError, match=match):
        plant.drift_to_level(curves(), 7, 2000.0, level, top)


def test_drift_from_lock_runs_at_every_corner():
    for corner in logicbench.CORNERS:
        settings = logicbench.case_settings(corner)
        table = logic_cases.case_table(settings)
        name = f"drift_from_lock_{corner}"
        assert name in logicbench.case_names(corner, corner == logicbench.FULL_CORNER)
        function, args = table[name]
        assert function is logic_cases.drift_from_lock
        assert args == (20.0, logicbench.DRIFT_PAST_HI_V, logicbench.DRIFT_MHZ / logicbench.DRIFT_US)
    assert "drift_tt" in logicbench.case_names("tt", True)
