"""Block testbenches of the model: their decks, one ngspice run each, and their readings."""
import math
import os
import pathlib
import re
import subprocess

import numpy as np
from scipy import optimize

ROOT = pathlib.Path(__file__).resolve().parent.parent
VREF = 2.5
VCM = VREF / 2

# The level shifters that drive the DAC's switch gates run their output inverters from vref, and
# the ones for the comparator's clock and enable from avdd.
SHIFT_HIGH = VREF
COMPARATOR_HIGH = "{vdd}"

CLOCK_PERIOD = 100e-6
BRIDGE_SOURCE = 2.5e3
THERMOMETER_LEGS = 15
BINARY_BITS = 6
HALF_CONTROL = 21
CONTROLS = 22
HELD_CODE = 512

# noise band at the decision
NOISE_START = 10.0
NOISE_STOP = 10e6

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
TROUBLE = re.compile(r"error|abort|singular|timestep too small|no convergence|not found", re.I)


class BenchError(Exception):
    pass


class Setup:
    """Where the decks go and what the sign-off gave for this corner and sample."""

    def __init__(self, header, netlist, folder, vdd, dvdd, ngspice="ngspice"):
        self.header = pathlib.Path(header)
        self.netlist = pathlib.Path(netlist)
        self.folder = pathlib.Path(folder)
        self.vdd = vdd
        self.dvdd = dvdd
        self.ngspice = ngspice

    @classmethod
    def from_environment(cls):
        names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_DVDD"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError("not run by the sign-off: " + ", ".join(missing) + " unset")
        for name in names[:3]:
            if not pathlib.Path(os.environ[name]).exists():
                raise BenchError(f"{name} names a missing path: {os.environ[name]}")
        return cls(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                   os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]),
                   float(os.environ["SIGNOFF_DVDD"]))


def code_controls(code, half):
    """Switch controls of the DAC for a code, as the search drives them."""
    if not 0 <= code <= 1023:
        raise ValueError(f"code {code} out of range")
    on = [leg for leg in range(THERMOMETER_LEGS) if (code >> 6) > leg]
    on += [THERMOMETER_LEGS + bit for bit in range(BINARY_BITS) if code >> bit & 1]
    if half:
        on.append(HALF_CONTROL)
    return set(on)


def dac_instance(prefix="ctl"):
    true = " ".join(f"{prefix}{k}" for k in range(CONTROLS))
    complement = " ".join(f"{prefix}b{k}" for k in range(CONTROLS))
    return f"Xdac avdd vref 0 {true} {complement} fbp fbn dac"


def control_sources(on, prefix="ctl"):
    lines = []
    for k in range(CONTROLS):
        high = k in on
        lines.append(f"V{prefix}{k} {prefix}{k} 0 {SHIFT_HIGH if high else 0}")
        lines.append(f"V{prefix}b{k} {prefix}b{k} 0 {0 if high else SHIFT_HIGH}")
    return lines


def alter_controls(now, then, prefix="ctl"):
    lines = []
    for k in sorted(now ^ then):
        high = k in then
        lines.append(f"alter v{prefix}{k} dc = {SHIFT_HIGH if high else 0}")
        lines.append(f"alter v{prefix}b{k} dc = {0 if high else SHIFT_HIGH}")
    return lines


def spiceinit(folder):
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=12\n")


def parse_figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match[1], match[2]
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"garbled value for {name}: {value!r}")
        if name in found:
            raise BenchError(f"{name} printed twice")
        found[name] = number
    return found


