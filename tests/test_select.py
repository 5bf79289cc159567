"""The select deck of taps 3 and 4 (bench/select.sp, hand-kept): its instances fit the cells' ports and
drive no net twice, it prints every figure that the select rows read, its measures use only names it
defines, and its copy cells are clocked and fed as in the receiver."""

import re
import tomllib
from pathlib import Path

from initap import spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "select.sp"
CELLS = ["rx_ckbuf", "rx_term", "rx_dvtc", "rx_tline", "rx_tbuf", "rx_pd", "rx_dcopy"]


def deck_lines():
    """The deck's lines with continuations joined, comments dropped."""
    lines = []
    for line in DECK.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def instances():
    return [line for line in deck_lines() if line[0] in "xX"]


def test_deck_is_a_plain_deck_with_a_title():
    text = DECK.read_text()
    assert text.startswith("* "), "the deck's first line is its title"
    assert "generated" not in text.splitlines()[0]
    assert not (ROOT / "bench" / "select_gen.py").exists(), "the deck is kept by hand"
    assert re.search(r"^\.tran ", text, re.M) and re.search(r"^\.end\s*$", text, re.M)


def test_instances_fit_the_cells_and_no_net_has_two_drivers():
    cells = "".join((ROOT / "spice" / f"{name}.sp").read_text() + "\n" for name in CELLS)
    names = {words.split()[-1].lower() for words in instances()}
    assert names == set(CELLS), f"the deck's cells {sorted(names)} are not the bench's {CELLS}"
    top = ".subckt select_deck\n" + "\n".join(instances()) + "\n.ends select_deck\n"
    # raises on an unknown cell or a wrong count of nets
    assert spice.shared_drivers(cells + top, "select_deck") == {}


def test_rows_figures_are_printed():
    config = tomllib.loads((ROOT / "signoff" / "initap.toml").read_text())
    figures = [row["figure"].split(".", 1)[1] for row in config["spec"] if row["figure"].startswith("select.")]
    assert sorted(figures) == ["capture_hold_ps", "capture_setup_ps", "copy_error", "select_hold_ps",
                               "select_setup_ps"]
    defined = {line.split()[2] for line in deck_lines() if line.lower().startswith(".meas")}
    assert set(figures) <= defined


def test_measures_use_only_defined_names():
    defined = set()
    for line in deck_lines():
        if not line.lower().startswith(".meas"):
            continue
        words = line.split()
        if "param=" in line:
            expression = line.split("param=", 1)[1].strip("'")
            used = set(re.findall(r"(?<![0-9.])[a-z_][a-z0-9_]*", expression)) - {"min", "max", "abs", "vdd"}
            assert used <= defined, f"{words[2]} uses {sorted(used - defined)} before they are measured"
        defined.add(words[2])
    assert len(defined) > 100


def test_copies_clocked_and_fed_as_in_the_receiver():
    """Each phase's copy cell takes the other phase's launch, the other phase's q and the other cell's
    tap-3 copies, as xcpe and xcpo do in rx.sp (the deck ties H, M and L to the H detector's q)."""
    _, body = spice.subckts((ROOT / "spice" / "rx.sp").read_text())["rx"]
    receiver = {line.split()[0]: line.split()[1:] for line in body if line.split()[0] in ("xcpe", "xcpo")}
    deck = {line.split()[0]: line.split()[1:] for line in instances() if line.split()[0] in ("xcpe", "xcpo")}
    assert set(receiver) == set(deck) == {"xcpe", "xcpo"}
    for name in ("xcpe", "xcpo"):
        ours, theirs = deck[name], receiver[name]
        assert ours[0] == theirs[0], f"{name}: clocked by {ours[0]} in the deck, {theirs[0]} in rx.sp"
        # the receiver's qho qmo qlo are the deck's qo three times
        assert ours[2:5] == [net[0] + net[2:] for net in theirs[2:5]], name
        assert ours[1] == theirs[1] and ours[5:] == theirs[5:], name
