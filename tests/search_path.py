#!/usr/bin/python3
"""The compiled search loads in a deck that the project writes under a path with capitals."""
import pathlib
import re
import shutil
import subprocess
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from agree import local_search  # noqa: E402
from blocks import BenchError  # noqa: E402

WORK = ROOT / "build" / "tests" / "SearchPath" / "Run"
CASES = ROOT / "tests" / "cases" / "search_path"

# Three clock edges: two through the reset synchroniser, then the MSB trial with cmp low, which
# leaves code 0100000000. A search that never loaded leaves both bits low.
DECK = """search load across a path with capitals
.param dvdd=1.8
Vclk clk 0 pulse(0 {dvdd} 40u 5n 5n 50u 100u)
Vrst rst_n 0 pwl(0 0 10u 0 11u {dvdd})
Vhold hold 0 0
Vcmp cmp 0 0
Ain [clk rst_n hold cmp] [clk_d rst_n_d hold_d cmp_d] search_in
Asearch [clk_d rst_n_d hold_d cmp_d] [t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ b5 b4 b3 b2 b1 b0 half en done c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] search_cosim
Aout [c9 c8] [code9 code8] search_out
{models}
.control
tran 1u 290u
print v(code9)[length(time)-1]
print v(code8)[length(time)-1]
.endc
.end
"""


def top_models():
    """The top level's model cards of the search and its bridges, continuation lines included."""
    text = (ROOT / "spice" / "sirtrim.spice").read_text()
    cards = re.findall(r"^\.model search_\w+ .*(?:\n\+.*)*", text, flags=re.M)
    if len(cards) != 3:
        raise AssertionError(f"expected three search model cards in the top level, found {len(cards)}")
    return "\n".join(cards)


def fresh(folder):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def loaded(output):
    """True when the probe's log shows the search's first trial on code9 and code8."""
    levels = dict(re.findall(r"^v\((code\d)\)\[length\(time\)-1\] = (\S+)", output, flags=re.M))
    try:
        low, high = float(levels.get("code9", "nan")), float(levels.get("code8", "nan"))
    except ValueError:
        return False
    return "Unable to open" not in output and low < 0.9 and high > 0.9


def run(folder, deck):
    (folder / "probe.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, check=False)
    return result.stdout + result.stderr


class SearchPath(unittest.TestCase):
    def test_loads_under_capitals(self):
        folder = fresh(WORK / "Placed")
        self.assertNotEqual(str(folder), str(folder).lower())
        deck = local_search(DECK.replace("{models}", top_models()), folder)
        # the project as seen from a clone whose path has capitals
        clone = WORK.parent / "Clone"
        if not clone.is_symlink():
            clone.symlink_to(ROOT, target_is_directory=True)
        output = run(folder, deck.replace("$ROOT", str(clone)))
        self.assertTrue(loaded(output), f"the search did not load in {folder}:\n{output[-800:]}")

    # A live run of a missing search can hang ngspice and Icarus on each other, so the failed load
    # is a log recorded from a deck that named the search by an absolute path with capitals.
    def test_failed_load_is_caught(self):
        self.assertFalse(loaded((CASES / "unloaded.log").read_text()))

    def test_garbled_log_is_caught(self):
        self.assertFalse(loaded(""))
        self.assertFalse(loaded("v(code9)[length(time)-1] = 0\nv(code8)[length(time)-1] = x\n"))
        self.assertFalse(loaded("v(code9)[length(time)-1] = 1.8\nv(code8)[length(time)-1] = 1.8\n"))

    def test_deck_without_the_argument_is_refused(self):
        with self.assertRaises(BenchError):
            local_search("* no search here\n", WORK)


if __name__ == "__main__":
    unittest.main()
