import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from wignull import measure, wrdata
from wignull.wrdata import WrdataError

CASES = Path(__file__).parent / "cases"


# GOOD FILE

def test_good_file_gives_every_vector():
    record = wrdata.read(CASES / "good.txt")

    assert list(record) == ["time", "v(if_p)", "v(if_n)"]
    assert all(len(vector) == 300 for vector in record.values())
    assert record["time"][0] == 0.0
    assert record["time"][-1] == pytest.approx(200e-9, rel=1e-8)
    assert record["time"][1] == pytest.approx(7.96701114e-10, rel=1e-9)
    assert record["v(if_p)"][1] == pytest.approx(9.52967638e-01, rel=1e-9)
    assert record["v(if_n)"][1] == pytest.approx(8.47032362e-01, rel=1e-9)


def test_good_file_holds_the_written_sine():
    record = wrdata.read(CASES / "good.txt", ["v(if_p)", "v(if_n)"])
    differential = record["v(if_p)"] - record["v(if_n)"]

    amplitude, phase, offset = measure.sine_fit(record["time"], differential, 10e6, 0.0, 200e-9)

    assert amplitude == pytest.approx(0.1, rel=1e-3)
    assert phase == pytest.approx(0.3, abs=1e-3)
    assert offset == pytest.approx(0.012, abs=1e-4)


def test_cases_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(CASES / "make_cases.py"), str(tmp_path)], check=True, capture_output=True)

    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == sorted(path.name for path in CASES.glob("*.txt"))
    for name in written:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


# ABSENT VECTORS

def test_requested_vector_absent():
    with pytest.raises(WrdataError, match="v\\(if_x\\)"):
        wrdata.read(CASES / "good.txt", ["v(if_p)", "v(if_x)"])


def test_lookup_of_absent_vector():
    record = wrdata.read(CASES / "good.txt")

    with pytest.raises(WrdataError, match="v\\(lo_p\\)"):
        record["v(lo_p)"]


def test_single_name_is_not_split_into_letters():
    with pytest.raises(WrdataError, match="v\\(lo_p\\)"):
        wrdata.read(CASES / "good.txt", "v(lo_p)")


# BAD FILES

def test_missing_file(tmp_path):
    with pytest.raises(WrdataError, match="cannot be read"):
        wrdata.read(tmp_path / "absent.txt")


def test_binary_file(tmp_path):
    path = tmp_path / "binary.raw"
    path.write_bytes(b"Binary:\n\x00\xff\xfe\x81")

    with pytest.raises(WrdataError, match="not a text file"):
        wrdata.read(path)


@pytest.mark.parametrize(
    "name, message",
    [
        ("empty.txt", "empty file"),
        ("header_only.txt", "no data"),
        ("no_header.txt", "no header"),
        ("short_header.txt", "line 2: 3 fields under a header of 2"),
        ("repeated_scale.txt", "repeated vector names time"),
        ("not_time.txt", "first column is 'v-sweep'"),
        ("truncated_row.txt", "line 7: 2 fields"),
        ("cut_last_field.txt", "line 7: no row end"),
        ("text_field.txt", "line 5: '9.50386991e-O1' is not a number"),
        ("nan_value.txt", "line 5: value is not finite"),
        ("repeated_time.txt", "line 6: time 2.83907603e-09 s does not increase"),
        ("time_backwards.txt", "line 6: time 2.83907603e-09 s does not increase"),
    ],
)
def test_bad_file_is_refused(name, message):
    with pytest.raises(WrdataError) as error:
        wrdata.read(CASES / name)

    assert message in str(error.value)
    assert isinstance(error.value, ValueError)
