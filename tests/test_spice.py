#==============================================================================
# test_spice.py: deck digests and runs shared between benches
#==============================================================================

import threading
import time

import pytest

from model import spice
from model.spice import SimulationError, fingerprint, simulate_shared


#------------------------------------------------------------------------------
# Digests
#------------------------------------------------------------------------------

def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def deck_of(header, netlist):
    return f"bench\n.include {header}\n.include {netlist}\ntran 1n 1u\n.end\n"


def test_same_files_in_other_folders_give_one_digest(tmp_path):
    first = deck_of(write(tmp_path / "wake" / "header.spice", ".temp 27\n"),
                    write(tmp_path / "wake" / "cells.spice", "* cells of wake\nR1 a b 1k\n"))
    second = deck_of(write(tmp_path / "power" / "header.spice", ".temp 27\n"),
                     write(tmp_path / "power" / "cells.spice", "* cells of power\nR1 a b 1k\n"))
    assert fingerprint(first) == fingerprint(second)


@pytest.mark.parametrize("header, cells", [(".temp 85\n", "R1 a b 1k\n"),
                                           (".temp 27\n", "R1 a b 2k\n")])
def test_other_content_gives_another_digest(tmp_path, header, cells):
    reference = deck_of(write(tmp_path / "a" / "header.spice", ".temp 27\n"),
                        write(tmp_path / "a" / "cells.spice", "R1 a b 1k\n"))
    other = deck_of(write(tmp_path / "b" / "header.spice", header),
                    write(tmp_path / "b" / "cells.spice", cells))
    assert fingerprint(reference) != fingerprint(other)


def test_nested_file_counts(tmp_path):
    inner = write(tmp_path / "inner.inc", "C1 a 0 1p\n")
    outer = write(tmp_path / "outer.spice", f".include {inner}\n")
    before = fingerprint(deck_of(outer, outer))
    inner.write_text("C1 a 0 2p\n")
    assert fingerprint(deck_of(outer, outer)) != before


def test_binary_file_counts(tmp_path):
    program = tmp_path / "sequencer.vvp"
    program.write_bytes(b"\x00\x01")
    text = f"Xcosim a b cosim simulation={program}\n"
    before = fingerprint(text)
    program.write_bytes(b"\x00\x02")
    assert fingerprint(text) != before


#------------------------------------------------------------------------------
# Shared runs
#------------------------------------------------------------------------------

@pytest.fixture
def fake_ngspice(monkeypatch, tmp_path):
    """simulate() replaced by a slow stand-in that counts its runs."""
    calls = []

    def simulate(deck, directory, name, timeout, files):
        calls.append(deck)
        time.sleep(0.2)
        if "fails" in deck:
            (directory / f"{name}.log").write_text("no operating point\n")
            raise SimulationError("ngspice exited with 1", "no operating point\n")
        if "times out" in deck:
            raise SimulationError(f"ngspice {spice.TIMED_OUT} after 1 s")
        (directory / f"{name}.log").write_text(f"ran {deck}\n")
        return f"ran {deck}\n"

    monkeypatch.setattr(spice, "SHARED", tmp_path / "shared")
    monkeypatch.setattr(spice, "simulate", simulate)
    return calls


def run_together(deck, directories):
    results = {}

    def ask(directory):
        try:
            results[directory] = simulate_shared(deck, directory, "convert")
        except SimulationError as error:
            results[directory] = error

    threads = [threading.Thread(target=ask, args=(directory,)) for directory in directories]
    for thread in threads:
        thread.start()
        time.sleep(0.02)
    for thread in threads:
        thread.join()
    return results


def test_two_benches_share_one_run(fake_ngspice, tmp_path):
    results = run_together("deck one", [tmp_path / "wake", tmp_path / "third"])
    assert len(fake_ngspice) == 1
    (log_a, folder_a), (log_b, folder_b) = results.values()
    assert log_a == log_b == "ran deck one\n" and folder_a == folder_b
    assert (tmp_path / "third" / "convert.shared").read_text().strip() == str(folder_a)


def test_other_decks_run_apart(fake_ngspice, tmp_path):
    simulate_shared("deck one", tmp_path / "a", "convert")
    simulate_shared("deck two", tmp_path / "b", "convert")
    assert fake_ngspice == ["deck one", "deck two"]


def test_waiting_bench_fails_with_the_run(fake_ngspice, tmp_path):
    results = run_together("deck fails", [tmp_path / "wake", tmp_path / "third"])
    assert len(fake_ngspice) == 1
    for error in results.values():
        assert isinstance(error, SimulationError)
        assert "no operating point" in error.log


def test_failed_deck_fails_later_requests_without_a_run(fake_ngspice, tmp_path):
    for directory in ("a", "b"):
        with pytest.raises(SimulationError) as caught:
            simulate_shared("deck fails", tmp_path / directory, "convert")
        assert "no operating point" in caught.value.log
    assert len(fake_ngspice) == 1


def test_timed_out_deck_runs_again(fake_ngspice, tmp_path):
    for directory in ("a", "b"):
        with pytest.raises(SimulationError):
            simulate_shared("deck times out", tmp_path / directory, "convert")
    assert len(fake_ngspice) == 2
