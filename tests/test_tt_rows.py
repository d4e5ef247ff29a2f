import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "signoff"))
import tt_rows  # noqa: E402

ROWS = {
    "gain": {"name": "gain", "figure": "conversion.gain_db", "min": 12},
    "loss": {"name": "loss", "figure": "lo_drive.lo_loss_db", "max": 1, "stretch": True},
    "cold": {"name": "cold", "figure": "conversion.gain_db", "min": 12, "corners": ["ss_cold"]},
}


def log(bench, *rows, status=0, figure=True):
    lines = [f"{bench} tt: idd_ma=5.2, value=1.0"] if figure else []
    lines += list(rows) + ["Not a sign-off.", f"exit status {status}"]
    return "\n".join(lines) + "\n"


GAIN_MET = "row gain, met on the schematic: 14.6 dB (at least 12) at tt"
GAIN_MISSED = "row gain, missed on the schematic: 11.0 dB (at least 12) at tt"
LOSS_MISSED = "row loss, missed on the schematic: 1.37 dB (at most 1) at tt"
LOSS_MET = "row loss, met: 0.9 dB (at most 1) at tt"


def test_all_met_passes():
    stretch, failures = tt_rows.judge(ROWS, {"conversion": log("conversion", GAIN_MET),
                                            "lo_drive": log("lo_drive", LOSS_MET)})
    assert (stretch, failures) == ([], [])


def test_stretch_miss_is_listed_and_passes():
    stretch, failures = tt_rows.judge(ROWS, {"conversion": log("conversion", GAIN_MET),
                                            "lo_drive": log("lo_drive", LOSS_MISSED, status=1)})
    assert stretch == [LOSS_MISSED]
    assert failures == []


def test_binding_miss_fails():
    stretch, failures = tt_rows.judge(ROWS, {"conversion": log("conversion", GAIN_MISSED, status=1)})
    assert len(failures) == 1 and "binding" in failures[0]


def test_missing_verdict_fails():
    _, failures = tt_rows.judge(ROWS, {"conversion": log("conversion")})
    assert failures == ["conversion: no verdict for row gain"]


def test_bench_without_figure_fails():
    _, failures = tt_rows.judge(ROWS, {"lo_drive": log("lo_drive", LOSS_MISSED, figure=False)})
    assert failures == ["lo_drive: no figure printed"]


def test_long_figure_line_counts_in_both_lengths():
    long = log("model", GAIN_MET).replace("value=1.0", "value=1.0 and 4 more")
    assert tt_rows.judge(ROWS, {"conversion": log("conversion", GAIN_MET), "model": long})[1] == []
    cut = log("model", GAIN_MET).replace("value=1.0", "value=1.0 and more")
    assert tt_rows.judge(ROWS, {"conversion": log("conversion", GAIN_MET), "model": cut})[1] == [
        "model: no figure printed"]


def test_error_message_is_no_figure():
    text = log("s11", "row s11, not measured: 1 of 1 runs gave no value", status=1, figure=False)
    text = "s11 tt: ngspice: measure s11_db max(TRIG) : no such vector as 'v=1'\n" + text
    _, failures = tt_rows.judge({"s11": {"name": "s11", "figure": "s11.s11_db", "max": -8}}, {"s11": text})
    assert "s11: no figure printed" in failures
    assert any("binding row s11, not measured" in failure for failure in failures)


def test_error_with_every_row_met_fails():
    _, failures = tt_rows.judge(ROWS, {"conversion": log("conversion", GAIN_MET, status=2)})
    assert any("status 2" in failure for failure in failures)


def test_unfinished_log_fails():
    text = log("conversion", GAIN_MET).replace("exit status 0\n", "")
    _, failures = tt_rows.judge(ROWS, {"conversion": text})
    assert any("no exit status" in failure for failure in failures)


def test_rows_come_from_the_included_file(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "gain"\nfigure = "conversion.gain_db"\nmin = 12\n')
    (tmp_path / "project.toml").write_text(
        'include = "limits.toml"\n[[spec]]\nname = "loss"\nfigure = "lo_drive.lo_loss_db"\nmax = 1\nstretch = true\n')
    rows = tt_rows.load_rows(tmp_path / "project.toml", tmp_path)
    assert sorted(rows) == ["gain", "loss"]
    assert rows["loss"]["stretch"] is True
    assert tt_rows.expected(rows, "conversion") == ["gain"]
