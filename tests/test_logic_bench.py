# ============================================================================
# test_logic_bench.py  known answers for the logic bench's readers
# ============================================================================

import importlib.util
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

sys.path.insert(0, str(ROOT / "logic" / "tb"))
from decisions import read_decisions  # noqa: E402

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic_bench.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)

MIXED = ["first_pass", "failed_assert", "raised_error", "skipped_case", "second_pass"]


# ----------------------------------------------------------------------------
# cocotb results
# ----------------------------------------------------------------------------

def test_results_pass_and_fail():
    results = logic_bench.read_cocotb_results(CASES / "logic_results_mixed.xml", MIXED)
    assert results == [("first_pass", True), ("failed_assert", False), ("raised_error", False),
                       ("skipped_case", False), ("second_pass", True)]


def test_results_follow_the_expected_order():
    results = logic_bench.read_cocotb_results(CASES / "logic_results_mixed.xml", MIXED[::-1])
    assert [name for name, _ in results] == MIXED[::-1]
    assert dict(results)["failed_assert"] is False
    assert dict(results)["second_pass"] is True


def test_results_missing_case_fails():
    with pytest.raises(RuntimeError, match="not run: extra_case"):
        logic_bench.read_cocotb_results(CASES / "logic_results_mixed.xml", MIXED + ["extra_case"])


def test_results_unlisted_case_fails():
    with pytest.raises(RuntimeError, match="not in the bench's list"):
        logic_bench.read_cocotb_results(CASES / "logic_results_mixed.xml", MIXED[:4])


def test_results_twice_fails():
    with pytest.raises(RuntimeError, match="twice"):
        logic_bench.read_cocotb_results(CASES / "logic_results_twice.xml", ["first_pass"])


def test_results_garbled_fails():
    with pytest.raises(RuntimeError, match="cannot read"):
        logic_bench.read_cocotb_results(CASES / "logic_results_garbled.xml", MIXED)


def test_results_missing_file_fails():
    with pytest.raises(RuntimeError, match="cannot read"):
        logic_bench.read_cocotb_results(CASES / "no_such_results.xml", MIXED)


# ----------------------------------------------------------------------------
# Reset bench log
# ----------------------------------------------------------------------------

def test_reset_log_pass_and_fail():
    assert logic_bench.read_reset_log("reset_test PASS 3000 cycles\n") is True
    assert logic_bench.read_reset_log("unknown output\nreset_test FAIL 2 unknown samples\n") is False


@pytest.mark.parametrize("text", ["", "reset_test\n", "reset_test maybe\n",
                                  "reset_test PASS 1\nreset_test PASS 1\n"])
def test_reset_log_without_one_verdict_fails(text):
    with pytest.raises(RuntimeError):
        logic_bench.read_reset_log(text)


# ----------------------------------------------------------------------------
# Recorded SAR decisions
# ----------------------------------------------------------------------------

def test_decisions_case():
    rows, final = read_decisions(CASES / "logic_sar_decisions.txt")
    assert len(rows) == 12
    assert rows[0] == (0, 32, False) and rows[1] == (0, 48, True)
    assert [chop for chop, _, _ in rows] == [0] * 6 + [1] * 6
    assert final == {"c0": 35, "c1": 40, "trim": 38}


def test_decisions_agree_with_their_final_line():
    rows, final = read_decisions(CASES / "logic_sar_decisions.txt")
    codes = []
    for chop in (0, 1):
        kept = [trim for row_chop, trim, above in rows if row_chop == chop and not above]
        codes.append(max(kept, default=0))
    assert codes == [final["c0"], final["c1"]]
    assert (codes[0] + codes[1] + 1) >> 1 == final["trim"]


@pytest.mark.parametrize("name", ["logic_sar_decisions_garbled.txt",
                                  "logic_sar_decisions_no_final.txt"])
def test_decisions_garbled_fail(name):
    with pytest.raises(ValueError):
        read_decisions(CASES / name)


def test_decisions_missing_file_fails():
    with pytest.raises(OSError):
        read_decisions(CASES / "no_such_decisions.txt")


# ----------------------------------------------------------------------------
# Bench lists
# ----------------------------------------------------------------------------

def test_every_cocotb_case_is_listed():
    text = (ROOT / "logic" / "tb" / "test_pll_ctrl.py").read_text()
    cases = re.findall(r"@cocotb\.test\(\)\nasync def (\w+)", text)
    assert sorted(cases) == sorted(logic_bench.COCOTB_CASES)


def test_every_module_is_compiled():
    modules = {path.relative_to(ROOT).as_posix() for path in (ROOT / "logic").glob("*.sv")}
    assert modules == set(logic_bench.SOURCES)
