import os
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, os.path.join(ROOT, "scripts"))

from datasheet_table import TableError, read_limits, read_values, replace_between, table  # noqa: E402

LIMITS = {config: [os.path.join(ROOT, path) for path in paths]
          for config, paths in {"gemtap": ["signoff/gemtap.limits.toml", "signoff/gemtap.toml"],
                                "gemtap_core": ["signoff/gemtap_core.limits.toml"]}.items()}


def values(name):
    return {config: read_values(os.path.join(CASES, name, config, "spec", "values.csv"))
            for config in ("gemtap", "gemtap_core")}


def cells(text, words):
    """The cells of the table row that starts with words."""
    lines = text.splitlines()
    start = lines.index(f"   * - {words}")
    row = []
    for line in lines[start + 1:]:
        if not line.startswith("     - "):
            break
        row.append(line[len("     - "):])
    return row


def test_known_table_takes_the_worst_of_each_corner():
    text = table(values("datasheet_known"), read_limits(LIMITS))
    assert cells(text, "Conversion gain") == ["7 to 13 dB", "9.84", "8.19", "7.56", "12.2", "transistors, core extracted"]
    assert cells(text, "Image rejection, worst of 8 seeds at 1.62 V, -40 and 85 C")[:3] == ["at least 30 dB", "40.9", "not run"]
    assert cells(text, "Tap error, walk, worst of 8 seeds at 1.62 V")[1] == "0.6"
    assert cells(text, "Tap error, core alone, worst of 8 seeds at 1.62 V")[1:4] == ["0.51", "0.76", "not run"]
    assert cells(text, "Spread of four I/Q pairs")[1:5] == ["0.05", "not run", "0.14", "not run"]


def test_missing_row_fails():
    with pytest.raises(TableError, match="no model_agreement"):
        table(values("datasheet_no_model"), read_limits(LIMITS))


def test_garbled_value_fails():
    with pytest.raises(TableError, match="unreadable"):
        values("datasheet_garbled")


def test_markers_are_needed():
    with pytest.raises(TableError, match="markers"):
        replace_between("no markers here\n", "body\n")
    text = replace_between("a\n.. results-table:begin\nold\n.. results-table:end\nb\n", "new\n")
    assert text == "a\n.. results-table:begin\n\nnew\n\n.. results-table:end\nb\n"