def run_deck(setup, name, title, body, expect):
    """Write one deck into the run's folder, run ngspice on it and return the expected figures."""
    setup.folder.mkdir(parents=True, exist_ok=True)
    spiceinit(setup.folder)
    deck = setup.folder / f"{name}.sp"
    deck.write_text(f"sirtrim model: {title}\n.include {setup.header}\n.include {setup.netlist}\n"
                    + body + "\n.end\n")
    try:
        run = subprocess.run([setup.ngspice, "-b", deck.name], cwd=setup.folder,
                             capture_output=True, text=True, timeout=900)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice timed out")
    except OSError as error:
        raise BenchError(f"{name}: ngspice did not start ({error})")
    output = run.stdout + run.stderr
    (setup.folder / f"{name}.log").write_text(output)
    if run.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {run.returncode}")
    trouble = [line for line in output.splitlines() if TROUBLE.search(line)]
    if trouble:
        raise BenchError(f"{name}: {trouble[0].strip()}")
    found = parse_figures(output)
    missing = [key for key in expect if key not in found]
    if missing:
        raise BenchError(f"{name}: no {', '.join(missing[:4])} in the output")
    bad = [key for key in expect if not math.isfinite(found[key])]
    if bad:
        raise BenchError(f"{name}: {bad[0]} is not a number")
    return {key: found[key] for key in expect}


def read_columns(path, columns):
    """Read a wrdata file, refusing one that is missing, short or garbled."""
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path.name} is garbled ({error})")
    if data.shape[1] != columns or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name} is garbled or short ({data.shape[0]} rows)")
    return data


# DAC levels

def dac_states():
    states = [("base", set())]
    states += [(f"control{k}", {k}) for k in range(CONTROLS)]
    checks = [(0, 1), (1023, 1), (512, 0), (511, 1), (341, 0), (682, 1), (100, 0), (923, 1)]
    states += [(f"code{code}h{half}", code_controls(code, half)) for code, half in checks]
    return states, checks


def dac_bench(setup):
    """DAC with fbnet as its load inside an ideal loop: level at the output for each state."""
    states, checks = dac_states()
    body = [
        "Vavdd avdd 0 {vdd}",
        f"Vvref vref 0 {VREF}",
        f"Vcm vcm 0 {VCM}",
        "* ideal loop: the outputs move until the taps match, common mode at vcm",
        "Ep outp vcm fbn fbp 1e6",
        "En outn vcm fbp fbn 1e6",
        "Xfb outp outn fbp fbn 0 fbnet",
        dac_instance(),
    ]
    body += control_sources(set())
    body.append(".control")
    now = set()
    for name, on in states:
        body += alter_controls(now, on)
        now = on
        body += ["op", f"let {name} = v(outn) - v(outp)", f"print {name}", "destroy all"]
    body.append(".endc")
    found = run_deck(setup, "dac", "trim DAC levels, each control alone and whole codes",
                     "\n".join(body), [name for name, _ in states])
    base = found["base"]
    steps = np.array([found[f"control{k}"] - base for k in range(CONTROLS)])
    whole = {(code, half): found[f"code{code}h{half}"] for code, half in checks}
    return base, steps, whole


# amplifier: gain, DAC scale, own offset, output impedance and noise

CFIA_CODES = (HELD_CODE, 768)
CFIA_STEP = 0.5e-3


def nominal_zero(code):
    """Bridge offset that a nominal code cancels, with the half-LSB leg off."""
    return VREF * (2 * code - 1023) / 1024 / 100


def cfia_points():
    """Two codes, and two bridge offsets 1 mV apart about each code's nominal zero."""
    return [(code, nominal_zero(code) + side * CFIA_STEP) for code in CFIA_CODES for side in (-1, 1)]


