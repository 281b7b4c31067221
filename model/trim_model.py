#!/usr/bin/python3
"""Model of the offset calibration's errors and noise, from block testbenches at this corner and seed."""
import argparse
import os
import pathlib
import resource
import sys
import time

import numpy as np

import blocks
from blocks import BenchError
from calibration import Model, code_weights, linearity, sweep


def seed_from_environment():
    text = os.environ.get("SIGNOFF_SEED", "").strip()
    if not text:
        return 0
    try:
        return int(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_SEED is not a number: {text!r}")


def gain_and_zeros(readings):
    """Gain, and the bridge offset that zeroes the output, at each code of the amplifier bench."""
    by_code = {}
    for code, offset, vout in readings:
        by_code.setdefault(code, []).append((offset, vout))
    gains, zeros = {}, {}
    for code, pair in by_code.items():
        if len(pair) != 2:
            raise BenchError(f"cfia: {len(pair)} readings at code {code}")
        (low, v_low), (high, v_high) = sorted(pair)
        gain = (v_high - v_low) / (high - low)
        if not 50 < gain < 200:
            raise BenchError(f"cfia: gain {gain:.4g} at code {code}")
        gains[code] = gain
        zeros[code] = low - v_low / gain
    spread = max(gains.values()) - min(gains.values())
    if spread > 0.002 * min(gains.values()):
        raise BenchError("cfia: the two codes disagree on the gain ("
                         + ", ".join(f"{g:.4f}" for g in gains.values()) + ")")
    return float(np.mean(list(gains.values()))), zeros


def build_model(setup, noise=True):
    """Run the block benches and return the model with its figures (input-referred, uV)."""
    dac = blocks.dac_bench(setup)
    readings, zout, out_noise = blocks.cfia_bench(setup, noise=noise)

    # Newton from the held code's nodesets can land on a false point after a code change
    # (seen once in 16 samples), which the two codes' gains expose. Solve again from ramps.
    try:
        gain_and_zeros(readings)
    except BenchError as error:
        print(f"model: {error}; the amplifier's points are solved again from supply ramps",
              file=sys.stderr)
        readings, zout, out_noise = blocks.cfia_bench(setup, noise=noise, ramp=True)
    impedance = blocks.fit_output_impedance(zout)
    comparator = blocks.comparator_bench(setup, impedance, noise=noise)
    return assemble(dac, readings, out_noise if noise else None, impedance, comparator)


def assemble(dac, readings, out_noise, impedance, comparator):
    """The model from the block benches' readings, all at the output in volts."""
    base, steps, whole = dac

    # DAC levels at the output in the ideal loop, and their superposition checked on whole codes
    weights, half_step = code_weights(steps)
    output_levels = base + weights
    superposition = max(abs(base + weights[code] + half * half_step - value)
                        for (code, half), value in whole.items())

    # gain, the DAC's scale as the loop sees it, and the amplifier's own offset with the held
    # code's level added back (DR16)
    gain, zeros = gain_and_zeros(readings)
    low, high = blocks.CFIA_CODES
    scale = (zeros[high] - zeros[low]) / (output_levels[high] - output_levels[low])
    levels = scale * output_levels
    half = scale * half_step
    offset = levels[blocks.HELD_CODE] - zeros[blocks.HELD_CODE]

    threshold = (comparator["rising"] + comparator["falling"]) / 2 / gain
    hysteresis = (comparator["rising"] - comparator["falling"]) / gain
    rms = 0.0
    if out_noise is not None:
        rms = float(np.hypot(out_noise, comparator["noise"])) / gain

    model = Model(levels=levels, half=half, offset=offset, threshold=threshold,
                  hysteresis=hysteresis, noise=rms)
    dnl, inl, lsb = linearity(levels)
    figures = {
        "gain": gain,
        "dac_lsb_uv": lsb * 1e6,
        "half_lsb": half / lsb,
        "dac_scale": scale * gain,
        "held_level_uv": levels[blocks.HELD_CODE] * 1e6,
        "vos_uv": offset * 1e6,
        "cmp_offset_uv": threshold * 1e6,
        "cmp_hysteresis_uv": hysteresis * 1e6,
        "cmp_kickback_uv": comparator["kick_peak"] / gain * 1e6,
        "cmp_kickback_left_uv": comparator["kick_left"] / gain * 1e6,
        "dnl_lsb": dnl,
        "inl_lsb": inl,
        "superposition_error_uv": superposition / gain * 1e6,
        "zout_ohm": 2 * impedance[0],
    }
    if out_noise is not None:
        figures["noise_uv_rms"] = rms * 1e6
        figures["noise_cfia_uv_rms"] = out_noise / gain * 1e6
        figures["noise_cmp_uv_rms"] = comparator["noise"] / gain * 1e6
    return model, figures


def write_residual(path, bridge, code, residual, noiseless):
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = np.column_stack([bridge * 1e3, code, residual * 1e6, noiseless * 1e6])
    np.savetxt(path, rows, delimiter=",", fmt=["%.4f", "%d", "%.3f", "%.3f"],
               header="bridge_offset_mv,code,residual_uv,residual_noiseless_uv", comments="")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    # an at parameter of the sign-off (--at span_mv=25) reaches the command as SIGNOFF_SPAN_MV
    span = float(os.environ.get("SIGNOFF_SPAN_MV") or 20.0)
    parser.add_argument("--span-mv", type=float, default=span, help="sweep of bridge offsets, +-mV")
    parser.add_argument("--spacing-uv", type=float, default=5.0, help="step of the sweep, uV")
    parser.add_argument("--no-noise", action="store_true", help="leave the noise at the decision out")
    arguments = parser.parse_args()
    if not 0 < arguments.spacing_uv <= 10:
        parser.error("the sweep's step must be above 0 and at most 10 uV")

    started = time.process_time()
    try:
        setup = blocks.Setup.from_environment()
        seed = seed_from_environment()
        model, figures = build_model(setup, noise=not arguments.no_noise)
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    bridge = sweep(arguments.span_mv * 1e-3, arguments.spacing_uv * 1e-6)
    rng = np.random.default_rng(seed)
    code, residual = model.search(bridge, rng)
    quiet = Model(model.levels, model.half, model.offset, model.threshold, model.hysteresis)
    _, noiseless = quiet.search(bridge)
    worst = int(np.argmax(np.abs(residual)))

    # chance that one calibration leaves more than 150 uV, at the worst fixed bridge offset
    exceed = float(np.max(model.p_exceed(bridge)))

    corner = os.environ.get("SIGNOFF_CORNER", "nominal")
    name = f"residual_{corner}" + (f"_sample{seed}" if seed else "") + ".csv"
    for folder in (blocks.ROOT / "build" / "model", setup.folder):
        write_residual(folder / name, bridge, code, residual, noiseless)

    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    print(f"residual_noiseless_uv = {np.max(np.abs(noiseless)) * 1e6:.6g}")
    print(f"worst_offset_mv = {bridge[worst] * 1e3:.6g}")
    print(f"residual_uv = {abs(residual[worst]) * 1e6:.6g}")
    print(f"p_exceed = {exceed:.4g}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {time.process_time() - started + children.ru_utime + children.ru_stime:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
