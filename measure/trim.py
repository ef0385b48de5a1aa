"""Command benches `trim` and `trim_ends`: the tester's trim search on the whole circuit, from
detector readings alone, and the match and loop margin at both end codes."""

import math
import re
import sys
from pathlib import Path

import numpy as np

from measure import metrics, post
from measure.command import ROOT, BenchError, compose, environment, prepare, printed, run
from measure.spicedata import SpiceDataError

RESET_CODE = 3
END_CODES = (0, 15)
CODES = 16
MAX_READINGS = 3

# Target of the tester's ratio |V(rf_out)/V(rf_in)| at 2.4 GHz, the mean error of a reading
# against that ratio, and the model's step a code at tt, from which the first step is taken.
# The target sits midway between the highest ratio at code 0 (ss_cold, 14.507 dB) and the
# lowest at code 15 (ff_hot, 14.007 dB), from the trim_ends bench at the five corners. The
# error is the mean of testmode's gain_error_db at the reset code over ten mismatch samples
# at each of the five corners (-0.124 to +0.289 dB, signoff sim at commit ebdf332, with RL
# halved), and the step is the model bench's at tt. The target and step come from signoff sim
# runs at commit b1ac1ea. Every block was extracted in all three.
TARGET_DB = 14.26
MEAN_READING_ERROR_DB = 0.066
FIRST_STEP_DB_PER_CODE = 0.124


class SearchError(ValueError):
    """A search that cannot go on from the readings it has."""


def bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def clamp(code, codes=CODES):
    return min(max(code, 0), codes - 1)


def search(read, target=TARGET_DB, error=MEAN_READING_ERROR_DB, step=FIRST_STEP_DB_PER_CODE,
           reset=RESET_CODE, codes=CODES, readings=MAX_READINGS):
    """The tester's search. `read(code)` writes the code and returns the test-mode gain G_t in dB.
    The first step comes from the model's `step` in dB a code, the next from the secant of the
    last two readings where it rises with the code. Returns the code whose reading, less `error`,
    lies nearest `target`, and every reading by code."""
    if step <= 0:
        raise SearchError(f"step of {step} dB a code does not rise with the code")
    history = {}
    code = reset
    slope = step
    while True:
        history[code] = read(code)
        if len(history) >= 2:
            previous = list(history)[-2]
            measured = (history[code] - history[previous]) / (code - previous)
            # a reading that falls with the code is noise against the step, so keep the model's
            if measured > 0:
                slope = measured
        offset = history[code] - error - target
        following = clamp(round(code - offset / slope), codes)
        if following in history or len(history) == readings:
            break
        code = following
    chosen = min(history, key=lambda read_code: abs(history[read_code] - error - target))
    return chosen, history


def reading_gain_db(values):
    """10 log10 of the tone-on less tone-off rise at tap b over that at tap a."""
    rise_a = values["a_on_v"] - values["a_off_v"]
    rise_b = values["b_on_v"] - values["b_off_v"]
    if rise_a <= 0 or rise_b <= 0:
        raise SearchError(f"detector rises of {rise_a:.6g} V (a) and {rise_b:.6g} V (b) are not positive")
    return 10 * math.log10(rise_b / rise_a)


