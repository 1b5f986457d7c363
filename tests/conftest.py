"""Shared test fixtures"""

import pytest


@pytest.fixture
def show(capsys):
    """Write lines to the terminal past pytest's capture, so that the log carries the compared values."""
    started = []

    # start a test's first line on its own, after the progress letters
    def write(line):
        with capsys.disabled():
            print(("" if started else "\n") + line, flush=True)
        started.append(line)
    return write
