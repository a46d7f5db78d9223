# Model record parser tests
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model_lib  # noqa: E402

HEADER = "H scenario=lock ratio=2 test_mode=0 seed=1 map_scale=1.000000000 noise=off"


def row(cycle, lock=0, e=1, state=4):
    time = 5.25e-9 + cycle * 20e-9
    return f"R {cycle} {time:.6e} {state} {lock} 0 1 9 61 8 {e} 0.5000 {cycle * 22.0:.6f}"


def text(lines):
    return "\n".join(lines) + "\n"


def good():
    return [HEADER, row(0), row(1, e=-3), "D 25.180000", "W 1 0 2", row(2, lock=1, e=-66), "D 45.431250",
            "V fine_gain_hz 7.5e+05", "P 6.0e-08 44.000000000", "E 3"]


def test_parses_a_known_record():
    print("record: three cycles, a write, a value and a phase sample")
    record = model_lib.parse_record(text(good()))
    assert record.header["scenario"] == "lock" and record.header["noise"] == "off"
    assert list(record.rows["cycle"]) == [0, 1, 2]
    assert list(record.rows["e"]) == [1, -3, -66]
    assert list(record.rows["lock"]) == [0, 0, 1]
    assert record.rows["time"][2] == pytest.approx(45.25e-9)
    assert record.rows["phase"][1] == pytest.approx(22.0)
    assert record.values["fine_gain_hz"] == pytest.approx(7.5e5)
    assert record.writes == [(1, 0, 2)]
    assert list(record.phase[1]) == [44.0]
    assert record.dividers == pytest.approx([25.18e-9, 45.43125e-9])


@pytest.mark.parametrize("change", [
    lambda lines: lines[1:],                                     # no header
    lambda lines: [HEADER.replace(" noise=off", "")] + lines[1:],  # header key missing
    lambda lines: lines[:-1],                                    # no end line
    lambda lines: lines[:-1] + ["E 4"],                          # end count wrong
    lambda lines: lines + [row(3)],                              # line after the end
    lambda lines: lines[:2] + [row(2)] + lines[3:],              # cycle skipped
    lambda lines: lines[:1] + [row(0) + " 7"] + lines[2:],       # extra field
    lambda lines: lines[:1] + [row(0).replace(" 61 ", " x ")] + lines[2:],  # unknown fine code
    lambda lines: lines[:1] + [row(0).replace("0.5000", "nan")] + lines[2:],  # not finite
    lambda lines: lines[:3] + ["Q 1 2"] + lines[3:],             # unknown tag
    lambda lines: lines[:3] + [""] + lines[3:],                  # empty line
    lambda lines: lines[:6] + ["D 25.000000"] + lines[6:],       # divider edges out of order
    lambda lines: lines[:3] + ["D nan"] + lines[4:],             # divider edge not finite
    lambda lines: lines[:3] + ["D 25.18 1"] + lines[4:],         # divider line with two fields
])
def test_garbled_records_fail(change):
    print("record: a garbled variant must fail")
    with pytest.raises(model_lib.ModelError):
        model_lib.parse_record(text(change(good())))


def test_empty_record_fails():
    print("record: empty text")
    with pytest.raises(model_lib.ModelError):
        model_lib.parse_record("")
