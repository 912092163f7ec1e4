import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(ROOT, "model"))
from noise import decks, spectra  # noqa: E402
import noise_budget  # noqa: E402

CARRIER = 800e6
REFERENCE = 100e6


def synthetic_isf(phase):
    return 3e12 * numpy.cos(2 * math.pi * phase) + 1e12 * numpy.sin(4 * math.pi * phase) + 0.4e12


def kicked_edges(kicks, charge, period, drift=0.0, count=160):
    """rising edges of a ring whose phase steps by synthetic_isf(phase) * charge at each kick, with a period
    that lengthens by drift each cycle"""
    edges = []
    shift = 0.0
    time = 0.0
    kick_index = 0
    for cycle in range(count):
        step = period * (1 + drift * cycle)
        while kick_index < len(kicks) and kicks[kick_index][0] < time + step:
            centre, live = kicks[kick_index]
            if live:
                phase = ((centre - (time - shift)) / step) % 1.0
                shift += synthetic_isf(phase) * charge * step / (2 * math.pi)
            kick_index += 1
        time += step
        edges.append(time - shift)
    return numpy.array(edges)


class Integration(unittest.TestCase):
    def test_flat_density(self):
        offsets = spectra.offset_grid()
        density = numpy.full(len(offsets), 2e-10)
        expected = math.sqrt(2e-10 * (5e7 - 1e4)) / (2 * math.pi * CARRIER)
        self.assertAlmostEqual(spectra.jitter_seconds(offsets, density, CARRIER) / expected, 1.0, places=6)
        self.assertAlmostEqual(expected * 1e12, 19.89, places=2)

    def test_power_laws(self):
        offsets = spectra.offset_grid(per_decade=7)
        self.assertAlmostEqual(spectra.integrate(offsets, 1.0 / offsets ** 2) / (1 / 1e4 - 1 / 5e7), 1.0, places=9)
        self.assertAlmostEqual(spectra.integrate(offsets, 1.0 / offsets) / math.log(5e7 / 1e4), 1.0, places=9)

    def test_bad_input_fails(self):
        offsets = spectra.offset_grid()
        with self.assertRaises(spectra.AnalysisError):
            spectra.integrate(offsets, numpy.full(len(offsets), numpy.nan))
        with self.assertRaises(spectra.AnalysisError):
            spectra.integrate(offsets[::-1], numpy.ones(len(offsets)))
        with self.assertRaises(spectra.AnalysisError):
            spectra.integrate(offsets, -numpy.ones(len(offsets)))


class Crossings(unittest.TestCase):
    def test_sine(self):
        time = numpy.linspace(0, 10e-9, 501)
        value = 0.6 + 0.5 * numpy.sin(2 * math.pi * 0.8e9 * time)
        rising = spectra.crossings(time, value, 0.6, rising=True)
        falling = spectra.crossings(time, value, 0.6, rising=False)
        numpy.testing.assert_allclose(rising[:3], [1.25e-9, 2.5e-9, 3.75e-9], atol=1e-15)
        numpy.testing.assert_allclose(falling[:3], [0.625e-9, 1.875e-9, 3.125e-9], atol=1e-15)

    def test_grid(self):
        edges = 0.3e-9 + 1.25e-9 * numpy.arange(20)
        period, start = spectra.fit_grid(edges)
        self.assertAlmostEqual(period / 1.25e-9, 1.0, places=9)
        self.assertAlmostEqual(start / 0.3e-9, 1.0, places=6)
        with self.assertRaises(spectra.AnalysisError):
            spectra.fit_grid(edges[:3])