class Bench:
    """The whole circuit at one corner and sample, through signoff's header and netlist."""

    def __init__(self, folder, header, netlist, names):
        self.folder = prepare(folder)
        self.header = header
        self.netlist = netlist
        self.names = names
        self.held = {}

    def deck(self, template, name, lines=(), control=(), held=None):
        path = compose(template, self.folder, self.header, self.netlist, name=name, lines=lines,
                       control=control)
        # rst_n held low through the whole deck: the register is simulated held in reset, as
        # in the testmode bench, because its switching flip-flops cost most of each step
        if list(lines) == IN_RESET:
            text = path.read_text()
            if CTRL_INCLUDE not in text:
                raise BenchError(f"{path}: no '{CTRL_INCLUDE}' to hold in reset")
            path.write_text(text.replace(CTRL_INCLUDE, held or HELD_INCLUDE))
        return run(name, self.folder)

    def held_deck(self, template, name, lines, code, names, held=None):
        """A deck whose DC solution must hold `code`, and the values it printed under `names`."""
        values = printed(self.deck(template, name, lines, held=held), ("code", *names), name)
        if int(values["code"]) != code:
            raise BenchError(f"{name}: the DC solution holds code {int(values['code'])}, not {code}")
        return values

    def read(self, code):
        """G_t at `code` from tone-on and tone-off readings at each tap, with the register's
        flip-flops as tie cells that hold `code`."""
        held = None
        if code != RESET_CODE:
            path = self.folder / f"lna_ctrl_held_{code}.spice"
            path.write_text(held_at(code, (ROOT / HELD_SPICE).read_text()))
            held = f".include {path}"
        values = self.held_deck("benches/trim/reading.sp", f"reading_{code}", IN_RESET, code,
                                ("a_on_v", "a_off_v", "b_on_v", "b_off_v"), held)
        return reading_gain_db(values)

    def hold(self, code):
        """Write `code` through the register with the clock, and return nodesets of every node
        at the end of the write, which hold the flip-flops' state through a DC solve."""
        if code not in self.held:
            parameters = " ".join(f"b{bit}={value}" for bit, value in enumerate(bits(code)))
            name = f"write_{code}"
            self.deck("benches/trim/write.sp", name, [f".param {parameters}"], ["wrdata state.dat all"])
            path = self.folder / "state.dat"
            state = final_state(path)
            missing = [node for node in self.names if node not in state]
            if missing:
                raise BenchError(f"{path}: no value for {missing[0]}")
            self.held[code] = nodesets(state)
            path.unlink()
        return self.held[code]

    def small_signal(self, name, lines, code):
        values = self.held_deck("benches/trim/small_signal.sp", name, lines, code,
                                ("gain_min_db", "gain_2g4_db", "ratio_2g4_db"))
        [(_, nf_db)] = post.post_noise(self.folder)
        values["nf_db"] = nf_db
        (self.folder / "noise.dat").unlink()
        return values

    def match(self, name, lines, code):
        return self.held_deck("benches/trim/match.sp", name, lines, code, ("s11_max_db",))

    def loop(self, name, lines, code):
        """Least phase margin of the feedback loop at `code`."""
        self.held_deck("benches/trim/stability.sp", name, opened_loop(lines), code, ())
        [(_, pm_deg), *_] = post.post_stability(self.folder)
        (self.folder / "loop.dat").unlink()
        return pm_deg


def opened_loop(lines):
    """Nodesets for the probe deck, which opens the loop between out and fb where lna_top joins
    them: lna_top's own out net goes, and its value sets out and fb."""
    opened = []
    for line in lines:
        node = line.split("v(", 1)[1].split(")", 1)[0] if line.startswith(".nodeset") else ""
        if node == "xtop.out":
            value = line.split("=", 1)[1]
            opened += [f".nodeset v(out)={value}", f".nodeset v(fb)={value}"]
        elif not node.startswith("xtop.") or node.startswith("xtop.xamp."):
            opened.append(line)
    return opened


CTRL_SPICE = "build/spice/lna_ctrl.spice"
CTRL_INCLUDE = f".include {CTRL_SPICE}"
HELD_SPICE = "build/spice/lna_ctrl_held.spice"
HELD_INCLUDE = f".include {HELD_SPICE}"
TIE = re.compile(r"^(xt_(\d)_\S*) vss vss vdd vdd (\S+) (\S+) sky130_fd_sc_hd__conb_1$")
IN_RESET = [".param reset_released=0"]
CTRL_PATH = "xtop.xamp.xctrl"
FLOP = re.compile(r"__df[a-z]*_\d+$")


def subcircuits(text):
    """Ports and every other node of each subcircuit in a SPICE text, names folded to lower case."""
    cells = {}
    current = None
    for line in text.lower().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0] == ".subckt":
            current = fields[1]
            cells[current] = {"ports": fields[2:], "nodes": set()}
        elif fields[0] == ".ends":
            current = None
        elif current and fields[0][0] in "xmcrd":
            nodes = [field for field in fields[1:] if "=" not in field]
            # the last field of an x line is the model or subcircuit, of a c or r line the value
            cells[current]["nodes"].update(nodes[:-1] if fields[0][0] == "x" else nodes[:2])
    return cells


def flop_state_nodes(ctrl_text, cells_text):
    """Hierarchical names of the inner nodes of every flip-flop in lna_ctrl: the latches that
    hold the register's code and its reset synchronizer."""
    cells = subcircuits(cells_text)
    names = []
    for line in ctrl_text.lower().splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("x") or not FLOP.search(fields[-1]):
            continue
        cell = cells.get(fields[-1])
        if cell is None:
            raise BenchError(f"no subcircuit {fields[-1]} for {fields[0]}")
        inner = sorted(cell["nodes"] - set(cell["ports"]) - {"0"})
        if not inner:
            raise BenchError(f"{fields[-1]} has no inner nodes")
        names.extend(f"{CTRL_PATH}.{fields[0]}.{node}" for node in inner)
    if not names:
        raise BenchError("lna_ctrl has no flip-flops")
    return names


# a node inside a device model, such as m1#dbody, as against a kit net such as a_27_47#
DEVICE_NODE = re.compile(r"#[a-z]")


