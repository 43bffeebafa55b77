"""OTA datasheet table"""

import pytest

from characterise import ota_table as table

LIMITS = [dict(name="gain", min=40.0, unit="dB"), dict(name="supply", max=60.0, unit="uA", corners=["typical"]),
          dict(name="margin", min=45.0, unit="deg"), dict(name="area", max=1.0, stretch=True)]


def write(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},x,layout\n"
                                                              for row, where, value in rows))
    return path


@pytest.mark.parametrize("order", [(0.61, 0.59), (0.59, 0.61)])
def test_span_keeps_least_and_greatest_in_either_order(order):
    assert table.span(list(order) + [0.6]) == "0.59 to 0.61"
    assert table.span([0.6]) == "0.6"


def test_samples_gather_under_their_corner(tmp_path):
    values = table.read_values(write(tmp_path / "v.csv", [("gain", "typical sample 1", 41.0),
                                                         ("gain", "typical sample 2", 39.5), ("gain", "slow", 44.0)]))
    assert values == {"gain": {"typical": [41.0, 39.5], "slow": [44.0]}}


def test_table_marks_rows_not_measured_and_corners_not_judged(tmp_path):
    values = {"gain": {"typical": [50.0], "slow": [45.0], "fast": [55.0]}, "supply": {"typical": [47.0]}}
    text = table.table_text(values, LIMITS)
    assert "``area``" not in text
    rows = text.split("   * - ``")[1:]
    assert rows[0].split("\n")[2:5] == ["     - 50", "     - 45", "     - 55"]
    assert rows[1].split("\n")[2:5] == ["     - 47", "     - not judged", "     - not judged"]
    assert rows[2].split("\n")[2:5] == ["     - not measured"] * 3


@pytest.mark.parametrize("content, message", [(None, "cannot read"), ("row,where,value\n", "holds no values"),
                                              ("row,where,value\ngain,typical,4x\n", "line 2")])
def test_unusable_values_are_refused(tmp_path, content, message):
    path = tmp_path / "v.csv"
    if content is not None:
        path.write_text(content)
    with pytest.raises(table.TableError, match=message):
        table.read_values(path)