class ImpulseSensitivity(unittest.TestCase):
    def extract(self, drift, spacing=3):
        period = 1.25e-9
        schedule = decks.kick_schedule(period, 20, 2, spacing, 7)
        kicks = [(start + 0.05 * period, live) for start, live in schedule]
        charge = 4e-15
        edges = kicked_edges(kicks, charge, period, drift)
        grid_period, start = spectra.fit_grid(edges[4:12])
        return spectra.isf_from_kicks(edges, kicks, charge, grid_period, start)

    def test_known_shape(self):
        phases, isf, nulls = self.extract(0.0)
        self.assertEqual(len(phases), 20)
        numpy.testing.assert_allclose(isf, synthetic_isf(phases), rtol=0, atol=0.02e12)
        numpy.testing.assert_allclose(nulls, 0.0, atol=1e9)
        self.assertTrue(numpy.all(numpy.diff(phases) > 0.03))

    def test_drifting_period(self):
        phases, isf, nulls = self.extract(2e-6)
        numpy.testing.assert_allclose(isf, synthetic_isf(phases), rtol=0, atol=0.05e12)

    def test_sign_and_scale(self):
        phases, isf, _ = self.extract(0.0)
        peak = numpy.argmin(numpy.abs(phases - 0.0))
        self.assertGreater(isf[peak], 3e12)
        self.assertLess(isf[peak], 4.5e12)

    def test_wider_spacing_agrees(self):
        phases, isf, nulls = self.extract(0.0, spacing=4)
        numpy.testing.assert_allclose(isf, synthetic_isf(phases), rtol=0, atol=0.02e12)
        numpy.testing.assert_allclose(nulls, 0.0, atol=1e9)

    def test_other_crossings_share_the_steps(self):
        period = 1.25e-9
        schedule = decks.kick_schedule(period, 20, 2, 3, 7)
        kicks = [(start + 0.05 * period, live) for start, live in schedule]
        edges = kicked_edges(kicks, 4e-15, period)
        others = [edges + number * period / 12 + 0.3e-12 * number for number in range(1, 12)]
        grid_period, start = spectra.fit_grid(edges[4:12])
        phases, isf, nulls = spectra.isf_from_kicks(edges, kicks, 4e-15, grid_period, start, others=others)
        numpy.testing.assert_allclose(isf, synthetic_isf(phases), rtol=0, atol=0.02e12)
        numpy.testing.assert_allclose(nulls, 0.0, atol=1e9)

    def test_other_crossings_average_the_timing_error(self):
        period = 1.25e-9
        schedule = decks.kick_schedule(period, 20, 2, 3, 7)
        kicks = [(start + 0.05 * period, live) for start, live in schedule]
        edges = kicked_edges(kicks, 4e-15, period)
        generator = numpy.random.default_rng(7)
        noisy = edges + generator.normal(0, 0.1e-12, len(edges))
        others = [edges + number * period / 12 + generator.normal(0, 0.1e-12, len(edges)) for number in range(1, 12)]
        grid_period, start = spectra.fit_grid(edges[4:12])
        errors = []
        for extra in ((), others):
            phases, isf, _ = spectra.isf_from_kicks(noisy, kicks, 4e-15, grid_period, start, others=extra)
            errors.append(numpy.sqrt(numpy.mean((isf - synthetic_isf(phases)) ** 2)))
        self.assertLess(errors[1], 0.5 * errors[0])

    def test_garbled_crossings_fail(self):
        period = 1.25e-9
        schedule = decks.kick_schedule(period, 20, 2, 3, 7)
        kicks = [(start + 0.05 * period, live) for start, live in schedule]
        edges = kicked_edges(kicks, 4e-15, period)
        others = [edges + period / 2]
        others[0][40] = numpy.nan
        with self.assertRaises(spectra.AnalysisError):
            spectra.isf_from_kicks(edges, kicks, 4e-15, period, edges[0], others=others)

    def test_schedule_leaves_a_settled_edge(self):
        for kicks in (20, 21, 33, 50):
            times = numpy.array([start for start, _ in decks.kick_schedule(1.0, kicks, 2, 3, 7)])
            self.assertEqual(len(times), kicks + 2)
            self.assertGreaterEqual(numpy.diff(times).min(), 2.6 - 1e-9)
            live = [start % 1.0 for start, charged in decks.kick_schedule(1.0, kicks, 2, 3, 7) if charged]
            self.assertEqual(len(set(numpy.round(live, 6))), kicks)

    def test_crowded_kicks_fail(self):
        with self.assertRaises(spectra.AnalysisError):
            self.extract(0.0, spacing=2)

    def test_too_few_edges_fails(self):
        period = 1.25e-9
        kicks = [(10 * period, True), (10.5 * period, True)]
        edges = period * numpy.arange(1, 20)
        with self.assertRaises(spectra.AnalysisError):
            spectra.isf_from_kicks(edges, kicks, 1e-15, period, 0.0)


