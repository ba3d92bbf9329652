import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import track_post  # noqa: E402
from sundew.measure import MeasureError  # noqa: E402


def synthetic(hd3=1e-3, code_glitch=False, peak=0.3):
    """A tracking run: first search done at 56.5 us, a background search from 101.5 to 147.5 us."""
    t = np.arange(0, 150e-6 + 1e-12, 20e-9)
    waves = {"time": t}
    phase = 2 * np.pi * 20e3 * t
    waves["vout"] = peak * np.sin(phase) + peak * hd3 * np.sin(3 * phase)
    waves["fcode"] = np.where(t < 56.5e-6, 13.0, 12.0)
    if code_glitch:
        waves["fcode"][(t > 130e-6) & (t < 131e-6)] = 13.0
    waves["rcode"] = np.full_like(t, 12.0)
    waves["done"] = (t >= 56.5e-6).astype(float)
    active = (t >= 101.5e-6) & (t < 147.5e-6)
    waves["cal_en"] = active.astype(float)
    waves["rep_rst"] = np.where((t >= 123e-6) & (t < 147.5e-6), 0.0, 1.0)
    waves["strobe"] = np.zeros_like(t)
    for k in range(5):
        waves["strobe"][(t >= (127 + 5 * k) * 1e-6) & (t < (127.5 + 5 * k) * 1e-6)] = 1.0
    waves["ramp"] = np.zeros_like(t)
    waves["idd"] = np.where(active, 138e-6, 72e-6)
    return waves


def test_known_answer():
    result = track_post.figures(synthetic())
    assert result["code_change"] == 0
    assert result["result_change"] == 0
    assert result["strobes"] == 5
    assert result["thd_db"] == pytest.approx(-60.0, abs=0.05)
    assert result["wake_us"] == pytest.approx(21.5, abs=0.05)
    assert result["idd_held_ua"] == pytest.approx(72.0, abs=0.01)
    assert result["idd_search_ua"] == pytest.approx(138.0, abs=0.5)
    duty = 46e-6 / (2 ** 20 * 1e-6)
    assert result["idd_track_ua"] == pytest.approx(72.0 + 66.0 * duty, abs=0.01)


def test_code_moved_during_search():
    assert track_post.figures(synthetic(code_glitch=True))["code_change"] == 1


def test_tone_off_level_fails():
    with pytest.raises(MeasureError, match="output tone"):
        track_post.figures(synthetic(peak=0.2))


def test_no_background_search_fails():
    waves = synthetic()
    waves["cal_en"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError, match="background wake-up"):
        track_post.figures(waves)


def test_record_short_of_the_window_fails():
    full = synthetic()
    keep = full["time"] <= 148e-6
    with pytest.raises(MeasureError, match="record ends"):
        track_post.figures({name: values[keep] for name, values in full.items()})


def test_header_must_match(tmp_path):
    waves = synthetic()
    names = list(track_post.COLUMNS)
    names[1], names[2] = names[2], names[1]
    rows = np.column_stack([waves[name] for name in track_post.COLUMNS])
    np.savetxt(tmp_path / "track.txt", rows, header=" ".join(names), comments="")
    with pytest.raises(MeasureError, match="header"):
        track_post.read(tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        track_post.read(tmp_path)
