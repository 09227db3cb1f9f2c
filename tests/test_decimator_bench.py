"""Tests of the decimator bench's result reading"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "decimator"))
import decimator_bench  # noqa: E402
from decimator_bench import BenchError, count_failures, read_reset_log  # noqa: E402
from sinc3_reference import OFFSET, RATIO, sinc3_words  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
EDGES = decimator_bench.RESET_CLOCKS + decimator_bench.RUN_CLOCKS
WORDS = decimator_bench.RUN_CLOCKS // RATIO


def test_failures_and_errors_counted():
    assert count_failures(CASES / "sinc3_results_two_failed.xml", 4) == 2


def test_missing_test_fails():
    with pytest.raises(BenchError, match="holds 4 tests, expected 10"):
        count_failures(CASES / "sinc3_results_two_failed.xml", 10)


def test_skipped_test_fails():
    with pytest.raises(BenchError, match="skipped"):
        count_failures(CASES / "sinc3_results_skipped.xml", 2)


def test_truncated_results_fail():
    with pytest.raises(BenchError, match="can't read"):
        count_failures(CASES / "sinc3_results_truncated.xml", 2)


def test_absent_results_fail(tmp_path):
    with pytest.raises(BenchError, match="can't read"):
        count_failures(tmp_path / "results.xml", 10)


def test_reset_log_read():
    assert read_reset_log((CASES / "sinc3_reset_pass.log").read_text(), EDGES, WORDS) == 0
    assert read_reset_log((CASES / "sinc3_reset_unknown.log").read_text(), EDGES, WORDS) == 3


@pytest.mark.parametrize("case, message", [
    ("sinc3_reset_garbled.log", "is no count"),
    ("sinc3_reset_truncated.log", "missing"),
])
def test_bad_reset_log_fails(case, message):
    with pytest.raises(BenchError, match=message):
        read_reset_log((CASES / case).read_text(), EDGES, WORDS)


def test_short_reset_run_fails():
    with pytest.raises(BenchError, match="checked 644 edges of 1000"):
        read_reset_log((CASES / "sinc3_reset_pass.log").read_text(), 1000, WORDS)


def test_reference_settles_at_full_scale():
    assert sinc3_words([1] * 16 * RATIO)[3:] == [OFFSET] * 13
    assert sinc3_words([0] * 16 * RATIO) == [-OFFSET] * 16


def test_reference_matches_kernel():
    """Each word is the stream convolved with the sinc3 kernel, three bits late."""
    box = [1] * RATIO
    kernel = [1]
    for _ in range(3):
        kernel = [sum(kernel[j] * box[i - j] for j in range(len(kernel)) if 0 <= i - j < RATIO)
                  for i in range(len(kernel) + RATIO - 1)]
    bits = [(index * 7 + index // 5) % 3 % 2 for index in range(20 * RATIO)]
    late = [0] * 3 + bits
    expected = []
    for word in range(20):
        last = word * RATIO + RATIO - 1
        total = sum(kernel[k] * late[last - k] for k in range(len(kernel)) if last - k >= 0)
        expected.append(total - OFFSET)
    assert sum(kernel) == RATIO**3
    assert sinc3_words(bits) == expected


def test_reference_refuses_signed_bits():
    with pytest.raises(ValueError, match="not 0 or 1"):
        sinc3_words([1, -1, 1])