class Sources(unittest.TestCase):
    def test_white_through_rms(self):
        offsets = numpy.array([1e6, 1e7])
        phases = numpy.arange(40) / 40
        isf = numpy.full(40, 2e12)
        white, flicker, effective, _ = spectra.free_running(offsets, phases, numpy.full(40, 1e-22), numpy.zeros(40),
                                                            phases, isf, 6)
        expected = 6 * 4e24 * 1e-22 / (2 * math.pi * 1e6) ** 2
        self.assertAlmostEqual(white[0] / expected, 1.0, places=6)
        numpy.testing.assert_allclose(flicker, 0.0)

    def test_flicker_through_dc_value(self):
        offsets = numpy.array([1e5])
        phases = (numpy.arange(40) + 0.5) / 40
        flicker = numpy.full(40, 1e-16)
        _, balanced, _, _ = spectra.free_running(offsets, phases, numpy.zeros(40), flicker, phases,
                                                 1e12 * numpy.cos(2 * math.pi * phases), 6)
        _, offset, _, _ = spectra.free_running(offsets, phases, numpy.zeros(40), flicker, phases,
                                               1e12 * numpy.cos(2 * math.pi * phases) + 0.5e12, 6)
        self.assertLess(balanced[0], 1e-6 * offset[0])
        expected = 6 * (0.5e12) ** 2 * 1e-16 / (1e5 * (2 * math.pi * 1e5) ** 2)
        self.assertAlmostEqual(offset[0] / expected, 1.0, places=6)

    def test_white_flicker_fit(self):
        frequency = numpy.logspace(3, 9, 31)
        density = 1e-22 + 1e-16 / frequency
        white, flicker = spectra.white_flicker_fit(frequency, density)
        self.assertAlmostEqual(white / 1e-22, 1.0, places=3)
        self.assertAlmostEqual(flicker / 1e-16, 1.0, places=3)
        with self.assertRaises(spectra.AnalysisError):
            spectra.white_flicker_fit(frequency, -density)

    def test_reference(self):
        density = spectra.reference_noise(numpy.array([1e4, 1e9]))
        self.assertAlmostEqual(10 * math.log10(density[0] / 2), -150.0, places=6)
        self.assertAlmostEqual(10 * math.log10(density[1] / 2), -160.0, places=3)

    def test_white_timing(self):
        offsets = numpy.logspace(3, math.log10(5e7), 50)
        density = spectra.white_timing(offsets, 1e-12, CARRIER, REFERENCE)
        rms = math.sqrt(spectra.integrate(numpy.concatenate([[1e-3], offsets]),
                                          numpy.concatenate([[density[0]], density]))) / (2 * math.pi * CARRIER)
        self.assertAlmostEqual(rms / 1e-12, 1.0, places=3)


class Shaping(unittest.TestCase):
    def test_corner(self):
        beta = 0.3
        corner = spectra.corner_frequency(beta, REFERENCE)
        self.assertAlmostEqual(corner / (0.3 * 1e8 / (2 * math.pi)), 1.0, places=9)
        low = corner / 100
        ratio = spectra.ring_transfer([low], beta, REFERENCE)[0] / (low / corner) ** 2
        self.assertAlmostEqual(ratio, 1.0, delta=0.01)

    def test_factor_of_two_in_corner(self):
        low = 1e4
        weak = spectra.ring_transfer([low], 0.2, REFERENCE)[0]
        strong = spectra.ring_transfer([low], 0.4, REFERENCE)[0]
        self.assertAlmostEqual(weak / strong, 4.0, delta=0.02)
        self.assertAlmostEqual(spectra.injection_transfer([low], 0.2, REFERENCE)[0], 1.0, delta=1e-3)

    def test_high_offsets_pass(self):
        edge = spectra.ring_transfer([REFERENCE / 2], 0.5, REFERENCE)[0]
        self.assertAlmostEqual(edge, 4 / (1 + 0.25 + 2 * 0.5), places=9)
        with self.assertRaises(spectra.AnalysisError):
            spectra.ring_transfer([1e6], 0.0, REFERENCE)


