#!/usr/bin/python3
"""Tests of the model's own functions on inputs with known answers."""
import os
import pathlib
import subprocess
import sys
import tempfile
import unittest

import numpy as np
from scipy.stats import norm

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
from blocks import BenchError  # noqa: E402
from calibration import Model, bin_edges, code_weights, ideal_steps, linearity, sweep  # noqa: E402
from trim_model import assemble, gain_and_zeros  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
LSB = 2 * 2.5 / 1024 / 100


def ideal_model(**extra):
    levels, half = code_weights(ideal_steps(LSB))
    return Model(levels=levels - 511.5 * LSB, half=half, **extra)


def final_codes(model, offsets):
    return model.search(np.asarray(offsets))[0]


class Search(unittest.TestCase):

    def test_ideal_residual_within_half_lsb(self):
        bridge = sweep(20e-3, 1e-6)
        code, residual = ideal_model().search(bridge)
        self.assertLessEqual(np.max(np.abs(residual)), LSB / 2 + 1e-12)
        self.assertGreater(np.max(np.abs(residual)), 0.49 * LSB)
        self.assertTrue(np.all(np.diff(code) >= 0))

    def test_rule_of_the_rtl_on_codes_worked_by_hand(self):
        # levels equal to the code, so the decision compares the offset with the trial code
        model = Model(levels=np.arange(1024.0), half=0.5)
        # 300.2: 512 no, 256 yes, 384 no, 320 no, 288 yes, 304 no, 296 yes, 300 yes, 302 no, 301 no
        code, residual = model.search(np.array([300.2, 511.9, 512.0, 512.1, 1023.9, 0.4, -3.0, 5000.0]))
        self.assertEqual(code.tolist(), [300, 511, 511, 512, 1023, 0, 0, 1023])
        self.assertAlmostEqual(residual[0], 300.2 - 300.5)
        self.assertAlmostEqual(residual[3], 512.1 - 512.5)

    def test_comparator_offset_moves_every_threshold(self):
        gain = 100.0
        for output_offset, shift in ((2e-3, 20e-6), (-2e-3, -20e-6)):
            moved = ideal_model(threshold=output_offset / gain)
            offsets = sweep(20e-3, 0.37e-6)
            self.assertTrue(np.array_equal(final_codes(moved, offsets),
                                           final_codes(ideal_model(), offsets - shift)))
            low, high = bin_edges(moved, 700, 700 * LSB - 511 * LSB)
            ideal_low, ideal_high = bin_edges(ideal_model(), 700, 700 * LSB - 511 * LSB)
            self.assertAlmostEqual(low - ideal_low, shift, delta=2e-9)
            self.assertAlmostEqual(high - ideal_high, shift, delta=2e-9)

    def test_heavy_leg_shows_missing_codes(self):
        # leg 8 drawn short of units carries 3 LSB too much, so codes around 576 go missing
        steps = ideal_steps(LSB)
        steps[8] += 3 * LSB
        levels, half = code_weights(steps)
        model = Model(levels=levels - 511.5 * LSB, half=half)
        bridge = sweep(20e-3, 1e-6)
        _, residual = model.search(bridge)
        # a gap of 4 LSB between codes 575 and 576, less the half leg
        self.assertGreater(np.max(np.abs(residual)), 3.45 * LSB)
        self.assertLessEqual(np.max(np.abs(residual)), 3.5 * LSB + 1e-12)
        # the extra residual sits in the gap where leg 8 switches in (code 576), nowhere else
        large = bridge[np.abs(residual) > 0.51 * LSB]
        self.assertTrue(np.all((large > model.levels[575]) & (large < model.levels[576])))
        dnl, _, _ = linearity(model.levels)
        self.assertAlmostEqual(dnl, 3.0, delta=0.02)

    def test_light_leg_overlaps_and_keeps_half_lsb(self):
        # a leg 3 LSB light makes the DAC step back at code 576, which the search covers
        steps = ideal_steps(LSB)
        steps[8] -= 3 * LSB
        levels, half = code_weights(steps)
        model = Model(levels=levels - 511.5 * LSB, half=half)
        _, residual = model.search(sweep(20e-3, 1e-6))
        self.assertLessEqual(np.max(np.abs(residual)), LSB / 2 + 1e-12)

    def test_hysteresis_follows_the_previous_decision(self):
        # 301.05: 512 0, 256 1, 384 0, 320 0, 288 1, 304 0, 296 1, 300 1, 302 0, then 301 after a 0
        plain = Model(levels=np.arange(1024.0), half=0.5)
        wide = Model(levels=np.arange(1024.0), half=0.5, hysteresis=0.2)
        self.assertEqual(int(final_codes(plain, [301.05])[0]), 301)
        self.assertEqual(int(final_codes(wide, [301.05])[0]), 300)
        self.assertEqual(int(final_codes(wide, [301.15])[0]), 301)
        # and 300 after a 1 (296 kept) needs only -0.1
        self.assertEqual(int(final_codes(wide, [299.95])[0]), 300)

    def test_noise_is_seeded(self):
        model = ideal_model(noise=10e-6)
        bridge = sweep(2e-3, 5e-6)
        first = model.search(bridge, np.random.default_rng(3))[1]
        again = model.search(bridge, np.random.default_rng(3))[1]
        other = model.search(bridge, np.random.default_rng(4))[1]
        self.assertTrue(np.array_equal(first, again))
        self.assertFalse(np.array_equal(first, other))
        spread = first - ideal_model().search(bridge)[1]
        self.assertGreater(np.max(np.abs(spread)), 0.9 * LSB)


