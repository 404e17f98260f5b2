from pathlib import Path

import pytest

from benches import logic

CASES = Path(__file__).parent / "cases"


def test_figures():
    text = "cycles checked: 10\nmismatch at cycle 3: READY = 1, expected 0\nfailures = 2\nunknown_outputs = 0\n"
    assert logic.parse(text) == {"failures": 2, "unknown_outputs": 0}


@pytest.mark.parametrize("case", ["logic_missing.txt", "logic_garbled.txt"])
def test_bad_output_fails(case):
    with pytest.raises(SystemExit, match="printed no"):
        logic.parse((CASES / case).read_text())


def test_repeated_figure_fails():
    with pytest.raises(SystemExit, match="twice"):
        logic.parse("failures = 0\nunknown_outputs = 0\nfailures = 3\n")