def final_state(path):
    """Every node voltage at the last time point of a wrdata file of all vectors of a transient."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"{path}: no data")
    names = lines[0].split()
    values = lines[-1].split()
    if len(names) != len(values) or names[0] != "time":
        raise BenchError(f"{path}: {len(names)} names and {len(values)} values in the last row")
    state = {}
    for name, value in zip(names[1:], values[1:]):
        if name == "time" or DEVICE_NODE.search(name):
            continue
        number = float(value)
        if not math.isfinite(number):
            raise BenchError(f"{path}: {name} = {value}")
        state[name] = number
    return state


def held_at(code, text):
    """The held decode with each trim bit's tie cell driving `code`: the bit's net moves to the
    tie's HI output for a one and to its LO output for a zero."""
    lines = text.splitlines()
    moved = set()
    for index, line in enumerate(lines):
        match = TIE.match(line.strip())
        if not match:
            continue
        name, bit, high, low = match.group(1), int(match.group(2)), match.group(3), match.group(4)
        net = low if high.startswith("open_") else high
        value = bits(code)[bit]
        high, low = (net, f"open_{name[1:]}_LO") if value else (f"open_{name[1:]}_HI", net)
        lines[index] = f"{name} vss vss vdd vdd {high} {low} sky130_fd_sc_hd__conb_1"
        moved.add(bit)
    if moved != {0, 1, 2, 3}:
        raise BenchError(f"{HELD_SPICE}: tie cells for bits {sorted(moved)}, not 0 to 3")
    return "\n".join(lines) + "\n"


def nodesets(state):
    """The DC solve's starting point, every node where the write left it."""
    lines = [".param reset_released=1"]
    lines += [f".nodeset v({name})={value:.6g}" for name, value in sorted(state.items())]
    return lines


def report(rows):
    """Print each figure, or stop on one that is not a finite number."""
    for name, value in rows:
        if isinstance(value, int):
            print(f"{name} = {value}")
        elif not np.isfinite(value):
            raise SearchError(f"{name} is not finite")
        else:
            print(f"{name} = {value:.4f}")


def trimmed(bench):
    """The tester's search, then the binding rows at the code that it chose and at reset."""
    chosen, history = search(bench.read)
    held = bench.hold(chosen) if chosen != RESET_CODE else IN_RESET
    at_chosen = bench.small_signal("trimmed", held, chosen)
    matched = bench.match("trimmed_match", held, chosen)
    reset = at_chosen if chosen == RESET_CODE else bench.small_signal("reset", IN_RESET, RESET_CODE)
    report([
        ("trim_code", chosen),
        ("trim_readings", len(history)),
        ("trim_error_db", at_chosen["ratio_2g4_db"] - TARGET_DB),
        ("trim_ratio_db", at_chosen["ratio_2g4_db"]),
        ("trim_s11_db", matched["s11_max_db"]),
        ("trim_nf_db", at_chosen["nf_db"]),
        ("trim_gain_db", at_chosen["gain_min_db"]),
        ("trim_gain_2g4_db", at_chosen["gain_2g4_db"]),
        ("trim_reading_error_db", history[chosen] - at_chosen["ratio_2g4_db"]),
        ("reset_ratio_db", reset["ratio_2g4_db"]),
        ("reset_gain_2g4_db", reset["gain_2g4_db"]),
        ("reset_reading_error_db", history[RESET_CODE] - reset["ratio_2g4_db"]),
    ])
    # the readings by code, for a look at the search; the codes differ from run to run
    lines = [f"{code} {reading:.4f}" for code, reading in history.items()]
    (bench.folder / "readings.txt").write_text("code reading_db\n" + "\n".join(lines) + "\n")


def ends(bench):
    """Match, loop margin, ratio and noise at both end codes of the bank."""
    rows = []
    for code in END_CODES:
        held = bench.hold(code)
        values = bench.small_signal(f"code{code}", held, code)
        rows += [
            (f"s11_code{code}_db", bench.match(f"code{code}_match", held, code)["s11_max_db"]),
            (f"pm_code{code}_deg", bench.loop(f"code{code}_loop", held, code)),
            (f"ratio_code{code}_db", values["ratio_2g4_db"]),
            (f"gain_code{code}_db", values["gain_min_db"]),
            (f"nf_code{code}_db", values["nf_db"]),
        ]
    report(rows)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    task = {"search": trimmed, "ends": ends}.get(argv[0] if argv else "search")
    if task is None or len(argv) > 1:
        print("usage: python3 -m measure.trim [search | ends]", file=sys.stderr)
        return 2
    try:
        env = environment()
        names = flop_state_nodes((ROOT / CTRL_SPICE).read_text(), Path(env["SIGNOFF_NETLIST"]).read_text())
        task(Bench(Path(env["SIGNOFF_DIR"]).resolve(), env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], names))
    except (BenchError, SearchError, SpiceDataError, post.PostError, metrics.MeasureError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
