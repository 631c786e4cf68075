"""Tests of the in-range bench's reading of a loop whose balance moves in mid-run (benches/inrange.py)."""

import numpy as np

from inrange import T_RESET, moving_test_source, report
from monitor import TCLK, WAIT, decision_codes


def staircase(sequence, waits_extra=1):
    """A code waveform as the loop writes it: a decision every WAIT clocks after reset, each holding its code."""
    first = T_RESET + 3.5 * TCLK
    edges = first + WAIT * TCLK * np.arange(len(sequence))
    t = np.arange(0, edges[-1] + waits_extra * WAIT * TCLK, TCLK / 8)
    index = np.searchsorted(edges, t, side="right") - 1
    codes = np.where(index < 0, 0, np.asarray(sequence)[np.clip(index, 0, None)])
    return t, codes.astype(float), edges


def test_decisions_split_at_the_move():
    up = [1, 2, 3, 4, 5, 6, 5, 6, 5, 6]
    down = [5, 4, 3, 2, 3, 2, 3, 2]
    t, codes, edges = staircase(up + down)
    t_move = edges[len(up) - 1] + 0.5 * WAIT * TCLK        # mid-wait, as the bench moves it
    t_stop = t[-1]
    before = decision_codes(t, codes, t_move)
    after = decision_codes(t, codes, t_stop, t_start=t_move)
    assert before[-4:] == [5, 6, 5, 6]
    assert after[-4:] == [3, 2, 3, 2]
    assert after == down                                  # the first decision after the move comes first


def test_report_judges_against_the_new_balance(capsys):
    report([5, 4, 3, 2, 3, 2, 3, 2], 3)
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert out == {"settled": "1", "settled_code": "2", "settled_toggle": "1", "error_codes": "1"}
    report([4, 3, 4, 2], 3, "_up")
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert out["settled_up"] == "0" and out["error_codes_up"] == "1"


def test_the_moving_source_starts_at_the_first_current_and_ends_at_the_second():
    line = moving_test_source(1.4e-11, 3.1e-11, 0.0169)
    assert line.startswith("BTEST SNSB 0 I = (1.4e-11 + 1.7e-11*")
    assert "time - 0.0169" in line