class Exceed(unittest.TestCase):
    """Probability that one search leaves more than the limit, against known answers."""

    def test_noiseless_gives_the_noiseless_outcome(self):
        steps = ideal_steps(LSB)
        steps[8] += 3 * LSB
        levels, half = code_weights(steps)
        bridge = sweep(20e-3, 1e-6)
        for hysteresis in (0.0, 3e-6):
            model = Model(levels=levels - 511.5 * LSB, half=half, threshold=2e-6, hysteresis=hysteresis)
            _, residual = model.search(bridge)
            outcome = (np.abs(residual) > 150e-6).astype(float)
            self.assertGreater(np.sum(outcome), 10)
            self.assertTrue(np.array_equal(model.p_exceed(bridge), outcome))
        self.assertEqual(np.max(ideal_model().p_exceed(bridge)), 0.0)

    def test_one_decision_near_its_threshold(self):
        # 300.2 decides 0.2 above code 300 and at least 0.8 from every other threshold; a wrong
        # decision there ends at 299, 0.7 off, so only it exceeds a limit of 0.5
        for sigma in (0.05, 0.1):
            model = Model(levels=np.arange(1024.0), half=0.5, noise=sigma)
            found = model.p_exceed(np.array([300.2]), limit=0.5)[0]
            self.assertAlmostEqual(found / norm.cdf(-0.2 / sigma), 1, delta=1e-6)

    def test_hysteresis_moves_the_threshold(self):
        # the decision on 300 follows a 1 (296 kept), so its threshold drops by half the hysteresis
        model = Model(levels=np.arange(1024.0), half=0.5, noise=0.05, hysteresis=0.1)
        found = model.p_exceed(np.array([300.2]), limit=0.5)[0]
        self.assertAlmostEqual(found / norm.cdf(-0.25 / 0.05), 1, delta=1e-6)

    def test_agrees_with_a_seeded_monte_carlo(self):
        model = ideal_model(noise=20e-6, threshold=3e-6, hysteresis=8e-6)
        offsets = np.array([-3.2e-3, 0.0, 1.01e-3, 6.26e-3, 12.5e-3])
        limit, draws = 40e-6, 100000
        expected = model.p_exceed(offsets, limit=limit)
        self.assertTrue(np.all(expected > 0.005))
        _, residual = model.search(np.repeat(offsets, draws), np.random.default_rng(7))
        sampled = np.mean(np.abs(residual.reshape(len(offsets), draws)) > limit, axis=1)
        error = np.sqrt(expected * (1 - expected) / draws)
        self.assertTrue(np.all(np.abs(sampled - expected) < 4 * error), (sampled, expected))

    def test_chunks_do_not_change_the_answer(self):
        model = ideal_model(noise=15e-6)
        bridge = sweep(1e-3, 3e-6)
        self.assertTrue(np.allclose(model.p_exceed(bridge, chunk=7), model.p_exceed(bridge, chunk=1000),
                                    rtol=1e-12, atol=0))


class Linearity(unittest.TestCase):

    def test_known_dnl_and_inl(self):
        levels = np.arange(1024.0)
        levels[600:] += 0.4
        dnl, inl, lsb = linearity(levels)
        self.assertAlmostEqual(lsb, 1023.4 / 1023)
        self.assertAlmostEqual(dnl, 1.4 / lsb - 1, places=6)
        self.assertGreater(inl, 0.2)

    def test_superposition_of_controls(self):
        levels, half = code_weights(ideal_steps(1.0))
        self.assertTrue(np.allclose(levels, np.arange(1024)))
        self.assertEqual(half, 0.5)