def cfia_circuit(on, offset):
    lines = [
        f".include {ROOT}/spice/cfia.spice",
        "Vavdd avdd 0 {vdd}",
        f"Vvref vref 0 {VREF}",
        "Vdvdd dvdd 0 {dvdd}",
        "* bridge, 2.5k a side, offset split evenly",
        f"Vmid mid 0 {VCM}",
        f"Voffset offset 0 {offset:.9e}",
        "Einp bpe mid offset 0 0.5",
        "Einn bn mid offset 0 -0.5",
        "Vinp bp bpe dc 0 ac 0",
        f"Rsp bp inp {BRIDGE_SOURCE}",
        f"Rsn bn inn {BRIDGE_SOURCE}",
        "Xamp avdd 0 vref inp inn outp outn fbp fbn i_cmp cfia",
        "* comparator powered down",
        "Vcmpclk cmpclk 0 0",
        "Vcmpen cmpen 0 0",
        "Xcmp avdd dvdd 0 outp outn cmpclk cmpen i_cmp cmpout comparator",
        "Ccmpout cmpout 0 5f",
        dac_instance(),
        "* bench load",
        "Rload outp outn 100k",
        "Cloadp outp 0 20p",
        "Cloadn outn 0 20p",
        "* test current into outp, out of outn",
        "Iinj outn outp dc 0 ac 1",
    ]
    return lines + control_sources(on)


def read_operating_point(path):
    """Node voltages from an ASCII raw file of an operating point."""
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [lines[first + k].split()[1] for k in range(count)]
        start = lines.index("Values:") + 1
        values = [float(line.split()[-1]) for line in lines[start:start + count]]
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path.name} is garbled")
    if len(values) != count:
        raise BenchError(f"{path.name} is short")
    return {name: value for name, value in zip(names, values)
            if name.startswith("v(") and "#" not in name}


REPEATS = 3


def cfia_bench(setup, noise=True, ramp=False):
    """Amplifier with the DAC and the bench load: output at two codes and two bridge offsets each.

    Gmin and source stepping fail on the amplifier and a supply-ramp operating point takes seconds,
    so one ramp in a first deck gives the operating point at the held code, and its node voltages
    seed the second deck as nodesets. With the loop gain this high, Newton can also stop several mV
    short of the solution at the output while its steps are already below reltol, so each point is
    solved three times, each from the one before, and the last two must agree.

    With ramp, every point is solved once from a supply ramp of its own and no nodesets. That is
    about three times slower, and is kept for a run whose points disagree.
    """
    held = code_controls(HELD_CODE, 0)
    seed = nominal_zero(HELD_CODE)
    start = cfia_circuit(held, seed) + [
        ".control",
        "optran 1 0 0 0.5u 300u 100u",
        "op",
        "set filetype=ascii",
        "write cfia_op.raw all",
        "let done = 1",
        "print done",
        ".endc",
    ]
    run_deck(setup, "cfia_start", "amplifier operating point from a supply ramp", "\n".join(start),
             ["done"])
    nodes = read_operating_point(setup.folder / "cfia_op.raw")

    points = cfia_points()
    body = cfia_circuit(held, seed)
    repeats = 1 if ramp else REPEATS
    if not ramp:
        body += [f".nodeset {name}={value:.12g}" for name, value in nodes.items()]
    body += [".options reltol=1e-5 vntol=1e-9 itl1=500", ".control"]
    if ramp:
        body.append("optran 1 0 0 0.5u 300u 100u")
    now = held
    expect = []
    for index, (code, offset) in enumerate(points + [(HELD_CODE, seed)]):
        on = code_controls(code, 0)
        body += alter_controls(now, on)
        now = on
        body.append(f"alter voffset dc = {offset:.9e}")
        for attempt in range(repeats):
            name = f"vout{index}_{attempt}"
            body += ["op", f"let {name} = v(outp) - v(outn)", f"print {name}", "destroy all"]
            expect.append(name)
    body += ["ac dec 10 10 10meg",
             "let zre = real(v(outp) - v(outn))",
             "let zim = imag(v(outp) - v(outn))",
             "wrdata zout.txt zre zim",
             "destroy all"]
    if noise:
        body += ["alter iinj ac = 0", "alter vinp ac = 1",
                 f"noise v(outp,outn) vinp dec 20 {NOISE_START:g} {NOISE_STOP:g}",
                 "setplot noise2",
                 "let out_noise = onoise_total",
                 "print out_noise"]
        expect.append("out_noise")
    body.append(".endc")
    found = run_deck(setup, "cfia", "amplifier with the DAC at two codes and two bridge offsets",
                     "\n".join(body), expect)

    settled = []
    for index in range(len(points) + 1):
        last = found[f"vout{index}_{repeats - 1}"]
        before = found[f"vout{index}_{repeats - 2}"] if repeats > 1 else last
        if abs(last - before) > 2e-6:
            raise BenchError(f"cfia: point {index} still moves ({before:.9g}, then {last:.9g} V)")
        settled.append(last)
    readings = [(code, offset, settled[k]) for k, (code, offset) in enumerate(points)]
    zout = read_columns(setup.folder / "zout.txt", 4)
    return readings, zout[:, [0, 1, 3]], found.get("out_noise")


