import math

import numpy as np
import pytest

from nunloop import model, modelstudy, plotloop, waves


def triangle_detector(slope=0.25):
    deg = np.arange(0, 181, 20.0)
    return model.Detector(deg, slope * (np.radians(deg) - math.pi / 2))


def linear_vco(gain_hz_per_v):
    control = np.linspace(-0.4, 0.4, 9)
    return model.Vco(control, 1.0e9 + gain_hz_per_v * control)


FILTER = model.Filter(20e-9, 5e-9, 0.4e-9)


def test_acquisition_from_ten_percent_takes_the_worst_start():
    det, vco = triangle_detector(), linear_vco(1.2e9)
    worst, fref = modelstudy.acquisition(det, vco, FILTER, 1.0e9, 0.10)
    assert fref == pytest.approx(1.0e9 / 1.1)
    each = [model.lock_time(det, vco, FILTER, fref, 0.0, math.radians(p), modelstudy.STOP_S)[0]
            for p in modelstudy.START_PHASES_DEG]
    assert worst == pytest.approx(max(each))
    assert min(each) < worst < 200e-9


def test_acquisition_beyond_the_hold_range_gives_nan():
    # 0.2 GHz/V over +-0.39 V of detector output holds only about 8 %
    worst, _ = modelstudy.acquisition(triangle_detector(), linear_vco(0.2e9), FILTER, 1.0e9, 0.10)
    assert math.isnan(worst)


def test_bench_figures_are_read_and_garbage_skipped(tmp_path):
    (tmp_path / "command.log").write_text("code = 2\npm_deg = 59.5\nlock_ns = nan\nnote = text\n")
    got = plotloop.figures(str(tmp_path))
    assert got == {"code": 2.0, "pm_deg": 59.5}


def test_a_missing_bench_log_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        plotloop.figures(str(tmp_path))
