import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import startup  # noqa: E402
from figures import FigureError  # noqa: E402


def test_codes_around_the_searched_one():
    assert startup.trial_codes(127) == {"below": 126, "searched": 127, "above": 128}
    assert startup.trial_codes(127.0)["above"] == 128


def test_codes_stay_within_the_dac():
    assert startup.trial_codes(0) == {"below": 0, "searched": 0, "above": 1}
    assert startup.trial_codes(255) == {"below": 254, "searched": 255, "above": 255}


def test_code_out_of_range_or_fractional_fails():
    for code in (256, -1, 127.5):
        with pytest.raises(FigureError):
            startup.trial_codes(code)


def test_record_deck_gets_its_code_and_file_before_its_own_control():
    body = startup.record_body(93, "above", ".control\nwrdata $record_file i(vmeter)\n.endc")
    lines = body.splitlines()
    assert lines.index("set trial_code = 93") < lines.index("wrdata $record_file i(vmeter)")
    assert "set record_file = startup_above.txt" in lines
