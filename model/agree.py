#!/usr/bin/python3
"""The model against one calibration of the whole IP on transistors, at an offset the model places."""
import os
import re
import sys

import numpy as np

import blocks
from blocks import ROOT, BenchError
from calibration import bin_edges
from trim_model import build_model

TARGET = 13e-3
INSIDE = 10e-6


def placed_offset(model, edge):
    """Bridge offset in the code bin around +13 mV: its middle, or 10 uV inside its lower or upper edge."""
    code = int(model.search(np.array([TARGET]))[0][0])
    low, high = bin_edges(model, code, TARGET)
    if high - low < 3 * INSIDE:
        raise BenchError(f"the bin of code {code} is only {(high - low) * 1e6:.1f} uV wide")
    offset = {0: (low + high) / 2, -1: low + INSIDE, 1: high - INSIDE}[edge]
    return code, offset, low, high


SEARCH = ROOT / "build" / "rtl" / "search.vvp"
SEARCH_ARGUMENT = '"$ROOT/build/rtl/search.vvp"'


def local_search(text, folder):
    """The text with the compiled search copied into the deck's folder and named from there.

    ngspice lowercases the path in a d_cosim model line, so a project under a path with capitals
    would not load the search. The deck runs in its folder, so the copy's lowercase name is enough.
    """
    if SEARCH_ARGUMENT not in text:
        raise BenchError(f"no d_cosim argument {SEARCH_ARGUMENT} to place")
    if not SEARCH.is_file():
        raise BenchError(f"{SEARCH} is missing (make rtl)")
    (folder / "search.vvp").write_bytes(SEARCH.read_bytes())
    return text.replace(SEARCH_ARGUMENT, '"search.vvp"')


def resolved_top(folder):
    """spice/sirtrim.spice with the search copied beside it and its other paths made absolute."""
    text = local_search((ROOT / "spice" / "sirtrim.spice").read_text(), folder)
    text = text.replace("$ROOT", str(ROOT))
    text = re.sub(r"^\.include\s+(?!/)(\S+)", lambda m: f".include {ROOT}/spice/{m[1]}", text,
                  flags=re.M | re.I)
    path = folder / "sirtrim.spice"
    path.write_text(text)
    return path


def calibration_deck(folder, offset):
    """The calib testbench's circuit (supplies, bridge, clock, load) at this offset, and a signed readout."""
    text = (ROOT / "benches" / "calib.sp").read_text()
    circuit = text[:text.find("\n.control")]
    if circuit == text[:-1] or ".include $ROOT/spice/sirtrim.spice" not in circuit:
        raise BenchError("benches/calib.sp has no .control block or no top-level include")
    circuit = circuit.replace(".include $ROOT/spice/sirtrim.spice", f".include {resolved_top(folder)}")
    circuit = circuit.replace("$ROOT", str(ROOT))
    lines = circuit.splitlines()[1:]

    # the header sets vdd and dvdd for the corner
    found = False
    for index, line in enumerate(lines):
        if line.lower().startswith(".param") and "bridge_offset_mv" in line:
            kept = [item for item in line.split()[1:]
                    if item.split("=")[0] not in ("vdd", "dvdd", "bridge_offset_mv")]
            lines[index] = " ".join([".param"] + kept + [f"bridge_offset_mv={offset * 1e3:.9f}"])
            found = True
    if not found:
        raise BenchError("benches/calib.sp sets no bridge_offset_mv")

    lines += [
        "* The default reltol moves the comparator's decisions by up to 35 uV at the input.",
        ".options reltol=1e-4",
        ".control",
        "save done outp outn " + " ".join(f"code{k}" for k in range(10)),
        "tran 0.2u 1.85m 0 1u",
        "let t_done = -1",
        "let vout_trim = 100",
        "let vout_step = 100",
        "meas tran t_done when v(done)=0.8 rise=1",
        "let vout = v(outp) - v(outn)",
        "meas tran vout_trim avg vout from=1.6m to=1.7m",
        "meas tran vout_step avg vout from=1.8m to=1.85m",
        "let code = 0",
        "let k = 0",
        "foreach bit " + " ".join(f"code{k}" for k in range(10)),
        "  let level = v($bit)[length(time)-1]",
        "  let code = code + 2^k * (level gt 0.8)",
        "  let k = k + 1",
        "end",
        "let gain = (vout_step - vout_trim) / 5e-3",
        "print code",
        "print t_done",
        "print vout_trim",
        "print gain",
        ".endc",
    ]
    return "\n".join(lines)


def main():
    try:
        edge = int(float(os.environ.get("SIGNOFF_EDGE", "0") or 0))
        if edge not in (-1, 0, 1):
            raise BenchError(f"edge must be -1, 0 or 1, not {edge}")
        setup = blocks.Setup.from_environment()
        model, figures = build_model(setup, noise=False)
        code, offset, low, high = placed_offset(model, edge)
        predicted = float(model.search(np.array([offset]))[1][0])

        found = blocks.run_deck(setup, "calib", "whole IP calibrated at the placed offset",
                                calibration_deck(setup.folder, offset),
                                ["code", "t_done", "vout_trim", "gain"])
        if not 0 < found["t_done"] < 1.55e-3:
            raise BenchError(f"calib: done rose at {found['t_done']:.4g} s")
        if not 90 < found["gain"] < 110 or abs(found["vout_trim"]) > 2:
            raise BenchError(f"calib: gain {found['gain']:.4g}, trimmed output {found['vout_trim']:.4g} V")
        measured = found["vout_trim"] / found["gain"]
    except BenchError as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1

    for key in ("gain", "vos_uv", "cmp_offset_uv", "cmp_hysteresis_uv", "dac_lsb_uv"):
        print(f"{key} = {figures[key]:.6g}")
    print(f"edge = {edge}")
    print(f"bridge_offset_mv = {offset * 1e3:.6f}")
    print(f"bin_low_mv = {low * 1e3:.6f}")
    print(f"bin_high_mv = {high * 1e3:.6f}")
    print(f"code_model = {code}")
    print(f"code_transistors = {int(found['code'])}")
    print(f"code_error = {int(found['code']) - code}")
    print(f"residual_model_uv = {predicted * 1e6:.4f}")
    print(f"residual_transistors_uv = {measured * 1e6:.4f}")
    print(f"gain_transistors = {found['gain']:.6g}")
    print(f"delta_uv = {abs(predicted - measured) * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