LOAD_RESISTANCE = 100e3
LOAD_CAPACITANCE = 10e-12
FIT_POINTS = 10
FIT_MISFIT = 0.1


def output_network(r0, inductance, plateau, omega):
    """R0 in series with L parallel to Rol."""
    return r0 + 1 / (1 / (1j * omega * inductance) + 1 / plateau)


def fit_output_impedance(zout):
    """Series R0 then L parallel with Rol, per side, from the differential impedance with the load.

    Below the loop's crossover the closed-loop impedance rises like an inductor, and above it
    flattens at the open-loop value. The network is fitted with the bench load (100k across, 20 pF
    a side) in parallel, as measured, and the load is left out of the result since the comparator
    bench puts it back. Residuals are relative, so every frequency counts alike.
    """
    zout = np.asarray(zout, dtype=float)
    if zout.ndim != 2 or zout.shape[1] != 3 or zout.shape[0] < FIT_POINTS:
        raise BenchError(f"cfia: output impedance has {zout.shape} values, too few to fit")
    if not np.all(np.isfinite(zout)):
        raise BenchError("cfia: output impedance is not a number")
    frequency, real, imaginary = zout.T
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise BenchError("cfia: output impedance frequencies are not rising")
    measured = real + 1j * imaginary
    if np.any(np.abs(measured) == 0):
        raise BenchError("cfia: output impedance reads zero")
    omega = 2 * np.pi * frequency
    load = 1 / (1 / LOAD_RESISTANCE + 1j * omega * LOAD_CAPACITANCE)

    # start from the low end and the plateau, then fit in logarithms to keep every element positive
    with np.errstate(divide="ignore", invalid="ignore"):
        own = 1 / (1 / measured - 1 / load)
    start = np.array([own.real[0], own.imag[0] / omega[0], np.max(own.real) - own.real[0]])
    start = np.where(np.isfinite(start) & (start > 0), start, [1.0, 1e-3, 1e3])

    def residual(logarithms):
        network = output_network(*np.exp(logarithms), omega)
        error = 1 / (1 / network + 1 / load) / measured - 1
        return np.concatenate([error.real, error.imag])

    try:
        fit = optimize.least_squares(residual, np.log(start), method="lm")
    except (ValueError, FloatingPointError) as error:
        raise BenchError(f"cfia: output impedance fit failed ({error})")
    r0, inductance, plateau = np.exp(fit.x)
    misfit = float(np.sqrt(np.mean(fit.fun ** 2)))
    if not (fit.success and 0 < r0 < 1e3 and 0 < inductance < 10 and 0 < plateau < 1e6
            and misfit < FIT_MISFIT):
        raise BenchError(f"cfia: output impedance does not fit (R0 {r0:.3g}, L {inductance:.3g}, "
                         f"Rol {plateau:.3g}, rms error {misfit:.2%})")
    return r0 / 2, inductance / 2, plateau / 2


# comparator threshold and noise

SEARCH_STEPS = 10
SEARCH_FIRST = 6e-3
RAMP_HALF = 0.3e-3
RAMP_STEPS = 8
FIRST_FALL = 60e-6
WINDOW = 1e-6
LEVEL_CAP = 1e-9