def readings(gain, zero_low, zero_high, order=1):
    points = []
    for code, zero in ((blocks.CFIA_CODES[0], zero_low), (blocks.CFIA_CODES[1], zero_high)):
        for side in (-1, 1)[::order]:
            offset = zero + side * 0.5e-3
            points.append((code, offset, gain * (offset - zero)))
    return points


class Assembly(unittest.TestCase):
    """The model's parameters from bench readings with a known answer."""

    def dac(self, lsb_out=4.8828125e-3):
        steps = ideal_steps(lsb_out)
        levels, half = code_weights(steps)
        base = -511.5 * lsb_out
        whole = {(code, h): base + levels[code] + h * half for code, h in ((0, 1), (512, 0), (1023, 1))}
        return base, steps, whole

    def comparator(self, rising, falling):
        return {"rising": rising, "falling": falling, "kick_peak": 5e-5, "kick_left": 1e-7, "noise": 3e-5}

    def test_gain_and_zeros_in_both_orders(self):
        for order in (1, -1):
            gain, zeros = gain_and_zeros(readings(99.0, 10e-6, 6.26e-3, order))
            self.assertAlmostEqual(gain, 99.0, places=6)
            self.assertAlmostEqual(zeros[512], 10e-6, delta=1e-12)
            self.assertAlmostEqual(zeros[768], 6.26e-3, delta=1e-12)

    def test_gain_that_differs_between_codes_is_refused(self):
        points = readings(100.0, 0.0, 6.25e-3)
        points[3] = (points[3][0], points[3][1], points[3][2] * 1.1)
        with self.assertRaises(BenchError):
            gain_and_zeros(points)

    def test_held_code_level_added_back(self):
        # an amplifier with no offset of its own reads -24.4 uV at code 512 (DR16)
        lsb_in = LSB
        model, figures = assemble(self.dac(), readings(100.0, 0.5 * lsb_in, 256.5 * lsb_in), 1e-3,
                                  (10.0, 0.02, 8e3), self.comparator(0.0, 0.0))
        self.assertAlmostEqual(figures["vos_uv"], 0.0, delta=1e-6)
        self.assertAlmostEqual(figures["held_level_uv"], 0.5 * lsb_in * 1e6, delta=1e-6)
        self.assertAlmostEqual(figures["dac_lsb_uv"], lsb_in * 1e6, delta=1e-6)
        self.assertAlmostEqual(figures["half_lsb"], 0.5, delta=1e-9)

    def test_own_offset_sign(self):
        # the output crosses zero 30 uV lower than the code's level, so the offset is +30 uV
        lsb_in = LSB
        _, figures = assemble(self.dac(), readings(100.0, 0.5 * lsb_in - 30e-6, 256.5 * lsb_in - 30e-6),
                              None, (10.0, 0.02, 8e3), self.comparator(0.0, 0.0))
        self.assertAlmostEqual(figures["vos_uv"], 30.0, delta=1e-6)

    def test_comparator_offset_referred_through_the_gain(self):
        lsb_in = LSB
        for rising, falling, offset, hysteresis in ((2.1e-3, 1.9e-3, 20.0, 2.0),
                                                    (-1.9e-3, -2.1e-3, -20.0, 2.0)):
            model, figures = assemble(self.dac(), readings(100.0, 0.5 * lsb_in, 256.5 * lsb_in), 1e-3,
                                      (10.0, 0.02, 8e3), self.comparator(rising, falling))
            self.assertAlmostEqual(figures["cmp_offset_uv"], offset, delta=1e-6)
            self.assertAlmostEqual(figures["cmp_hysteresis_uv"], hysteresis, delta=1e-6)
            self.assertAlmostEqual(model.threshold, offset * 1e-6, delta=1e-12)

    def test_noise_adds_in_quadrature(self):
        lsb_in = LSB
        model, figures = assemble(self.dac(), readings(100.0, 0.5 * lsb_in, 256.5 * lsb_in), 0.4e-3,
                                  (10.0, 0.02, 8e3), dict(self.comparator(0, 0), noise=0.3e-3))
        self.assertAlmostEqual(figures["noise_uv_rms"], 5.0, delta=1e-9)
        self.assertAlmostEqual(model.noise, 5e-6, delta=1e-15)


