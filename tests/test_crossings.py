# ---------------------------------------------------------------------------
# test_crossings.py   limits, run values and the page of crossings.py
# ---------------------------------------------------------------------------
import pathlib
import shutil
import tomllib

import pytest

import crossings

CASES = pathlib.Path(__file__).resolve().parent / "cases"
CONFIG = crossings.load_config(crossings.CONFIG)
SPECS = {spec["name"]: spec for spec in CONFIG["spec"]}
BUFFER_ROWS = crossings.bench_rows(CONFIG, "buffer")


def run_folder(tmp_path, case):
    spec = tmp_path / "spec"
    spec.mkdir()
    shutil.copy(CASES / case, spec / "values.csv")
    return tmp_path


# limits through the include
def test_locked_limits_are_read_through_the_include():
    assert (SPECS["hold_error"]["min"], SPECS["hold_error"]["max"]) == (-4, 4)
    assert SPECS["buffer_drift"]["corners"] == ["tt", "ff_hot"]
    assert SPECS["clkgen_track_time"]["min"] == 4.4


def test_bench_rows_leave_out_mismatch_rows():
    names = [spec["name"] for spec in crossings.bench_rows(CONFIG, "hold")]
    assert names == ["hold_error", "hold_error_2mv"]


def test_bench_without_rows_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.bench_rows(CONFIG, "switch_charge")


def test_row_kinds():
    assert crossings.row_kind(SPECS["buffer_drift"], "tt_rc_high") == crossings.PRINTED
    assert crossings.row_kind(SPECS["buffer_drift"], "ff_hot") == crossings.JUDGED
    assert crossings.row_kind(SPECS["hold_error_2mv"], "sf") == crossings.STRETCH
    assert crossings.row_kind(SPECS["buffer_slope"], "sf") == crossings.JUDGED


# worst value and verdict
def test_known_case_is_met_at_its_least_margin():
    assert crossings.judge([145.5, 87.2, 214.3], SPECS["headroom_mn"]) == (87.2, True)


def test_value_on_the_limit_is_met():
    assert crossings.judge([4.4], SPECS["clkgen_track_time"]) == (4.4, True)


@pytest.mark.parametrize("values", [[0.4, 2.35], [2.35, 0.4]])
def test_miss_over_max_found_in_both_orders(values):
    assert crossings.judge(values, SPECS["track_offset_lambda_p"]) == (2.35, False)


@pytest.mark.parametrize("values", [[-0.9, 0.1], [0.1, -0.9]])
def test_miss_under_min_found_in_both_orders(values):
    assert crossings.judge(values, SPECS["track_offset_lambda_n"]) == (-0.9, False)


@pytest.mark.parametrize("values", [[-0.099, 0.122], [0.122, -0.099]])
def test_worst_of_two_sides_in_both_orders(values):
    assert crossings.judge(values, SPECS["buffer_drift"]) == (0.122, True)


def test_twice_the_limit_misses():
    assert crossings.judge([0.3], SPECS["buffer_drift"]) == (0.3, False)
    assert crossings.judge([-0.3], SPECS["buffer_drift"]) == (-0.3, False)


def test_no_value_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.judge([], SPECS["buffer_drift"])


# run folders
def test_values_of_a_good_run(tmp_path):
    values = crossings.collect(run_folder(tmp_path, "crossings_buffer.csv"), 0, BUFFER_ROWS, "tt_rc_high")
    assert values == {"buffer_slope": [-1.2545], "buffer_headroom": [1.311],
                      "buffer_drift": [0.129, -0.105]}


def test_missed_row_is_a_result_not_a_failure(tmp_path):
    values = crossings.collect(run_folder(tmp_path, "crossings_buffer.csv"), 1, BUFFER_ROWS, "tt_rc_high")
    assert len(values) == 3


def test_signoff_error_fails_with_good_values(tmp_path):
    with pytest.raises(crossings.CrossingError, match="exited 2"):
        crossings.collect(run_folder(tmp_path, "crossings_buffer.csv"), 2, BUFFER_ROWS, "tt_rc_high")


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(crossings.CrossingError, match="cannot read"):
        crossings.collect(tmp_path, 1, BUFFER_ROWS, "tt_rc_high")


