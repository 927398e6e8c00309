import os
import time

import pytest


@pytest.fixture
def folder(tmp_path, monkeypatch):
    """A run folder whose deck is an hour older than anything a test writes into it."""
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    deck = tmp_path / "run.sp"
    deck.write_text("testbench\n")
    past = time.time() - 3600
    os.utime(deck, (past, past))
    return tmp_path
