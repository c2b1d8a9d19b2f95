"""Tests of the datasheet generator."""

import shutil
import struct
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
RUN = CASES / "datasheet_run"
CONFIG = CASES / "datasheet_config.toml"
PENDING = CASES / "datasheet_pending"


def table_for(values_csv):
    rows, _ = datasheet.read_rows(CONFIG)
    values = datasheet.read_values(values_csv)
    pending = datasheet.read_pending(PENDING, "datasheet_config")
    return {line["row"]: line for line in datasheet.corner_table(rows, values, pending)}


def copy_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    doc = tmp_path / "doc"
    doc.mkdir()
    shutil.copy(ROOT / "doc" / "datasheet.md", doc / "datasheet.md")
    shutil.copy(ROOT / "doc" / "radiant_quartz_layout.png", doc / "radiant_quartz_layout.png")
    return run, doc


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# Worst, least and greatest

@pytest.mark.parametrize("case", ["datasheet_run/spec/values.csv", "datasheet_values_reversed.csv"])
def test_worst_least_greatest(case):
    table = table_for(CASES / case)

    # A min row's worst is its least value
    rneg = table["Negative resistance at 16 MHz"]
    assert (rneg["worst"], rneg["where"]) == (405.1, "ss_hot")
    assert (rneg["least"], rneg["greatest"]) == (405.1, 637.6)

    # A max row's worst is its greatest value
    gsup = table["Supply to bias current at 1 MHz"]
    assert (gsup["worst"], gsup["where"]) == (8.58, "ss_cold")
    assert (gsup["least"], gsup["greatest"]) == (7.43, 8.58)

    # A row with both bounds takes the least margin: 53.0 is 2.0 from 55, 47.68 is 2.68 from 45
    duty = table["CLK_OUT duty cycle"]
    assert (duty["worst"], duty["where"]) == (53.0, "fs_hot")
    assert (duty["least"], duty["greatest"]) == (47.68, 53.0)

    # Two values printed at one corner both count
    assert len([1 for row, where, *_ in datasheet.read_values(CASES / case)
                if (row, where) == ("duty", "tt")]) == 2

    mismatch = table["Negative resistance under mismatch"]
    assert (mismatch["worst"], mismatch["where"]) == (435.6, "ss_hot sample 8")


def test_sources_and_limits():
    table = table_for(RUN / "spec" / "values.csv")
    assert table["Negative resistance at 16 MHz"]["source"] == "schematic"
    assert table["Supply to bias current at 1 MHz"]["source"] == "extracted layout"
    assert table["Wake-up on the model"]["source"] == "model"
    assert table["Self-checking bench of the logic: failed checks"]["source"] == \
        "RTL and gates in Icarus"
    assert table["Negative resistance at 16 MHz"]["limit"] == ">= 300"
    assert table["Supply to bias current at 1 MHz"]["limit"] == "<= 10"
    assert table["CLK_OUT duty cycle"]["limit"] == "45 to 55"
    assert table["Stretch: wake-up on the model"]["limit"] == "<= 0.8 (stretch)"
    assert table["Setup slack of the logic"]["pending"] == "the flow script is not written yet"


# Bad input must fail

@pytest.mark.parametrize("case, message", [
    ("datasheet_values_garbled.csv", "not a number: '8.5.8'"),
    ("datasheet_values_no_netlist.csv", "no column netlist"),
    ("datasheet_values_missing.csv", "missing"),
])
def test_bad_values_fail(case, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_values(CASES / case)


def test_row_without_value_fails():
    with pytest.raises(datasheet.DatasheetError, match="row gsup .* has no value"):
        table_for(CASES / "datasheet_values_no_gsup.csv")


def test_wrong_unit_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text((RUN / "spec" / "values.csv").read_text().replace(",8.0,uA/V,", ",8.0,mA/V,"))
    with pytest.raises(datasheet.DatasheetError, match="row gsup: unit"):
        table_for(values)


def test_wake_without_release_fails(tmp_path):
    envelope = tmp_path / "wake_envelope.csv"
    lines = (RUN / "spec" / "wake" / "tt" / "wake_envelope.csv").read_text().splitlines()
    envelope.write_text("\n".join(line[:-1] + "0" if i else line for i, line in enumerate(lines)))
    columns = datasheet.read_columns(envelope, ["time_us", "xin_amp_v", "boost", "qual", "ready"],
                                     ",")
    with pytest.raises(datasheet.DatasheetError, match="READY never went to 1"):
        datasheet.wake_milestones(columns, envelope)


def test_bench_file_without_column_fails(tmp_path):
    sweep = tmp_path / "rneg_sweep.dat"
    sweep.write_text((RUN / "spec" / "rneg" / "tt" / "rneg_sweep.dat").read_text()
                     .replace("rneg_sweep_ohm", "rneg_ohm"))
    with pytest.raises(datasheet.DatasheetError, match="no column rneg_sweep_ohm"):
        datasheet.read_columns(sweep, ["frequency", "rneg_sweep_ohm"])


# Whole generation

def test_generate_writes_table_and_plots(tmp_path):
    run, doc = copy_run(tmp_path)
    datasheet.generate([run], doc, CONFIG, PENDING, ["the test run"])
    text = (doc / "datasheet.md").read_text()
    assert text.count("<!-- Generated by scripts/datasheet.py") == 6
    assert "\nFrom the test run.\n" in text
    assert "| Negative resistance at 16 MHz | >= 300 | 405.1 | ss_hot | 405.1 | 637.6 | ohm |" in text
    assert "pending: the flow script is not written yet" in text
    assert "| tt | 106.9 | 106.0 | 13.6 | 11.63 | 0.65 | 17.7 | 3.87 | -140 |" in text
    assert "CLK_OUT is released at 330 us at tt." in text
    assert "sweep at tt and ss_hot, the test run." in text
    for name in ("rneg", "wake", "ripple", "duty_swing"):
        path = doc / "datasheet" / f"{name}.png"
        assert png_size(path) == (600, 400)
        assert path.stat().st_size < 100_000

    # A second run over the first one's output gives the same file
    datasheet.generate([run], doc, CONFIG, PENDING, ["the test run"])
    assert (doc / "datasheet.md").read_text() == text


def test_missing_bench_file_fails(tmp_path):
    run, doc = copy_run(tmp_path)
    (run / "spec" / "ripple" / "tt" / "ripple_periods.dat").unlink()
    with pytest.raises(datasheet.DatasheetError, match="missing .*ripple_periods.dat"):
        datasheet.generate([run], doc, CONFIG, PENDING)


def test_value_given_twice_fails(tmp_path):
    run, doc = copy_run(tmp_path)
    other = tmp_path / "other"
    shutil.copytree(run, other)
    with pytest.raises(datasheet.DatasheetError, match="rneg at tt is given by"):
        datasheet.generate([run, other], doc, CONFIG, PENDING)
    with pytest.raises(datasheet.DatasheetError, match="given twice"):
        datasheet.generate([run, run], doc, CONFIG, PENDING)


def test_command_line_fails_clearly(tmp_path):
    run, doc = copy_run(tmp_path)
    shutil.copy(CASES / "datasheet_values_garbled.csv", run / "spec" / "values.csv")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "datasheet.py"),
                             "--run", str(run), "--out", str(doc), "--config", str(CONFIG),
                             "--pending", str(PENDING)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "not a number: '8.5.8'" in result.stderr
