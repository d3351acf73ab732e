"""Bench decks reach the kit through PDK_ROOT."""

import re
from pathlib import Path

import pytest

BENCHES = sorted(Path(__file__).resolve().parent.parent.glob("benches/*.sp"))


def absolute_paths(text):
    """The .lib and .include lines of a deck that name an absolute path."""
    return [line for line in text.splitlines()
            if re.match(r"(?i)^\s*\.(lib|include|inc)\s+/", line)]


def test_benches_found():
    print(f"{len(BENCHES)} bench decks")
    assert len(BENCHES) >= 7


@pytest.mark.parametrize("deck", BENCHES, ids=lambda path: path.name)
def test_deck_names_no_kit_path(deck):
    text = deck.read_text()
    print(f"{deck.name}: {len(text.splitlines())} lines")
    assert not absolute_paths(text)
    for line in text.splitlines():
        if re.match(r"(?i)^\s*\.lib\s", line):
            assert "$PDK_ROOT/" in line


@pytest.mark.parametrize("line", [".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt",
                                  ".include /home/user/nokit/models.spice", ".INC /tmp/nokit.spice"])
def test_absolute_path_is_found(line):
    print(f"flagged: {line}")
    assert absolute_paths(f"* deck\n{line}\n.end\n") == [line]