def comparator_schedule():
    """Step size and direction after each decision: a binary search, then a ramp up and down.

    Direction 0 lets the decision choose (down after a 1, up after a 0); +1 and -1 force it.
    """
    schedule = [(SEARCH_FIRST / 2 ** n, 0) for n in range(1, SEARCH_STEPS)]
    schedule.append((RAMP_HALF, -1))
    step = 2 * RAMP_HALF / RAMP_STEPS
    schedule += [(step, 1)] * RAMP_STEPS
    schedule += [(step, -1)] * RAMP_STEPS
    return schedule


def held_pwl(values, start, period):
    """A source that holds each value for one period, changing midway through the reset phase."""
    points = [(0.0, values[0])]
    for n in range(1, len(values)):
        change = start + (n - 1) * period + 0.75 * period
        points += [(change, values[n - 1]), (change + 1e-9, values[n])]
    return "pwl(" + " ".join(f"{t:.9e} {v:.9e}" for t, v in points) + ")"


def comparator_bench(setup, impedance, noise=True):
    r0, inductance, plateau = impedance
    schedule = comparator_schedule()
    decisions = len(schedule) + 1
    # one value a period; period n's step follows decision n
    deltas = [SEARCH_FIRST] + [delta for delta, _ in schedule]
    directions = [0] + [direction for _, direction in schedule]
    stop = FIRST_FALL + (decisions - 1) * CLOCK_PERIOD + CLOCK_PERIOD / 2
    body = [
        "Vavdd avdd 0 {vdd}",
        "Vdvdd dvdd 0 {dvdd}",
        "Xbias avdd 0 spare spare spare spare i_cmp bias",
        "Vspare spare 0 {vdd/2}",
        "* stepped search: at each rising clock edge the level moves by v(delta), down after a 1 and",
        "* up after a 0, or as v(direction) forces",
        f"Vdelta delta 0 {held_pwl(deltas, FIRST_FALL, CLOCK_PERIOD)}",
        f"Vdirection direction 0 {held_pwl(directions, FIRST_FALL, CLOCK_PERIOD)}",
        f"Vwindow window 0 pulse(0 1 {FIRST_FALL + CLOCK_PERIOD / 2:.9e} 10n 10n {WINDOW:g} {CLOCK_PERIOD:g})",
        f"Bstep 0 level i = {LEVEL_CAP / WINDOW:g} * v(delta) * v(window) * (v(direction)"
        " + (1 - abs(v(direction))) * (1 - 2 * (v(out) > {dvdd/2})))",
        f"Clevel level 0 {LEVEL_CAP:g}",
        "Rlevel level 0 1e15",
        "* the amplifier as a source behind its closed-loop output impedance",
        f"Vcm cm 0 {VCM}",
        "Esp srcp cm level 0 0.5",
        "Esn srcn cm level 0 -0.5",
        "Vnoise zinp srcp dc 0 ac 0",
        f"Rzp zinp zp {r0:.6g} noise=0",
        f"Lzp zp outp {inductance:.6g}",
        f"Rlp zp outp {plateau:.6g} noise=0",
        f"Rzn srcn zn {r0:.6g} noise=0",
        f"Lzn zn outn {inductance:.6g}",
        f"Rln zn outn {plateau:.6g} noise=0",
        "* bench load",
        "Rload outp outn 100k noise=0",
        "Cloadp outp 0 20p",
        "Cloadn outn 0 20p",
        "Xcmp avdd dvdd 0 outp outn clk en i_cmp out comparator",
        "Cout out 0 5f",
        f"Vclk clk 0 pulse({COMPARATOR_HIGH} 0 {FIRST_FALL:.9e} 5n 5n {CLOCK_PERIOD / 2:g} {CLOCK_PERIOD:g})",
        f"Ven en 0 {COMPARATOR_HIGH}",
        "* The default reltol moves decisions by up to 3.5 mV at the inputs and 1e-4 by 0.2 mV,",
        "* so it is tightened here.",
        ".options reltol=1e-5",
        ".control",
    ]
    expect = []
    if noise:
        body += ["* preamp gain and noise in the reset phase, which the clock starts in",
                 "alter vnoise ac = 1",
                 "ac lin 1 1k 1k",
                 "let preamp_gain = mag(v(xcmp.pa) - v(xcmp.pb))",
                 "print preamp_gain",
                 "destroy all",
                 "noise v(xcmp.pa,xcmp.pb) vnoise dec 10 10 1g",
                 "setplot noise2",
                 "let preamp_noise = onoise_total",
                 "print preamp_noise",
                 "destroy all",
                 "alter vnoise ac = 0"]
        expect += ["preamp_gain", "preamp_noise"]
    body += [f"tran 0.2u {stop:.9e} 0 1u",
             "set wr_singlescale",
             "wrdata comparator.txt v(out) v(level) v(outp,outn) v(clk)",
             "let done = 1",
             "print done",
             ".endc"]
    expect.append("done")
    found = run_deck(setup, "comparator", "comparator threshold by a stepped search, clocked at 10 kHz",
                     "\n".join(body), expect)
    wave = read_columns(setup.folder / "comparator.txt", 5)
    reading = read_comparator(wave, setup.dvdd, decisions)
    if noise:
        if not found["preamp_gain"] > 1:
            raise BenchError(f"comparator: preamp gain {found['preamp_gain']:.3g}")
        reading["noise"] = found["preamp_noise"] / found["preamp_gain"]
        reading["preamp_gain"] = found["preamp_gain"]
    return reading