class InjectionCorrection(unittest.TestCase):
    KICK_TIMES = [49.2e-9, 69.6e-9, 90.0e-9]
    PULSES = 2e-9 + 5.8e-9 + 10e-9 * numpy.arange(11)

    def locked_edges(self, kicks, beta, lock_drift=0.0, pull_in=0.0):
        """a ring locked at 8 cycles a reference period; each kick moves it and each pulse removes beta of the
        error, while the lock itself moves by lock_drift a reference period"""
        output = 1.25e-9
        error = pull_in
        events = sorted([(time, "pulse", 0.0) for time in self.PULSES] + [(time, "kick", size) for time, size in kicks])
        edges = []
        for cycle in range(110 * 8 // 10):
            time = 2e-9 + 0.3e-9 + cycle * output
            while events and events[0][0] < time:
                _, kind, size = events.pop(0)
                error = error * (1 - beta) if kind == "pulse" else error + size
            edges.append(time + error + lock_drift * time / 10e-9)
        return numpy.array(edges)

    def measure(self, edges, pulses=None):
        return spectra.injection_correction(edges, self.PULSES if pulses is None else pulses, 1.25e-9,
                                            self.KICK_TIMES, 1e-12)

    def test_known_correction(self):
        for beta in (0.3, 0.75, 0.95):
            kicks = list(zip(self.KICK_TIMES, [1.5e-12, -9e-12, 2e-12]))
            found, kicked, misfit = self.measure(self.locked_edges(kicks, beta))
            self.assertAlmostEqual(found, beta, places=4)
            self.assertAlmostEqual(kicked, -9e-12, delta=0.01e-12)
            self.assertLess(misfit, 0.01e-12)

    def test_largest_kick_in_any_order(self):
        for sizes in ((8e-12, 1e-12, -2e-12), (1e-12, -2e-12, 8e-12), (-2e-12, 8e-12, 1e-12)):
            found, kicked, _ = self.measure(self.locked_edges(list(zip(self.KICK_TIMES, sizes)), 0.6))
            self.assertAlmostEqual(kicked, 8e-12, delta=0.01e-12)
            self.assertAlmostEqual(found, 0.6, places=4)

    def test_pull_in_tail_and_drift(self):
        kicks = list(zip(self.KICK_TIMES, [1.5e-12, -9e-12, 2e-12]))
        found, _, misfit = self.measure(self.locked_edges(kicks, 0.4, lock_drift=0.3e-12, pull_in=200e-12))
        self.assertAlmostEqual(found, 0.4, places=4)
        self.assertLess(misfit, 0.01e-12)

    def test_weak_kicks_fail(self):
        edges = self.locked_edges(list(zip(self.KICK_TIMES, [0.2e-12, -0.3e-12, 0.1e-12])), 0.6)
        with self.assertRaises(spectra.AnalysisError):
            self.measure(edges)

    def test_unlocked_fails(self):
        edges = self.locked_edges(list(zip(self.KICK_TIMES, [1e-12, 8e-12, 1e-12])), 0.6, lock_drift=50e-12)
        with self.assertRaises(spectra.AnalysisError):
            self.measure(edges)

    def test_kick_beside_a_pulse_fails(self):
        edges = self.locked_edges(list(zip(self.KICK_TIMES, [1e-12, 8e-12, 1e-12])), 0.6)
        with self.assertRaises(spectra.AnalysisError):
            self.measure(edges, self.PULSES + 1.5e-9)

    def test_short_run_fails(self):
        edges = self.locked_edges(list(zip(self.KICK_TIMES, [1e-12, 8e-12, 1e-12])), 0.6)
        with self.assertRaises(spectra.AnalysisError):
            self.measure(edges, self.PULSES[:9])


TUNING_LOG = """band_tried = 16
band_tried_mhz = 481.309
band_tried = 8
band_tried_mhz = 635.107
band_tried = 4
band_tried_mhz = 753.548
band_tried = 2
band_tried_mhz = 829.1
band_tried = 3
band_tried_mhz = 790.365
band_chosen = 2
fine_reused_mhz = 829.1
fine_tried = 255
fine_tried_mhz = 769.672
"""


class Tuning(unittest.TestCase):
    def test_known_codes(self):
        codes = decks.tuned_codes(TUNING_LOG, 5, 10, 800e6)
        self.assertEqual(codes["band"], 2)
        # 255 + (800 - 769.672) / ((829.1 - 769.672) / 257)
        self.assertEqual(codes["fine"], 386)
        self.assertAlmostEqual(codes["slope_mhz"], 59.428 / 257, places=6)

    def test_two_fine_runs_in_either_order(self):
        base = TUNING_LOG.replace("fine_reused_mhz = 829.1\n", "")
        for extra in ("fine_tried = 512\nfine_tried_mhz = 829.2\n", None):
            if extra is None:
                log = base.replace("fine_tried = 255\nfine_tried_mhz = 769.672\n",
                                   "fine_tried = 512\nfine_tried_mhz = 829.2\nfine_tried = 255\n"
                                   "fine_tried_mhz = 769.672\n")
            else:
                log = base + extra
            self.assertEqual(decks.tuned_codes(log, 5, 10, 800e6)["fine"], 386)

    def test_garbled_logs_fail(self):
        broken = [TUNING_LOG.replace("fine_tried_mhz = 769.672", "fine_tried_mhz = 76x.672"),
                  TUNING_LOG.replace("fine_reused_mhz = 829.1", "fine_reused_mhz = 829.3"),
                  TUNING_LOG.replace("fine_tried_mhz = 769.672", "fine_tried_mhz = 790.365"),
                  TUNING_LOG.replace("band_chosen = 2\n", ""),
                  TUNING_LOG.replace("fine_reused_mhz = 829.1\n", ""),
                  TUNING_LOG.replace("fine_tried_mhz = 769.672", "fine_tried_mhz = 869.672")]
        for log in broken:
            with self.assertRaises(decks.SimulationError):
                decks.tuned_codes(log, 5, 10, 800e6)


class InjectionPath(unittest.TestCase):
    def ramp(self, rising):
        time = numpy.linspace(0, 4e-9, 4001)
        start, end = (1.0e-9, 1.1e-9) if rising else (2.0e-9, 2.05e-9)
        value = numpy.clip((time - start) / (end - start), 0, 1) * 1.8
        return time, (value if rising else 1.8 - value)

    def test_edge_before(self):
        time, value = self.ramp(True)
        moment, slope, swing = spectra.edge_before(time, value, 3e-9, 3e-9)
        self.assertAlmostEqual(moment / 1.05e-9, 1.0, places=6)
        self.assertAlmostEqual(slope / 18e9, 1.0, places=6)
        self.assertAlmostEqual(swing, 1.8, places=9)
        time, value = self.ramp(False)
        moment, slope, _ = spectra.edge_before(time, value, 3e-9, 3e-9)
        self.assertAlmostEqual(moment / 2.025e-9, 1.0, places=6)
        self.assertAlmostEqual(slope / -36e9, 1.0, places=6)

    def test_edge_before_picks_the_last(self):
        time = numpy.linspace(0, 4e-9, 4001)
        value = 0.9 + 0.9 * numpy.sin(2 * math.pi * 1e9 * time)
        moment, _, _ = spectra.edge_before(time, value, 2.7e-9, 2e-9)
        self.assertAlmostEqual(moment / 2.5e-9, 1.0, places=5)

    def test_flat_or_late_net_fails(self):
        time = numpy.linspace(0, 4e-9, 4001)
        with self.assertRaises(spectra.AnalysisError):
            spectra.edge_before(time, numpy.full(len(time), 0.9), 3e-9, 3e-9)
        time, value = self.ramp(True)
        with self.assertRaises(spectra.AnalysisError):
            spectra.edge_before(time, value, 0.9e-9, 0.8e-9)

    def test_edge_timing(self):
        variance, coefficient = spectra.edge_timing(1.6e-23, 1e-17, 80e-6, 25e-12)
        self.assertAlmostEqual(math.sqrt(variance) * 1e12, 0.17678, places=4)
        self.assertAlmostEqual(coefficient / (1e-17 * 25e-12 ** 2 / 80e-6 ** 2), 1.0, places=9)
        self.assertEqual(spectra.edge_timing(1.6e-23, 1e-17, -80e-6, 25e-12)[0], variance)
        double, _ = spectra.edge_timing(1.6e-23, 1e-17, 40e-6, 25e-12)
        self.assertAlmostEqual(double / variance, 4.0, places=9)
        for arguments in ((1.6e-23, 1e-17, 0.0, 25e-12), (float("nan"), 1e-17, 80e-6, 25e-12),
                          (1.6e-23, 1e-17, 80e-6, float("inf")), (-1e-23, 1e-17, 80e-6, 25e-12)):
            with self.assertRaises(spectra.AnalysisError):
                spectra.edge_timing(*arguments)

    def test_flicker_timing(self):
        density = spectra.flicker_timing(numpy.array([1e4, 1e5]), 1e-30, CARRIER)
        self.assertAlmostEqual(density[0] / ((2 * math.pi * CARRIER) ** 2 * 1e-34), 1.0, places=9)
        self.assertAlmostEqual(density[0] / density[1], 10.0, places=9)

    def worst(self, first, second, slope=18e9):
        frequency = numpy.logspace(3, 8, 11)
        points, results = [], []
        for pulse, white in (("inj1", first), ("inj2", second)):
            for chain in ("lead", "trail"):
                points.append({"net": pulse, "chains": {(pulse, chain)}, "swing": 1.8, "slope": slope})
                level = white * (2 if chain == "trail" else 1)
                results.append({"current": 100e-6, "frequency": frequency, "density": numpy.full(11, level)})
        return noise_budget.injection_timing(points, {"edges": results})

    def test_worst_pulse_and_edge_in_either_order(self):
        # 0.05 ns window, 100 uA: variance = white * 5e-11 / 2e-8
        for first, second in ((1e-23, 3e-23), (3e-23, 1e-23)):
            variance, flicker, chains = self.worst(first, second)
            self.assertAlmostEqual(variance / (6e-23 * 5e-11 / 2e-8), 1.0, places=3)
            self.assertEqual(len(chains), 4)

    def test_current_against_the_edge_fails(self):
        with self.assertRaises(spectra.AnalysisError):
            self.worst(1e-23, 3e-23, slope=-18e9)
        with self.assertRaises(spectra.AnalysisError):
            self.worst(1e-23, 3e-23, slope=0.0)


class NoiseDecks(unittest.TestCase):
    def ports(self):
        ports = {}
        for name in os.listdir(os.path.join(ROOT, "circuits")):
            ports.update(decks.read_subcircuits(os.path.join(ROOT, "circuits", name)))
        return ports

    def assert_each_spectrum_read_alone(self, text, analyses):
        control = text[text.index(".control"):].splitlines()
        noise = [index for index, line in enumerate(control) if line.startswith("noise ")]
        self.assertEqual(len(noise), analyses)
        for index in noise:
            self.assertRegex(control[index + 1], r"^wrdata \S+ noise1\.onoise_spectrum$")
            self.assertIn("destroy all", control[index + 2:index + 6])
            following = control[index + 1:]
            self.assertNotIn("noise", [line.split()[0] for line in following[:following.index("destroy all")]])

    def test_node_noise_deck(self):
        codes = {"band": 2, "fine": 387, "band_bits": 5, "fine_bits": 10}
        points = [{node: 0.1 * (index + 1) for node in decks.FORCED_NODES} for index in range(3)]
        text = decks.noise_deck("header.spice", "cells.spice", os.path.join(ROOT, "circuits", "isovane.spice"),
                                self.ports(), 1.71, codes, points, decks.NOISE_SWEEPS)
        self.assert_each_spectrum_read_alone(text, 2 + len(points))
        self.assertIn("alter vhold_s1p dc = 0.300000", text)

    def test_injection_deck(self):
        codes = {"band": 2, "fine": 387, "band_bits": 5, "fine_bits": 10}
        held = ["ref_in"] + decks.path_nets() + decks.RING_NODES + ["vring"]
        points = [{"net": net, "bias": {name: 0.5 for name in held}} for net in ("inj1", "xrxb.amp", "s2p")]
        top = os.path.join(ROOT, "circuits", "isovane.spice")
        text = decks.injection_noise_deck("header.spice", "cells.spice", top, self.ports(), 1.71, codes, 100e6, points,
                                          (1e3, 1e8, 1))
        self.assert_each_spectrum_read_alone(text, len(points))
        self.assertNotIn("\nop\n", text)
        self.assertIn("keepopinfo", text)
        control = text[text.index(".control"):].splitlines()
        for index, point in enumerate(points):
            number = held.index(point["net"])
            reading = control.index(f'echo "edge_current_{index} = $&held"')
            self.assertEqual(control[reading - 2:reading], ["setplot op1", f"let held = i(vprobe{number})"])
            self.assertEqual(control[reading + 1], "destroy all")


class SimulatorOutput(unittest.TestCase):
    def test_good_table(self):
        scale, values = decks.read_table(os.path.join(CASES, "noise_table_good.txt"), 1)
        self.assertEqual(len(scale), 4)
        self.assertAlmostEqual(values[2, 0], 1.7e-22)

    def test_garbled_table_fails(self):
        with self.assertRaises(decks.SimulationError):
            decks.read_table(os.path.join(CASES, "noise_table_garbled.txt"), 1)

    def test_short_row_fails(self):
        with self.assertRaises(decks.SimulationError):
            decks.read_table(os.path.join(CASES, "noise_table_good.txt"), 2)

    def test_missing_table_fails(self):
        with self.assertRaises(decks.SimulationError):
            decks.read_table(os.path.join(CASES, "no_such_table.txt"), 1)

    def test_missing_netlist_fails(self):
        with self.assertRaises(decks.SimulationError):
            decks.read_subcircuits(os.path.join(CASES, "no_such_netlist.spice"))

    def test_unknown_port_fails(self):
        ports = {"bias": ["vdd", "vss", "sleep", "vbn", "trim"]}
        with self.assertRaises(decks.SimulationError):
            decks.instance("xbias", "bias", ports, {"vdd": "vdd", "vss": "0", "sleep": "sleep", "vbn": "vbn"})

    def test_failed_simulation_fails(self):
        self.assertIsNotNone(shutil.which("ngspice"), "ngspice is not installed")
        folder = tempfile.mkdtemp()
        try:
            with self.assertRaises(decks.SimulationError):
                decks.run_ngspice(folder, "broken", "broken deck\nr1 a 0 1k\n.control\nset num_threads=1\n"
                                                    "tran 1n 10n\nwrdata out.txt v(nowhere)\n.endc\n.end\n")
        finally:
            shutil.rmtree(folder)

    def test_script_without_environment_fails(self):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        folder = tempfile.mkdtemp()
        try:
            result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "noise_budget.py"), "--corner", "ss",
                                     "--out", folder], env=environment, capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("jitter_ps", result.stdout)
            environment["SIGNOFF_HEADER"] = os.path.join(CASES, "no_such_header.spice")
            environment["SIGNOFF_NETLIST"] = os.path.join(CASES, "no_such_netlist.spice")
            result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "noise_budget.py"), "--corner", "ss",
                                     "--out", folder], env=environment, capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("jitter_ps", result.stdout)
        finally:
            shutil.rmtree(folder)


if __name__ == "__main__":
    unittest.main()
