"""The select deck of taps 3 and 4: its schedule's arithmetic and that the committed deck is the one the
generator writes."""

import importlib.util
from pathlib import Path

BENCH = Path(__file__).resolve().parent.parent / "bench"


def generator():
    spec = importlib.util.spec_from_file_location("select_gen", BENCH / "select_gen.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def symbol(gen, phase, k):
    """Symbol index of a phase's cycle k: even 2k, odd 2k + 1, in launch order."""
    return 2 * k + (1 if phase == "o" else 0)


def test_launch_order_is_the_symbol_order():
    gen = generator()
    times = sorted((gen.clock_time(p, k), symbol(gen, p, k)) for p in gen.PHASES for k in range(gen.CYCLES))
    assert [s for _, s in times] == list(range(2 * gen.CYCLES))
    assert abs(times[1][0] - times[0][0] - gen.UI) < 1e-9


def test_copies_are_the_decisions_three_and_four_back():
    """The cycles the deck expects in each copy are the symbols n - 3 (other phase) and n - 4 (own)."""
    gen = generator()
    for phase in gen.PHASES:
        other = gen.OTHER[phase]
        for k in gen.MEASURED:
            n = symbol(gen, phase, k)
            k3 = k - 2 if phase == "e" else k - 1
            k4 = k - 2
            assert symbol(gen, other, k3) == n - 3
            assert symbol(gen, phase, k4) == n - 4
            assert k3 >= 0 and k4 >= 0


def test_every_copy_changes_and_stressed_pairs_cover_both_decisions():
    """Values alternate, so each select moves every cycle and a copy a cycle off is wrong; among the
    measured copies some copied decision is a latest one followed by an earliest one, for both values."""
    gen = generator()
    assert all(gen.value(k) != gen.value(k + 1) for k in range(gen.CYCLES - 1))
    stressed = set()
    for phase in gen.PHASES:
        for k in gen.MEASURED:
            k3 = k - 2 if phase == "e" else k - 1
            if gen.SIZES[k3] == "L" and gen.SIZES[k3 + 1] == "E":
                stressed.add(gen.value(k3))
    assert stressed == {0, 1}


def test_committed_deck_is_generated():
    gen = generator()
    assert (BENCH / "select.sp").read_text() == gen.deck()
