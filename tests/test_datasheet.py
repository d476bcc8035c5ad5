"""Tests of the datasheet generator's own reading and judging (doc/datasheet.py): a values file with a
known answer, the worst picked whatever the order, limits on both sides, and a garbled or missing file,
which must fail."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import datasheet  # noqa: E402


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_reads_values_and_picks_min_typ_max_in_either_order(tmp_path):
    spec = [{"name": "noise", "max": 160, "unit": "uV", "about": "Output noise"}]
    for order in ((1, 2, 3), (3, 2, 1)):
        rows = {1: "noise,tt temp=125,146.3,uV,schematic", 2: "noise,ss_cold temp=125,152.3,uV,schematic",
                3: "noise,ff_hot temp=125,140.7,uV,schematic"}
        path = write(tmp_path, "row,where,value,unit,netlist\n" + "\n".join(rows[k] for k in order) + "\n")
        line = datasheet.table_rows(spec, datasheet.read_values(path), [])[0]
        cells = [c.strip() for c in line.strip("|").split("|")]
        assert cells[2:5] == ["140.7", "146.3", "152.3"]
        assert cells[6] == "ff_hot, ss_cold, tt"
        assert cells[-1] == "met"


def test_a_row_beyond_its_limit_is_missed_and_says_if_pending(tmp_path):
    spec = [{"name": "shape_dev", "max": 0.1, "unit": "dB"}]
    path = write(tmp_path, "row,where,value,unit,netlist\nshape_dev,tt,0.176,dB,schematic\n")
    values = datasheet.read_values(path)
    assert datasheet.table_rows(spec, values, [])[0].endswith("| missed |")
    assert datasheet.table_rows(spec, values, ["maulden:spec:shape_dev"])[0].endswith("missed, listed in signoff/pending |")


def test_limits_on_both_sides():
    spec = {"min": -0.1, "max": 0.1}
    assert datasheet.meets(spec, 0.05) and datasheet.meets(spec, -0.05)
    assert not datasheet.meets(spec, 0.2) and not datasheet.meets(spec, -0.2)
    assert datasheet.meets({"min": 50}, 58.2) and not datasheet.meets({"min": 50}, 49.9)
    # a lone max met only by being negative is no pass for a percentage error
    assert not datasheet.meets({"max": 2, "unit": "%"}, -0.5)


def test_corner_of_every_where_form():
    assert datasheet.corner_of("ss_cold temp=125") == "ss_cold"
    assert datasheet.corner_of("tt, 3sigma of 30 samples") == "tt"
    assert datasheet.corner_of("tt temp=27 sample 5") == "tt"
    assert datasheet.corner_of("ff_hot") == "ff_hot"


def test_a_garbled_or_missing_values_file_fails(tmp_path):
    with pytest.raises(datasheet.SheetError):
        datasheet.read_values(write(tmp_path, "row,where,value,unit,netlist\nnoise,tt,abc,uV,schematic\n"))
    with pytest.raises(datasheet.SheetError):
        datasheet.read_values(write(tmp_path, "something else\n1,2\n"))
    with pytest.raises(datasheet.SheetError):
        datasheet.read_values(tmp_path / "none.csv")


def test_a_row_with_no_value_is_said_so():
    spec = [{"name": "model_fc", "max": 2, "unit": "%"}]
    assert datasheet.table_rows(spec, {}, [])[0].endswith("not measured in this run |")
