"""The datasheet's tables from a sign-off run folder."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import datasheet_table  # noqa: E402
from kinrx.wave import MeasurementError  # noqa: E402


def write_run(root, rows, log="* gain_high = 7.7\n* swing = 1.2\ngain_error_db = 0.04\np1db_low_dbm = -0.5\n"):
    (root / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},dB,schematic" for row, where, value in rows]
    (root / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    for corner in datasheet_table.CORNERS:
        printed = {"model": ("command.log", log), "supply": ("run.log", f"idd_ma = {0.7 if corner == 'typ' else 1.1}\n"),
                   "startup": ("post.log", f"start_time_us = {1.8 if corner == 'typ' else 2.4}\n")}
        for bench, (name, text) in printed.items():
            folder = root / "spec" / bench / corner
            folder.mkdir(parents=True)
            (folder / name).write_text(text)


def every_row(value):
    printed = {"supply_current", "start_time"}  # read from the benches' logs, not values.csv
    return [(row[0], corner, value) for row in datasheet_table.ROWS if row[0] not in printed for corner in datasheet_table.CORNERS]


def test_a_row_spans_its_values_in_both_orders(tmp_path):
    rows = every_row(1.0) + [("gain_high", "typ", 17.9), ("gain_high", "typ", 17.2)]
    write_run(tmp_path, [row for row in rows if not (row[0] == "gain_high" and row[1] == "typ" and row[2] == 1.0)])
    line = next(line for line in datasheet_table.table(tmp_path).splitlines() if line.startswith("| Conversion gain"))
    assert "| 17.20 to 17.90 |" in line


def test_model_cards_read_parameters_and_figures(tmp_path):
    write_run(tmp_path, every_row(1.0))
    cards = datasheet_table.model_cards(tmp_path)
    assert "| swing | 1.2 | 1.2 | 1.2 | 1.2 |" in cards
    assert "| p1db_low_dbm | -0.5 |" in cards


def test_a_missing_row_fails(tmp_path):
    write_run(tmp_path, [row for row in every_row(1.0) if row[0] != "noise_figure"])
    with pytest.raises(MeasurementError, match="noise_figure"):
        datasheet_table.table(tmp_path)


def test_an_empty_model_log_fails(tmp_path):
    write_run(tmp_path, every_row(1.0), log="garbled\n")
    with pytest.raises(MeasurementError):
        datasheet_table.model_cards(tmp_path)


def test_figures_printed_at_every_corner_come_from_the_logs(tmp_path):
    write_run(tmp_path, every_row(1.0))
    lines = datasheet_table.table(tmp_path).splitlines()
    assert "| 1.80 | 2.40 | 2.40 | 2.40 | us |" in next(line for line in lines if line.startswith("| Start-up time"))
    assert "| 0.700 | 1.100 | 1.100 | 1.100 | mA |" in next(line for line in lines if line.startswith("| Supply current, EN high"))
    (tmp_path / "spec" / "startup" / "typ" / "post.log").write_text("start_time_us = n/a\n")
    with pytest.raises(MeasurementError):
        datasheet_table.table(tmp_path)