def measured_impedance(r0, inductance, plateau, frequency=np.logspace(1, 7, 61)):
    """The differential impedance that the amplifier bench reads for a known network and its load."""
    omega = 2 * np.pi * frequency
    own = blocks.output_network(r0, inductance, plateau, omega)
    load = 1 / (1 / 100e3 + 1j * omega * 10e-12)
    total = 1 / (1 / own + 1 / load)
    return np.column_stack([frequency, total.real, total.imag])


class Impedance(unittest.TestCase):

    network = (30.0, 0.05, 16e3)

    def assert_network(self, fitted, truth, tolerance):
        for name, value, expected in zip(("R0", "L", "Rol"), fitted, truth):
            self.assertLess(abs(value / expected - 1), tolerance, f"{name} {value:.6g} for {expected:.6g}")

    def test_fit_recovers_the_network(self):
        fitted = blocks.fit_output_impedance(measured_impedance(*self.network))
        self.assert_network(fitted, [value / 2 for value in self.network], 1e-4)

    def test_fit_recovers_a_noisy_network(self):
        zout = measured_impedance(*self.network)
        rng = np.random.default_rng(5)
        zout[:, 1:] *= 1 + 0.01 * rng.standard_normal((len(zout), 2))
        fitted = blocks.fit_output_impedance(zout)
        self.assert_network(fitted, [value / 2 for value in self.network], 0.02)

    def test_check_catches_a_wrong_answer(self):
        # the tolerance above must fail on a factor 2 in any element, or on two elements swapped
        truth = [value / 2 for value in self.network]
        wrong = [[truth[0] * 2, truth[1], truth[2]], [truth[0], truth[1] / 2, truth[2]],
                 [truth[0], truth[1], truth[2] * 2], [truth[2], truth[1], truth[0]]]
        for answer in wrong:
            with self.subTest(answer=answer), self.assertRaises(AssertionError):
                self.assert_network(answer, truth, 0.02)

    def test_fit_starts_from_a_poor_guess(self):
        # a plateau far above the load hides it at high frequencies, but the fit still finds it
        for network in ((5.0, 0.5, 2e3), (200.0, 0.002, 200e3)):
            with self.subTest(network=network):
                fitted = blocks.fit_output_impedance(measured_impedance(*network))
                self.assert_network(fitted, [value / 2 for value in network], 1e-3)

    def test_capacitive_reading_is_refused(self):
        frequency = np.logspace(1, 7, 61)
        total = 1 / (1j * 2 * np.pi * frequency * 1e-9)
        with self.assertRaises(BenchError):
            blocks.fit_output_impedance(np.column_stack([frequency, total.real, total.imag]))

    def test_garbled_readings_are_refused(self):
        good = measured_impedance(*self.network)
        zeros = good.copy()
        zeros[:, 1:] = 0
        one_zero = good.copy()
        one_zero[7, 1:] = 0
        nan = good.copy()
        nan[20, 2] = np.nan
        infinite = good.copy()
        infinite[3, 1] = np.inf
        falling = good[::-1].copy()
        cases = {"zeros": zeros, "one zero": one_zero, "nan": nan, "infinite": infinite,
                 "falling frequency": falling, "three points": good[:3], "empty": good[:0],
                 "two columns": good[:, :2]}
        for name, zout in cases.items():
            with self.subTest(case=name), self.assertRaises(BenchError):
                blocks.fit_output_impedance(zout)


def comparator_wave(rising, falling, kick=50e-6, search_end=0.0, dvdd=1.8):
    """Waveforms of the stepped search around a comparator of known thresholds."""
    schedule = blocks.comparator_schedule()
    decisions = len(schedule) + 1
    period = blocks.CLOCK_PERIOD
    falls = blocks.FIRST_FALL + period * np.arange(decisions)
    level, previous, levels, outs = search_end, 0, [], []
    steps = [(0, 0)] * blocks.SEARCH_STEPS + schedule[blocks.SEARCH_STEPS - 1:]
    for n in range(decisions):
        decided = level > (rising if previous == 0 else falling)
        levels.append(level)
        outs.append(decided)
        if n < len(steps):
            delta, direction = steps[n]
            level += delta * (direction if direction else (-1 if decided else 1))
        previous = decided
    time = np.arange(0, falls[-1] + period / 2, 0.25e-6)
    index = np.clip(np.searchsorted(falls, time, side="right") - 1, 0, decisions - 1)
    settled = np.clip(np.searchsorted(falls + period / 2, time, side="right"), 0, decisions - 1)
    level_wave = np.array(levels)[settled]
    out_wave = np.where(np.array(outs)[index] & (time >= falls[0] + 10e-9), dvdd, 0.0)
    since = time - falls[index]
    rise = np.clip(since, 0, None) / 2e-6
    inputs = level_wave + np.where(since < period / 2, kick * rise * np.exp(1 - rise), 0)
    clock = np.where((since >= 0) & (since < period / 2), 0.0, 2.5)
    return np.column_stack([time, out_wave, level_wave, inputs, clock]), decisions


