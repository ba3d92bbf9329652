import pytest

from sundew import crossings

PRINTED = """ac slow_cold temp=85.0: fc_khz=99.244, gain_10k_db=13.5, atten_1m_db=81.78, code=6
row gain_10k, missed on the schematic: 13.5 dB (at least 11, at most 13) at slow_cold temp=85.0
Not a sign-off. Schematic of bias, opamp_core; runs in build/x/spec
"""

ROWS = [
    {"name": "gain_10k", "figure": "ac.gain_10k_db", "min": 11, "max": 13, "unit": "dB"},
    {"name": "supply_current", "figure": "cal.idd_ua", "max": 180, "corners": ["tt"]},
    {"name": "cutoff_mismatch", "figure": "cal.fc_khz", "min": 94, "max": 106, "samples": 16},
    {"name": "cutoff", "figure": "cal.fc_khz", "min": 94, "max": 106},
]
OTHERS = {
    "ac": PRINTED,
    "cal": "cal slow_cold temp=85.0: code=6, fc_khz=99.3\ncal slow_cold temp=85.0 mismatch: code=6..7, fc_khz=97.1..99.5\n",
    "stab": "stab slow_cold code=0 temp=85.0: pm_bq1_dm_deg=70.5, pm_bq2_cm_deg=61.2\n"
    "stab slow_cold code=31 temp=85.0: pm_bq1_dm_deg=60.3, pm_bq2_cm_deg=75\n",
    "startup": "startup slow_cold temp=85.0: settle_us=1.6\n",
}
SLOW = {"corner": "slow_cold", "vdd": 1.62, "temp": 85.0}


def test_parse_runs_rows_and_ranges():
    runs, verdicts, schematic = crossings.parse_printed(
        PRINTED + "cal tt mismatch: fc_khz=97.68..101.27(sigma 0.9), code=13..14\n"
    )
    assert runs[0]["corner"] == "slow_cold" and runs[0]["at"] == {"temp": "85.0"}
    assert runs[0]["figures"]["gain_10k_db"] == (13.5, 13.5)
    assert runs[1]["mismatch"] and runs[1]["figures"]["fc_khz"] == (97.68, 101.27)
    assert verdicts["gain_10k"][0] == "missed on the schematic"
    assert schematic == "bias, opamp_core"


def case_with(verdicts):
    return {"conditions": {**SLOW, "corner": "slow_cold"}, "benches": {"ac": {"verdicts": verdicts}}}


@pytest.mark.parametrize("verdicts, missed", [
    ({"gain_10k": ("missed on the schematic", "13.5 dB")}, ["missed on the schematic"]),
    ({"gain_10k": ("met on the schematic", "12 dB")}, []),
    ({}, ["not judged"]),
])
def test_misses_follow_the_verdicts(verdicts, missed):
    found = crossings.missed_rows(case_with(verdicts), "ac.gain_10k_db", ROWS, False)
    assert [status for _, status, _ in found] == missed


def test_rows_follow_corners_and_samples():
    assert crossings.rows_for("cal.idd_ua", ROWS, SLOW, False) == []
    assert [row["name"] for row in crossings.rows_for("cal.idd_ua", ROWS, {**SLOW, "corner": "tt"}, False)] == ["supply_current"]
    assert [row["name"] for row in crossings.rows_for("cal.fc_khz", ROWS, SLOW, True)] == ["cutoff_mismatch"]
    assert [row["name"] for row in crossings.rows_for("cal.fc_khz", ROWS, SLOW, False)] == ["cutoff"]


@pytest.mark.parametrize("text", ["ac tt: gain=abc", "ac tt: gain", "ac tt: gain=1..2..3"])
def test_garbled_figure_fails(text):
    with pytest.raises(crossings.CrossingsError):
        crossings.parse_printed(text)


def test_missing_output_fails(tmp_path):
    with pytest.raises(crossings.CrossingsError):
        crossings.read_bench(tmp_path / "ac", "ac")


def test_miss_reaches_the_document(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[corner]]\nname = "slow_cold"\nprocess = "ss"\nvdd = 1.62\ntemp = -20\nres = "high"\ncap = "high"\n'
                      '[[spec]]\nname = "gain_10k"\nfigure = "ac.gain_10k_db"\nmin = 11\nmax = 13\nunit = "dB"\n')
    for bench in crossings.ROW_BENCHES + crossings.BLOCK_BENCHES:
        folder = tmp_path / "runs" / "hot" / bench
        (folder / "netlists").mkdir(parents=True)
        (folder / "netlists" / "opamp_core.schematic.spice").write_text("")
        printed = OTHERS.get(bench, f"{bench} slow_cold temp=85.0: figure=1\n")
        (folder / f"{bench}.printed").write_text(printed)
        (folder / f"{bench}.status").write_text("0\n")
    doc = tmp_path / "crossings.md"
    crossings.main([str(tmp_path / "runs"), str(doc), "hot", "--config", str(config)])
    text = doc.read_text()
    assert "**13.5 (miss)**" in text
    assert "hot: ac.gain_10k_db is 13.5; signoff printed row gain_10k missed on the schematic" in text
    assert "| hot | ss | 1.62 | 85 | high | slow_cold at temp=85.0 | schematic |" in text
    assert "lowest phase margin was 60.3 degrees (pm_bq1_dm_deg, code 31, hot)" in text
    assert "mismatch samples 97.10 kHz (hot) to 99.50 kHz (hot)" in text


def test_failed_run_has_no_figures():
    text = ("code_step fast_passives_high: the command of bench code_step exited with 1: note: code 3, largest "
            "output common-mode error 2.18 mV; see command.log\n"
            "row code_step, not measured: 1 of 1 runs gave no value\n")
    runs, verdicts, _ = crossings.parse_printed(text)
    assert len(runs) == 1 and runs[0]["figures"] == {} and runs[0]["corner"] == "fast_passives_high"
    assert verdicts["code_step"][0] == "not measured"
