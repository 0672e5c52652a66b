# ============================================================================
# test_sar.py  known answers for the duty trim search
# ============================================================================

from pathlib import Path

import pytest

from model.sar import chopped_trim, sar_code, trim_failed


# ----------------------------------------------------------------------------
# Single search
# ----------------------------------------------------------------------------

def threshold(crossing):
    return lambda code: code > crossing


@pytest.mark.parametrize("crossing", [0, 1, 17, 31, 32, 40, 62, 63])
def test_code_is_last_code_at_or_below_half(crossing):
    code, visits = sar_code(threshold(crossing))
    assert code == crossing
    assert len(visits) == 6


def test_always_above_gives_zero():
    code, visits = sar_code(lambda code: True)
    assert code == 0
    assert [trial for trial, _ in visits] == [32, 16, 8, 4, 2, 1]


def test_visit_order_msb_first():
    code, visits = sar_code(threshold(37))
    assert visits == [(32, False), (48, True), (40, True), (36, False), (38, True), (37, False)]
    assert code == 37


def test_high_comparator_clears_bit():
    code, _ = sar_code(lambda code: code >= 21)
    assert code == 20


def test_other_width():
    code, visits = sar_code(threshold(5), bits=4)
    assert code == 5
    assert [trial for trial, _ in visits] == [8, 4, 6, 5]


def test_bad_width_fails():
    with pytest.raises(ValueError):
        sar_code(threshold(3), bits=0)


def test_broken_comparator_propagates():
    def broken(code):
        raise RuntimeError("no decision")
    with pytest.raises(RuntimeError):
        sar_code(broken)


# ----------------------------------------------------------------------------
# Chopped pair
# ----------------------------------------------------------------------------

def offset_comparator(crossing, offset):
    # chop swaps the offset sign, so the mean removes it
    def decide(chop, code):
        return code > crossing + (offset if chop == 0 else -offset)
    return decide


def test_mean_removes_offset():
    trim, c0, c1, visits = chopped_trim(offset_comparator(30, 3))
    assert (c0, c1) == (33, 27)
    assert trim == 30
    assert len(visits) == 12
    assert [chop for chop, _, _ in visits] == [0] * 6 + [1] * 6


def test_mean_rounds_half_up_both_orders():
    assert chopped_trim(lambda chop, code: code > (30 if chop == 0 else 31))[0] == 31
    assert chopped_trim(lambda chop, code: code > (31 if chop == 0 else 30))[0] == 31


def test_visits_record_chop_and_decision():
    _, _, _, visits = chopped_trim(offset_comparator(20, 0))
    assert visits[0] == (0, 32, True)
    assert visits[6] == (1, 32, True)
    assert visits[5] == (0, 21, True)


def test_end_codes_fail():
    assert trim_failed(0)
    assert trim_failed(63)
    assert not trim_failed(1)
    assert not trim_failed(62)
    assert trim_failed(15, bits=4)


# ----------------------------------------------------------------------------
# Recorded bench decisions
# ----------------------------------------------------------------------------

def read_decisions(path):
    rows, final = [], None
    for line in path.read_text().splitlines():
        if line.startswith("# final"):
            final = {key: int(value) for key, value in (word.split("=") for word in line.split()[2:])}
        elif line.strip() and not line.startswith("#"):
            chop, code, above = (int(word) for word in line.split())
            rows.append((chop, code, bool(above)))
    return rows, final


def test_recorded_decisions_replay_through_the_model():
    rows, final = read_decisions(Path(__file__).parent / "cases" / "outbuf_sar_decisions.txt")
    assert len(rows) == 12 and final is not None
    replay = iter(rows)

    def decide(chop, code):
        recorded_chop, recorded_code, above = next(replay)
        assert (chop, code) == (recorded_chop, recorded_code)
        return above

    trim, c0, c1, visits = chopped_trim(decide)
    assert visits == rows
    assert (c0, c1, trim) == (final["c0"], final["c1"], final["trim"])


def test_garbled_or_missing_record_fails(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("# header\n0 32 1\n0 forty-eight 0\n")
    with pytest.raises(ValueError):
        read_decisions(garbled)
    with pytest.raises(FileNotFoundError):
        read_decisions(tmp_path / "absent.txt")
