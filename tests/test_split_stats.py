# Mismatch split statistics

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "design"))

from split_stats import SplitError, read_split, spread  # noqa: E402

SCRIPT = ROOT / "benches" / "design" / "split_stats.py"


def write(tmp_path, lines):
    path = tmp_path / "split.txt"
    path.write_text("".join(line + "\n" for line in lines))
    return path


# Known spread

def test_known_sigma_and_mean(tmp_path):
    # k of 0.98 and 1.02 has mean 1.00 and sample sigma 0.02 * sqrt(2), so 2.83%
    path = write(tmp_path, ["1 split 1.0 1.0 1.0 0.98", "2 split 1.0 1.0 1.0 1.02"])
    figures = spread(read_split(path))
    print(figures["k"])
    assert figures["k"]["mean"] == pytest.approx(1.0)
    assert figures["k"]["sigma_pct"] == pytest.approx(2.8284, abs=1e-3)
    assert figures["dac"]["sigma_pct"] == 0


@pytest.mark.parametrize("order", [["1 split 1 1 2 0.9", "2 split 1 1 1 1.1"],
                                   ["2 split 1 1 1 1.1", "1 split 1 1 2 0.9"]])
def test_least_and_greatest_in_both_orders(tmp_path, order):
    figures = spread(read_split(write(tmp_path, order)))
    assert (figures["k"]["least"], figures["k"]["greatest"]) == (0.9, 1.1)
    assert (figures["core"]["least"], figures["core"]["greatest"]) == (1, 2)


# Bad input

@pytest.mark.parametrize("lines, message", [
    (["1 split 1 1 1"], "not a split line"),
    (["1 split 1 1 1 x", "2 split 1 1 1 1"], "garbled number"),
    (["1 split 1 1 1 -1", "2 split 1 1 1 1"], "not a positive number"),
    (["1 split 1 1 1 nan", "2 split 1 1 1 1"], "not a positive number"),
    (["1 split 1 1 1 1", "1 split 1 1 1 1"], "printed twice"),
    (["1 split 1 1 1 1"], "at least 2"),
    ([], "at least 2"),
])
def test_garbled_split_fails(tmp_path, lines, message):
    with pytest.raises(SplitError, match=message):
        read_split(write(tmp_path, lines))


def test_missing_file_fails_from_the_command(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.txt")], capture_output=True, text=True)
    print(done.stderr)
    assert done.returncode == 1
    assert "cannot read" in done.stderr
