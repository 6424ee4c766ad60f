# ==============================================================================
# test_datasheet.py  data handling of the datasheet generator
# ==============================================================================

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASE = Path(__file__).parent / "cases" / "datasheet"

loader = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(loader)
loader.loader.exec_module(datasheet)


@pytest.fixture(scope="module")
def rows():
    found, _ = datasheet.gather(CASE, datasheet.read_pending(CASE / "pending"))
    return {(row.configuration, row.name): row for row in found}


@pytest.fixture
def case_copy(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    return tmp_path / "run"


# ------------------------------------------------------------------------------
# Worst of I and Q
# ------------------------------------------------------------------------------

def test_lower_gain_is_worst_in_both_orders(rows):
    gain = rows["farlow", "conversion_gain"]
    assert gain.figure("tt") == 10.9
    assert gain.figure("ss_cold") == 9.2


def test_nearer_limit_is_worst_for_a_window(rows):
    quadrature = rows["farlow", "quadrature"]
    assert quadrature.figure("tt") == 94
    assert quadrature.figure("ss_cold") == 95.5
    assert quadrature.missed() == ["ss_cold"]


@pytest.mark.parametrize("values", [[17.0, 19.0], [19.0, 17.0]])
def test_higher_value_is_worst_under_a_max(values):
    row = datasheet.Row("farlow", {"name": "noise", "max": 18}, ["tt"], {"tt": values})
    assert row.figure("tt") == 19.0
    assert row.status() == "missed at tt (19)"


def test_low_supply_line_is_its_own(rows):
    low_supply = rows["farlow", "gain_low_supply"]
    assert low_supply.variants() == ["vdd=1.4"]
    assert low_supply.figure("tt vdd=1.4") == 10.2
    assert low_supply.figure("tt") is None


def test_sampled_row_judges_the_nearer_3_sigma_end(rows):
    offset = rows["farlow", "offset_q"]
    assert offset.figure("tt") == -111
    assert datasheet.place_text(offset, "tt") == "-111 to 73"
    assert offset.missed() == ["tt"]


# ------------------------------------------------------------------------------
# Status and sources
# ------------------------------------------------------------------------------

def test_status_names_missed_and_absent_corners(rows):
    assert rows["farlow", "noise_figure"].status() == "missed at tt (22.5 dB), not judged at ss_hot, ff_hot, ff_cold"
    assert rows["farlow", "conversion_gain"].status() == "not judged at ss_hot, ff_hot, ff_cold"
    assert rows["farlow", "supply_current"].status() == "not judged at tt"
    assert rows["farlow", "supply_current"].stops["tt"].endswith("gives no count of the runs without one")


# ------------------------------------------------------------------------------
# Rows that signoff formed no figure for
# ------------------------------------------------------------------------------

def test_figures_are_read_from_the_post_step_and_the_deck(rows):
    settling = rows["farlow", "gate_settling"]
    assert settling.values["tt"] == [11.1, 3.8]
    assert settling.figure("tt") == 11.1
    assert rows["farlow", "bias_startup"].values["tt"] == [14.2]
    assert settling.read == {"tt"}
    assert settling.source == "schematic"


def test_stopped_check_misses_its_own_row_only(rows):
    settling = rows["farlow", "gate_settling"]
    assert settling.failed() == ["ss_cold"]
    assert settling.status() == "missed at ss_cold (its check failed, no figure), not judged at ss_hot, ff_hot, ff_cold"
    assert "qa1 is 44.97 mV from its reference" in settling.status(detail=True)
    assert rows["farlow", "bias_startup"].failed() == []
    assert rows["farlow", "bias_startup"].status() == "not judged at ss_cold, ss_hot, ff_hot, ff_cold"


def test_crashed_post_step_gives_no_figure(rows):
    assert rows["farlow", "bias_startup"].stops["ss_hot"] == "the post step crashed"
    assert "ss_hot" not in rows["farlow", "bias_startup"].values


def test_samples_that_gave_figures_form_the_3_sigma(rows):
    offset = rows["farlow", "offset_i"]
    assert offset.values["tt"] == pytest.approx([-40, 50])
    assert offset.samples("tt") == 3
    assert offset.stops["tt"].startswith("1 of 4 samples gave no figure, the first because the deck stopped: "
                                         "the zero of gate ia1")
    assert offset.status() == "inside the limit at tt (3 of 20 samples), not judged at ss_cold, ff_cold"
    assert not offset.met()


def test_short_sampled_row_outside_its_limit_is_missed(rows):
    mismatch = rows["farlow", "iq_gain_mismatch"]
    assert mismatch.figure("tt") == pytest.approx(1.5433, abs=1e-4)
    assert mismatch.status().startswith("missed at tt (1.543 dB at 3 sigma, 3 of 20 samples)")


def test_figures_read_from_logs_are_never_met(rows):
    row = datasheet.Row("farlow", {"name": "noise", "max": 18, "unit": "dB"}, ["tt"], {"tt": [12.0]})
    assert row.met()
    row.read.add("tt")
    assert row.status() == "inside the limit on the runs' logs, not judged by signoff"
    assert not row.met()


def test_log_that_ended_early_fails(case_copy):
    # a post step stopped before its error line leaves a log that reads as a finished run
    (case_copy / "farlow" / "spec" / "startup" / "ss_cold" / "post.log").write_text("gate_settle_us = 9.6\n")
    with pytest.raises(datasheet.DatasheetError, match="signoff counts 4 of 5 runs without a value, and the logs 3 of 5"):
        datasheet.gather(case_copy, {})


def test_nothing_is_read_without_signoffs_count(case_copy):
    (case_copy / "farlow" / "report.json").unlink()
    found, _ = datasheet.gather(case_copy, {})
    settling = next(row for row in found if row.name == "gate_settling")
    assert not settling.read and not settling.values
    assert settling.status() == "not judged at tt, ss_cold, ss_hot, ff_hot, ff_cold"


def test_sample_with_two_values_fails(case_copy):
    post_log = case_copy / "farlow" / "spec" / "mismatch" / "tt_sample_2" / "post.log"
    post_log.write_text(post_log.read_text() + "offset_i_mv = 21\n")
    with pytest.raises(datasheet.DatasheetError, match="printed 2 times"):
        datasheet.gather(case_copy, {})


def test_out_of_reach_row_says_so(rows):
    row = datasheet.Row("farlow", {"name": "noise", "max": 18, "unit": "dB", "out_of_reach": ["a", "b", "c"]},
                        ["tt"], {"tt": [22.5]})
    assert datasheet.status_text(row, False) == "out of reach, missed at tt (22.5 dB)"


def test_pending_reason_is_picked_up(rows):
    noise = rows["farlow", "noise_figure"]
    assert noise.pending == "estimate of 22.5 dB at tt against 18 dB"
    assert datasheet.status_text(noise).endswith("pending: estimate of 22.5 dB at tt against 18 dB")
    assert rows["farlow", "offset_i"].pending == "Q samples share a mean of about -20 mV"
    assert rows["farlow", "iip3_model"].pending == "the model is not built yet"
    assert rows["farlow", "conversion_gain"].pending is None
    assert rows["core", "extracted_gain"].pending is None


def test_other_open_items_are_listed(rows):
    text = datasheet.unmet(list(rows.values()), datasheet.read_pending(CASE / "pending"), "case", "0000000")
    assert "``ci_time``" in text
    assert "``noise_figure``" in text and "22.5 dB at tt" in text


def test_readme_line_gives_typical_and_other_corners(rows):
    block = datasheet.results(list(rows.values()), "case", "0000000", {"farlow": None, "core": None})
    assert "| `conversion_gain` | min 8 dB | 10.9 | 9.2 | extracted core | not judged at ss_hot" in block
    assert "| `gain_low_supply` at vdd=1.4 | min 11 dB | 10.2 |" in block
    assert block.startswith(datasheet.RESULTS_START) and block.endswith(datasheet.RESULTS_END)


def test_sources(rows):
    assert rows["farlow", "conversion_gain"].source == "extracted core"
    assert rows["core", "extracted_gain"].source == "extracted core"
    assert rows["farlow", "model_agreement"].source == "model"
    assert rows["farlow", "supply_current"].source == ""


def test_pending_line_without_reason_fails(tmp_path):
    (tmp_path / "pending").write_text("farlow:spec:noise_figure\n")
    with pytest.raises(datasheet.DatasheetError, match="no reason"):
        datasheet.read_pending(tmp_path / "pending")


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_values_fail(case_copy):
    (case_copy / "core" / "spec" / "values.csv").unlink()
    with pytest.raises(datasheet.DatasheetError, match="no values.csv"):
        datasheet.gather(case_copy, {})


@pytest.mark.parametrize("line, message", [
    ("conversion_gain,tt,eleven,dB,schematic", "not a number"),
    ("conversion_gain,tt,11.2,dB", "4 fields"),
    ("conversion_gain,tt,nan,dB,schematic", "not finite"),
    ("conversion_gain,,11.2,dB,schematic", "empty"),
])
def test_garbled_line_fails(case_copy, line, message):
    values = case_copy / "farlow" / "spec" / "values.csv"
    values.write_text(values.read_text() + line + "\n")
    with pytest.raises(datasheet.DatasheetError, match=f"values.csv:16: .*{message}"):
        datasheet.gather(case_copy, {})


def test_wrong_header_fails(case_copy):
    values = case_copy / "farlow" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("row,where,value", "row,value,where", 1))
    with pytest.raises(datasheet.DatasheetError, match="header"):
        datasheet.gather(case_copy, {})


