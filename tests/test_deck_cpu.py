"""Deck CPU report"""

import importlib.util
import os
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "deck_cpu.py"
spec = importlib.util.spec_from_file_location("deck_cpu", SCRIPT)
deck_cpu = importlib.util.module_from_spec(spec)
spec.loader.exec_module(deck_cpu)


def write(folder, name, text, when):
    path = folder / name
    path.write_text(text)
    os.utime(path, (when, when))


def test_lists_decks_in_the_order_they_ran(tmp_path):
    write(tmp_path, "ring_0.sp", "", 100)
    write(tmp_path, "ring_0.log", "taps 0.4\ndeck CPU time 373.63 s\n", 200)
    write(tmp_path, "filter.sp", "", 300)
    write(tmp_path, "filter.log", "deck CPU time 2.51 s\n", 301)
    write(tmp_path, "command.log", "model_cpu_s = 1500\n", 400)
    assert deck_cpu.deck_cpu(tmp_path) == [("ring_0", pytest.approx(373.63)), ("filter", pytest.approx(2.51))]


def test_folder_without_deck_times_fails(tmp_path):
    write(tmp_path, "command.log", "model_cpu_s = 1500\n", 400)
    with pytest.raises(SystemExit):
        deck_cpu.main(tmp_path)
