import math
import re

import pytest

from designsizer.kit import gmid, spice
from designsizer.opamp import bias, opamp

CURRENTS = {"tt": 1.682e-6, "ss_cold_rchigh": 1.16e-6, "ff_hot_rclow": 2.37e-6}


@pytest.fixture(scope="module")
def corners():
    return {corner.name: corner for corner, _ in gmid.table_corners()}


def result(tmp_path, text):
    path = tmp_path / "iref.txt"
    path.write_text(text)
    return path


# DECK

def test_deck_fills_every_field(corners):
    deck = bias.deck(corners["ss_cold_rchigh"])
    assert not re.search(r"@\w+@", deck)
    assert "at corner ss_cold_rchigh." in deck
    assert "XN2 p1 n1 s2 0 sky130_fd_pr__nfet_01v8 W=40 L=2 nf=4" in deck
    assert "XR s2 0 0 sky130_fd_pr__res_xhigh_po_0p35 W=0.35 L=4.1 " in deck
    assert "wrdata iref.txt iref_a" in deck


def test_missing_bench_fails(corners, tmp_path):
    with pytest.raises(bias.BiasError, match="bench template .* is missing"):
        bias.deck(corners["tt"], bench=tmp_path / "bias_spread.spice")


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("L=@lr_um@", "L=@lr_um@ @lr@"), "marks \\['@lr@'\\] are not filled"),
    (lambda t: t.replace("@corner_header@", ""), "has no @corner_header@"),
])
def test_bench_with_a_stray_or_missing_mark_fails(corners, tmp_path, edit, message):
    bench = tmp_path / "bias_spread.spice"
    bench.write_text(edit(bias.BENCH.read_text()))
    with pytest.raises(bias.BiasError, match=message):
        bias.deck(corners["tt"], bench=bench)


# RESULT

def test_current_reads(tmp_path):
    assert bias.read_current(result(tmp_path, " 0.00000000e+00  1.68200000e-06\n")) == 1.682e-6


@pytest.mark.parametrize("value", ["0", "-1.7e-06", "1e-09", "9.99999e-10"])
def test_current_that_did_not_start_fails(tmp_path, value):
    with pytest.raises(bias.BiasError, match=f"reference current {float(value)} A: the reference did not start"):
        bias.read_current(result(tmp_path, f" 0 {value}\n"))


def test_nan_current_fails(tmp_path):
    with pytest.raises(bias.BiasError, match="reference current nan A is not finite"):
        bias.read_current(result(tmp_path, " 0 nan\n"))


def test_current_just_past_the_start_limit_reads(tmp_path):
    assert bias.read_current(result(tmp_path, " 0 1.000001e-09\n")) == 1.000001e-9


def test_infinite_current_fails(tmp_path):
    with pytest.raises(bias.BiasError):
        bias.read_current(result(tmp_path, " 0 inf\n"))


def test_two_rows_fail(tmp_path):
    with pytest.raises(bias.BiasError, match="2 rows, expected one operating point"):
        bias.read_current(result(tmp_path, " 0 1.682e-06\n 0 1.7e-06\n"))


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" 0 1.682e-06 3\n", "3 numbers, expected 2"),
    (" 0 1.682e-O6\n", "unparsed line"),
])
def test_garbled_current_fails(tmp_path, text, message):
    with pytest.raises((bias.BiasError, spice.SpiceError), match=message):
        bias.read_current(result(tmp_path, text))


def test_missing_current_fails(tmp_path):
    with pytest.raises((bias.BiasError, spice.SpiceError), match="missing"):
        bias.read_current(tmp_path / "iref.txt")


# SPREAD

def fake_runs(currents):
    """A stand-in for ngspice that writes each corner's current into its run folder, or nothing."""
    def run_many(jobs, workers=None):
        for deck, run_dir, name in jobs:
            corner = re.search(r"at corner (\w+)\.", deck).group(1)
            run_dir.mkdir(parents=True, exist_ok=True)
            if corner in currents:
                (run_dir / "iref.txt").write_text(f" 0 {currents[corner]:.6e}\n")
        return []
    return run_many


def test_spread_reads_each_corner(corners, tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run_many", fake_runs(CURRENTS))
    found = bias.spread([corners[k] for k in CURRENTS], run_root=tmp_path)
    assert found == CURRENTS


def test_stale_result_is_never_read(corners, tmp_path, monkeypatch):
    (tmp_path / "ff_hot_rclow").mkdir()
    (tmp_path / "ff_hot_rclow" / "iref.txt").write_text(" 0 2.37e-06\n")
    monkeypatch.setattr(spice, "run_many", fake_runs({k: v for k, v in CURRENTS.items() if k != "ff_hot_rclow"}))
    with pytest.raises(bias.BiasError, match="ff_hot_rclow/iref.txt is missing"):
        bias.spread([corners[k] for k in CURRENTS], run_root=tmp_path)


# RECORD

def test_record_reads_back_as_the_spread(tmp_path):
    path = bias.record(CURRENTS, tmp_path / "bias_spread.toml")
    spread = opamp.read_spread(path)
    assert spread["tt"] == 1.0
    assert spread["ss_cold_rchigh"] == round(1.16 / 1.682, 4)
    assert spread["ff_hot_rclow"] == round(2.37 / 1.682, 4)
    # the reference's own two branches at tt and the start-up allowance
    assert spread["reference_ua"] == round(2 * 1.682 + 0.5, 3)


def test_record_without_tt_fails(tmp_path):
    with pytest.raises(bias.BiasError, match="at tt is missing"):
        bias.record({k: v for k, v in CURRENTS.items() if k != "tt"}, tmp_path / "bias_spread.toml")


def test_committed_record_covers_every_corner():
    raw = bias.read_record()
    spread = opamp.read_spread(bias.RECORD)
    assert opamp.corner_names(spread) == list(raw["ratio"])
    assert spread["reference_ua"] == pytest.approx(2 * raw["iref_tt_ua"] + 0.5, abs=1e-3)
    assert all(0.5 < spread[k] < 2 and math.isfinite(spread[k]) for k in raw["ratio"])


@pytest.mark.parametrize("value", [0.0, -1e-6, math.nan])
def test_record_of_a_current_that_is_not_positive_fails(tmp_path, value):
    with pytest.raises(bias.BiasError, match="is not a positive number"):
        bias.record(dict(CURRENTS, ss_cold_rchigh=value), tmp_path / "bias_spread.toml")


def test_record_with_a_misspelled_key_or_corner_fails(tmp_path):
    path = bias.record(CURRENTS, tmp_path / "bias_spread.toml")
    assert bias.read_record(path)["ratio"]["tt"] == 1.0
    text = path.read_text()
    path.write_text(text.replace("reference_ua =", "reference_uA =", 1))
    with pytest.raises(bias.BiasError, match="\\(top level\\) has unknown key reference_uA$"):
        bias.read_record(path)
    path.write_text(text.replace("ss_cold_rchigh =", "ss_cold_rchihg =", 1))
    with pytest.raises(bias.BiasError, match="\\[ratio\\] has unknown key ss_cold_rchihg$"):
        bias.read_record(path)
    path.write_text(text[:text.index("[ratio]")])
    with pytest.raises(bias.BiasError, match="lacks its \\[ratio\\] table"):
        bias.read_record(path)
    with pytest.raises(bias.BiasError, match="missing"):
        bias.read_record(tmp_path / "none.toml")