def test_unknown_row_fails(case_copy):
    values = case_copy / "farlow" / "spec" / "values.csv"
    values.write_text(values.read_text() + "made_up_row,tt,1,dB,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="made_up_row"):
        datasheet.gather(case_copy, {})


def test_values_without_a_deck_fail(case_copy):
    shutil.rmtree(case_copy / "farlow" / "spec" / "noise")
    with pytest.raises(datasheet.DatasheetError, match="no run.sp"):
        datasheet.gather(case_copy, {})


def test_model_curve_keeps_i_and_q_apart():
    powers, gains = datasheet.read_model_curve(CASE / "compression_model.csv")
    assert list(powers) == [-40, -20, -10]
    assert list(gains["I"]) == [11.6, 11.4, 10.6]
    assert list(gains["Q"]) == [11.7, 11.5, 10.7]


def test_missing_model_curve_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="--no-model"):
        datasheet.read_model_curve(tmp_path / "compression_model.csv")


def test_garbled_model_curve_fails(tmp_path):
    curve = tmp_path / "compression_model.csv"
    curve.write_text((CASE / "compression_model.csv").read_text() + "-5,10.1\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_model_curve(curve)


def test_readme_without_markers_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# farlow-mixer\n")
    with pytest.raises(datasheet.DatasheetError, match="markers"):
        datasheet.rewrite_readme(readme, "table")


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def test_gain_plot_names_the_run_and_commit(tmp_path):
    found, configurations = datasheet.gather(CASE, datasheet.read_pending(CASE / "pending"))
    corners = [corner["name"] for corner in configurations["farlow"]["corner"]]
    path = tmp_path / "gain.png"
    datasheet.plot_gain(found, corners, path, "make check", "abc1234")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert "make check, commit abc1234" in " ".join(datasheet.note_lines("make check", "abc1234", "schematic"))


def test_run_outside_a_checkout_needs_its_commit(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.commit(tmp_path)
