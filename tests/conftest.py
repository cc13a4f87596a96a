"""Shared fixtures for the measurement tests."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

CASES = Path(__file__).resolve().parent / "cases"

FIGURE_LINE = re.compile(r"([A-Za-z_][A-Za-z0-9_]*) = (-?\d+\.\d+)")


class Outcome:
    def __init__(self, code, text):
        self.code = code
        self.lines = text.splitlines()
        self.figures = {}
        self.refused = []
        self.errors = []
        for line in self.lines:
            match = FIGURE_LINE.fullmatch(line)
            if match:
                assert match.group(1) not in self.figures, f"{match.group(1)} printed twice"
                self.figures[match.group(1)] = float(match.group(2))
            elif line.startswith("refused: "):
                assert " = " not in line
                self.refused.append(line)
            elif line.startswith("error: "):
                assert " = " not in line
                self.errors.append(line)
            else:
                raise AssertionError(f"unexpected output line: {line!r}")

    def assert_error(self, *fragments):
        assert self.code != 0
        assert not self.figures and not self.refused
        assert len(self.errors) == 1, self.lines
        for fragment in fragments:
            assert fragment in self.errors[0], self.errors[0]


@pytest.fixture
def measure(capsys):
    """Run a measurement's main() in this process and parse what it prints."""
    def call(main, *argv):
        code = main([str(argument) for argument in argv])
        return Outcome(code, capsys.readouterr().out)
    return call