class ComparatorReading(unittest.TestCase):

    def test_thresholds_each_way(self):
        step = 2 * blocks.RAMP_HALF / blocks.RAMP_STEPS
        for rising, falling in ((0.1e-3, -0.1e-3), (-0.05e-3, -0.2e-3), (0.21e-3, 0.2e-3)):
            wave, decisions = comparator_wave(rising, falling)
            reading = blocks.read_comparator(wave, 1.8, decisions)
            self.assertAlmostEqual(reading["rising"], rising, delta=step / 2 + 1e-9)
            self.assertAlmostEqual(reading["falling"], falling, delta=step / 2 + 1e-9)

    def test_kick(self):
        wave, decisions = comparator_wave(0.0, 0.0, kick=80e-6)
        reading = blocks.read_comparator(wave, 1.8, decisions)
        self.assertAlmostEqual(reading["kick_peak"], 80e-6, delta=4e-6)
        self.assertLess(reading["kick_left"], 1e-9)

    def test_threshold_outside_the_ramp_is_refused(self):
        wave, decisions = comparator_wave(0.5e-3, 0.5e-3)
        with self.assertRaises(BenchError):
            blocks.read_comparator(wave, 1.8, decisions)

    def test_undecided_output_is_refused(self):
        wave, decisions = comparator_wave(0.0, 0.0)
        wave[:, 1] = np.where(wave[:, 1] > 0, 0.9, 0.0)
        with self.assertRaises(BenchError):
            blocks.read_comparator(wave, 1.8, decisions)

    def test_short_transient_is_refused(self):
        wave, decisions = comparator_wave(0.0, 0.0)
        with self.assertRaises(BenchError):
            blocks.read_comparator(wave[: len(wave) // 2], 1.8, decisions)


class Output(unittest.TestCase):

    def test_garbled_figure_is_refused(self):
        with self.assertRaises(BenchError):
            blocks.parse_figures("base = 1.2.3\n")
        with self.assertRaises(BenchError):
            blocks.parse_figures("base = 1\nbase = 2\n")
        self.assertEqual(blocks.parse_figures("gain = 9.99e+01\nnoise: 3\n"), {"gain": 99.9})

    def test_garbled_columns_are_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "zout.txt"
            path.write_text("1 2 3 4\n" * 20 + "1 2 x 4\n")
            with self.assertRaises(BenchError):
                blocks.read_columns(path, 4)
            with self.assertRaises(BenchError):
                blocks.read_columns(pathlib.Path(folder) / "missing.txt", 4)

    def run_model(self, case):
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            (folder / "bin").mkdir()
            (folder / "bin" / "ngspice").symlink_to(CASES / case)
            for name in ("header.spice", "cells.spice"):
                (folder / name).write_text("* stand-in\n")
            environment = dict(os.environ, PATH=f"{folder / 'bin'}:{os.environ['PATH']}",
                               SIGNOFF_HEADER=str(folder / "header.spice"),
                               SIGNOFF_NETLIST=str(folder / "cells.spice"),
                               SIGNOFF_DIR=str(folder / "run"), SIGNOFF_VDD="3.3", SIGNOFF_DVDD="1.8",
                               SIGNOFF_CORNER="test", SIGNOFF_SEED="")
            return subprocess.run([sys.executable, str(ROOT / "model" / "trim_model.py")],
                                  env=environment, capture_output=True, text=True, timeout=120)

    def test_model_exits_non_zero_on_a_broken_bench(self):
        for case in ("ngspice_silent", "ngspice_garbled", "ngspice_nan", "ngspice_fails",
                     "ngspice_aborted"):
            with self.subTest(case=case):
                run = self.run_model(case)
                self.assertNotEqual(run.returncode, 0, run.stdout)
                self.assertNotIn("residual_uv", run.stdout)

    def test_model_outside_the_sign_off_exits_non_zero(self):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        run = subprocess.run([sys.executable, str(ROOT / "model" / "trim_model.py")], env=environment,
                             capture_output=True, text=True, timeout=60)
        self.assertNotEqual(run.returncode, 0)


if __name__ == "__main__":
    unittest.main(verbosity=2)
