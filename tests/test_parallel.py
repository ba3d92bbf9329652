from pathlib import Path

import pytest

from sundew.parallel import NetlistError, merge

CASES = Path(__file__).parent / "cases" / "parallel"


def devices(text):
    rows = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            params = dict(word.split("=") for word in words if "=" in word)
            nets = tuple(word for word in words[1:] if "=" not in word and not word.startswith("sky130"))
            model = next(word for word in words if word.startswith("sky130"))
            rows.setdefault((nets, model, params.get("w")), []).append(params)
    return rows


def test_fingers_merged_with_their_orientation():
    rows = devices(merge((CASES / "fingers.spice").read_text()))
    (pair,) = rows[(("a", "b", "tail", "vdd"), "sky130_fd_pr__pfet_01v8_lvt", "16.5")]
    assert pair["m"] == "2" and pair["mult"] == "2"
    # X1 is turned round, so its as=5.94 is a drain area of net a: ad averages 2.97 and 5.94
    assert float(pair["ad"]) == pytest.approx((2.97 + 5.94) / 2)
    assert float(pair["as"]) == pytest.approx(1.5)
    assert float(pair["ps"]) == pytest.approx(8)


def test_other_size_kept_apart():
    rows = devices(merge((CASES / "fingers.spice").read_text()))
    (single,) = rows[(("a", "b", "tail", "vdd"), "sky130_fd_pr__pfet_01v8_lvt", "8")]
    assert "m" not in single


def test_capacitor_plates_not_exchanged():
    rows = devices(merge((CASES / "fingers.spice").read_text()))
    (unit,) = rows[(("top", "bot"), "sky130_fd_pr__cap_mim_m3_1", "3.5")]
    (turned,) = rows[(("bot", "top"), "sky130_fd_pr__cap_mim_m3_1", "3.5")]
    assert unit["m"] == "2" and "m" not in turned


def test_series_segments_and_wiring_kept():
    text = merge((CASES / "fingers.spice").read_text())
    assert len([line for line in text.splitlines() if "res_high_po" in line]) == 2
    assert "Cw0 a vdd 1.2e-15" in text and "Cw1 b tail 3e-16" in text
    assert text.splitlines()[-1] == ".ends pair"


@pytest.mark.parametrize("name, words", [
    ("no_ends.spice", "no .ends"),
    ("multiplied.spice", "already multiplied"),
    ("garbled.spice", "unreadable value"),
])
def test_bad_input_refused(name, words):
    with pytest.raises(NetlistError, match=words):
        merge((CASES / name).read_text())


def test_empty_refused():
    with pytest.raises(NetlistError, match="no subcircuit"):
        merge("* nothing\n")