@pytest.mark.parametrize("case", ["crossings_garbled.csv", "crossings_truncated.csv"])
def test_garbled_values_fail(tmp_path, case):
    with pytest.raises(crossings.CrossingError):
        crossings.collect(run_folder(tmp_path, case), 0, BUFFER_ROWS, "tt_rc_high")


def test_values_of_another_corner_fail(tmp_path):
    with pytest.raises(crossings.CrossingError, match="not at tt_rc_low"):
        crossings.collect(run_folder(tmp_path, "crossings_buffer.csv"), 0, BUFFER_ROWS, "tt_rc_low")


def test_void_run_without_figures_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(crossings.CrossingError, match="no figure for buffer_slope"):
        crossings.collect(tmp_path, 1, BUFFER_ROWS, "tt_rc_high")


def test_row_of_another_bench_fails(tmp_path):
    with pytest.raises(crossings.CrossingError, match="not on this bench"):
        crossings.collect(run_folder(tmp_path, "crossings_buffer.csv"), 0,
                          crossings.bench_rows(CONFIG, "startup"), "tt_rc_high")


def test_pending_rows_match_by_pattern():
    keys = ["akisvtrackhold:spec:settling", "sv_core:spec:*", "hold_error_2mv"]
    assert crossings.is_pending(CONFIG, "settling", keys)
    assert not crossings.is_pending(CONFIG, "hold_error_2mv", keys)
    assert not crossings.is_pending(CONFIG, "headroom_mn", keys)
    keys = crossings.pending_keys("crossings_pending.txt", root=CASES)
    assert keys == ["akisvtrackhold:spec:buffer_slope", "sv_core:spec:core_tau_*", "model"]


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.pending_keys("signoff/pending", root=tmp_path)


def test_bench_sources_follow_includes():
    sources = crossings.bench_sources(CONFIG, {"hold", "track_offset"})
    assert sources == ["bench/core_track.sh", "bench/hold.spice",
                       "bench/strongarm_load.spice", "bench/track_offset.sh"]


# generated configuration and page
def test_generated_configuration_holds_the_seven_crossings():
    data = tomllib.loads(crossings.generated_config())
    assert data["include"] == crossings.CONFIG
    corners = {corner["name"]: corner for corner in data["corner"]}
    assert len(corners) == 7
    assert corners["ss_low_hot"] == {"name": "ss_low_hot", "process": "ss", "vdd": 1.7,
                                     "temp": 125, "res": "high", "cap": "high"}
    assert corners["ff_low_hot"] == {"name": "ff_low_hot", "process": "ff", "vdd": 1.7,
                                     "temp": 125, "res": "low", "cap": "low"}
    assert corners["ss_high_cold"]["vdd"] == 1.9 and corners["ss_high_cold"]["temp"] == -40
    assert "res" not in corners["sf"] and corners["fs"]["process"] == "fs"


def test_page_marks_misses_and_failures():
    names = [c["name"] for c in crossings.CROSSINGS]
    results = {(n, spec["name"]): (spec.get("min", 0) + 0.001, True)
               for n in names for entry in crossings.BENCHES
               for spec in crossings.bench_rows(CONFIG, entry["bench"])}
    results[("sf", "buffer_slope")] = (-1.84, False)
    del results[("fs", "hold_error")]
    results[("fs", "headroom_mcp")] = (42.0, False)
    page = crossings.document(CONFIG, results, {}, ["hold at fs: no figure for hold_error"],
                              "revision test", ["akisvtrackhold:spec:buffer_*"])
    assert page.count("**missed**") == 2
    assert ("- buffer_slope at ``sf``: -1.84 % against -1.5 to 1.5, "
            "a row already listed in signoff/pending.") in page
    assert "- headroom_mcp at ``fs``: 42 mV against at least 50." in page
    assert "no figure, run failed" in page
    assert "- hold at fs: no figure for hold_error" in page
    assert "Generated by bench/crossings.py" in page.splitlines()[0]
