"""pytest cases of scripts/sim.py's reading of signoff sim's row lines (make sim's closing table): each form that
signoff prints, and a line that starts like a row and does not read, which must be an error."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import sim  # noqa: E402


def test_row_with_samples():
    line = "row offset, met on the schematic: 10.393 uV (at most 30) at tt_1v20_27c sample 1; 10 values from 8.3 to 10.393"
    assert sim.row_of(line) == ("offset", "at most 30", "10.393 uV", "met", "sample 1; 10 values from 8.3 to 10.393")


def test_row_missed_and_two_limits():
    assert sim.row_of("row noise_stretch, missed: 21.04 nV/rtHz (at most 18) at ff_1v32_70c") == \
        ("noise_stretch", "at most 18", "21.04 nV/rtHz", "**unmet**", "")
    assert sim.row_of("row gain, met: 39.86 dB (at least 39.5, at most 40.5) at tt_1v20_27c")[1:4] == \
        ("at least 39.5, at most 40.5", "39.86 dB", "met")


def test_row_not_measured_is_not_met():
    r = sim.row_of("row gain, not measured: 1 of 1 runs gave no value: at tt_1v20_27c, the post exited with 1")
    assert r[3] == "**not measured**"


def test_unreadable_row_line_fails():
    with pytest.raises(ValueError):
        sim.row_of("row gain, fine: 40 dB")
