import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("sweep", ROOT / "benches/clock_balance_sweep.py")
sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweep)

LINE = ("clock_balance {corner}: clkinv_2_fall_delay=6.8585e-11, clkinv_2_rise_delay=6.6222e-11, "
        "clkinv_4_fall_delay=6.7055e-11, clkinv_4_rise_delay=6.9359e-11, "
        "clkinv_pair_rise_delay=1.1384e-10, clkinv_pair_fall_delay=1.1616e-10")


def test_sign_follows_the_slower_edge_in_either_order():
    assert sweep.signed_mismatch(110, 90) == pytest.approx(20.0)
    assert sweep.signed_mismatch(90, 110) == pytest.approx(-20.0)
    assert sweep.signed_mismatch(100, 100) == 0


def test_bad_delays_fail():
    with pytest.raises(ValueError):
        sweep.signed_mismatch(0, 100)
    with pytest.raises(ValueError):
        sweep.signed_mismatch(100, -1)


def test_parse_matches_the_bench_magnitudes():
    text = "\n".join(LINE.format(corner=c) for c in sweep.CORNERS)
    result = sweep.parse_sim(text)
    assert result["tt_025C_1v80"]["clkinv_2"] == pytest.approx(-3.51, abs=0.01)
    assert result["tt_025C_1v80"]["clkinv_4"] == pytest.approx(3.38, abs=0.01)
    assert result["tt_025C_1v80"]["clkinv_pair"] == pytest.approx(-2.02, abs=0.01)


def test_missing_corner_or_figure_fails():
    with pytest.raises(ValueError, match="ss_100C_1v60"):
        sweep.parse_sim(LINE.format(corner="tt_025C_1v80"))
    garbled = "\n".join(LINE.format(corner=c).replace("clkinv_4_rise_delay", "x")
                        for c in sweep.CORNERS)
    with pytest.raises(KeyError):
        sweep.parse_sim(garbled)