def read_comparator(wave, dvdd, decisions):
    """Thresholds going up (after 0s) and down (after 1s), and the kick at the inputs, in output volts."""
    time, out, level, inputs = wave[:, 0], wave[:, 1], wave[:, 2], wave[:, 3]
    if time[-1] < FIRST_FALL + (decisions - 1) * CLOCK_PERIOD + 0.45 * CLOCK_PERIOD:
        raise BenchError("comparator: the transient ended early")

    def at(signal, moment):
        return float(np.interp(moment, time, signal))

    falls = FIRST_FALL + CLOCK_PERIOD * np.arange(decisions)
    rises = falls + CLOCK_PERIOD / 2
    levels = np.array([at(level, fall - 1e-6) for fall in falls])
    outs = np.array([at(out, rise - 0.5e-6) for rise in rises])
    if np.any((outs > 0.2 * dvdd) & (outs < 0.8 * dvdd)):
        raise BenchError("comparator: output neither high nor low at a decision")
    decided = outs > dvdd / 2

    first = SEARCH_STEPS + 1
    up = slice(first, first + RAMP_STEPS + 1)
    down = slice(first + RAMP_STEPS, first + 2 * RAMP_STEPS + 1)
    rising = crossing(levels[up], decided[up], True)
    falling = crossing(levels[down], decided[down], False)

    kicks, left = [], []
    deviation = inputs - level
    for fall, rise in zip(falls[first:], rises[first:]):
        before = at(deviation, fall - 0.1e-6)
        window = (time >= fall) & (time < rise - 0.2e-6)
        kicks.append(np.max(np.abs(deviation[window] - before)))
        left.append(abs(at(deviation, rise - 0.2e-6) - before))
    return {"rising": rising, "falling": falling, "search": levels[SEARCH_STEPS],
            "kick_peak": float(max(kicks)), "kick_left": float(max(left))}


def crossing(levels, decided, upward):
    """Level halfway between the last decision of one kind and the first of the other."""
    flips = np.nonzero(decided != decided[0])[0]
    if decided[0] == upward or len(flips) == 0:
        raise BenchError("comparator: the ramp " + ("up" if upward else "down")
                         + " does not cross the threshold")
    index = flips[0]
    if np.any(decided[index:] == decided[0]):
        raise BenchError("comparator: decisions flip back along the ramp")
    return float((levels[index - 1] + levels[index]) / 2)
