"""Benches stand one instance with m=N in for N lanes, and ngspice multiplies only an m that an
instance line carries, so every instance line of a grouped block must carry one, and no line may name
a kit wrapper whose own inner line carries none (the fixed-width poly resistors)."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

GROUPED = [
    ("spice/cp.sp", "cp"),
    ("spice/dl_bias.sp", "dl_bias"),
    ("spice/clock_gate.sp", "clock_gate"),
    ("spice/side_comparator.sp", "side_comparator"),
    ("spice/sampler.sp", "sampler_core"),
]


WRAPPERS = re.compile(r"sky130_fd_pr__res_\w+_[0-9]p[0-9]+\b")


def unmultiplied(text, subckt):
    """Names of the instance lines of subckt that carry no m, or name a wrapper that drops it."""
    lines = text.splitlines()
    start = None
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == subckt:
            start = number + 1
            break
    if start is None:
        raise ValueError(f"no subckt {subckt}")
    missing = []
    for line in lines[start:]:
        if line.lower().startswith(".ends"):
            return missing
        body = line.split("$", 1)[0]
        if not body.lower().startswith("x"):
            continue
        if not re.search(r"(^|\s)m\s*=", body) or WRAPPERS.search(body):
            missing.append(body.split()[0])
    raise ValueError(f"subckt {subckt} has no .ends")


@pytest.mark.parametrize("path,subckt", GROUPED)
def test_grouped_blocks_carry_m(path, subckt):
    assert unmultiplied((ROOT / path).read_text(), subckt) == []


def test_finds_the_lines_without_m():
    text = (CASES / "grouped_missing_m.sp").read_text()
    assert unmultiplied(text, "grouped") == ["xsecond", "xinner", "xwrapped"]
    assert unmultiplied(text, "other") == ["xlone"]


def test_missing_subckt_fails():
    with pytest.raises(ValueError):
        unmultiplied((CASES / "grouped_missing_m.sp").read_text(), "absent")


def test_unterminated_subckt_fails():
    text = ".subckt open a\nx1 a 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1\n"
    with pytest.raises(ValueError):
        unmultiplied(text, "open")
