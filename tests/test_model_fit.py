#!/usr/bin/env python3
# Model fit tests
import math
import os
import sys
import unittest

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import bench  # noqa: E402
import fit  # noqa: E402
import netlist  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


def read(name):
    with open(case(name)) as handle:
        return handle.read()


def single_pole(a0, gbw, frequency):
    return a0 / numpy.abs(1 + 1j * frequency * a0 / gbw)


def class_ab(iq, source, sink, v0, gates):
    offsets = gates - v0
    return iq * (numpy.exp(offsets / source) - numpy.exp(-offsets / sink))


class Values(unittest.TestCase):
    def test_known_lines(self):
        found = fit.values(read("model_values.txt"), ["cf_f", "supply_a", "cin_total_f"])
        self.assertEqual(found, {"cf_f": 1.00471e-12, "supply_a": 0.000936666, "cin_total_f": 1.78059e-12})

    def test_missing_name_fails(self):
        with self.assertRaises(fit.FitError):
            fit.values(read("model_values.txt"), ["cf_f", "cd_f"])

    def test_garbled_value_fails(self):
        with self.assertRaises(fit.FitError):
            fit.values(read("model_values_garbled.txt"), ["cf_f", "supply_a"])

    def test_printed_twice_fails(self):
        with self.assertRaises(fit.FitError):
            fit.values("cf_f = 1e-12\ncf_f = 2e-12\n", ["cf_f"])

    def test_table_garbled_and_missing_fail(self):
        with self.assertRaises(fit.FitError):
            fit.table(case("model_table_garbled.txt"), 2)
        with self.assertRaises(fit.FitError):
            fit.table(case("model_no_such_file.txt"), 2)


class Amplifier(unittest.TestCase):
    def test_known_single_pole(self):
        frequency = numpy.logspace(1, 9, 161)
        a0, unity = fit.amplifier(frequency, single_pole(1e4, 50e6, frequency))
        self.assertAlmostEqual(a0 / 1e4, 1, delta=0.01)
        self.assertAlmostEqual(unity / 50e6, 1, delta=0.02)

    def test_two_amplifiers_keep_their_order(self):
        frequency = numpy.logspace(1, 9, 161)
        slow = fit.amplifier(frequency, single_pole(3e4, 20e6, frequency))
        fast = fit.amplifier(frequency, single_pole(1e3, 80e6, frequency))
        self.assertLess(slow[1], fast[1])
        self.assertGreater(slow[0], fast[0])

    def test_no_unity_crossing_fails(self):
        frequency = numpy.logspace(1, 5, 41)
        with self.assertRaises(fit.FitError):
            fit.amplifier(frequency, single_pole(1e4, 50e6, frequency))


class ClassAB(unittest.TestCase):
    gates = 0.8 + numpy.linspace(-0.07, 0.05, 13)

    def test_known_unequal_slopes(self):
        currents = class_ab(3e-9, 0.029, 0.053, 0.8, self.gates)
        iq, source, sink, v0 = fit.class_ab_law(currents, self.gates)
        self.assertAlmostEqual(iq / 3e-9, 1, delta=0.03)
        self.assertAlmostEqual(source / 0.029, 1, delta=0.03)
        self.assertAlmostEqual(sink / 0.053, 1, delta=0.03)
        self.assertAlmostEqual(v0, 0.8, delta=1e-3)

    def test_slopes_in_the_other_order(self):
        currents = class_ab(3e-9, 0.053, 0.029, 0.8, self.gates)
        iq, source, sink, v0 = fit.class_ab_law(currents, self.gates)
        self.assertAlmostEqual(source / 0.053, 1, delta=0.03)
        self.assertAlmostEqual(sink / 0.029, 1, delta=0.03)

    def test_equal_slopes_are_the_sinh_law(self):
        currents = 2 * 4e-9 * numpy.sinh((self.gates - 0.8) / 0.034)
        iq, source, sink, v0 = fit.class_ab_law(currents, self.gates)
        self.assertAlmostEqual(iq / 4e-9, 1, delta=0.03)
        self.assertAlmostEqual(source / 0.034, 1, delta=0.03)
        self.assertAlmostEqual(sink / 0.034, 1, delta=0.03)

    def test_swapped_sign_fails(self):
        currents = class_ab(3e-9, 0.029, 0.053, 0.8, self.gates)
        with self.assertRaises(fit.FitError):
            fit.class_ab_law(-currents, self.gates)

    def test_one_sign_only_fails(self):
        currents = class_ab(3e-9, 0.029, 0.053, 0.8, self.gates)
        with self.assertRaises(fit.FitError):
            fit.class_ab_law(currents[currents > 0], self.gates[currents > 0])


class Ramp(unittest.TestCase):
    def test_reset_current_from_the_ramp(self):
        time = numpy.linspace(0, 12e-3, 2401)
        vint = 1.65 - 2e-3 * (time / 1e-3)
        gate = 0.8 + 0.01 * (time / 1e-3)
        currents, gates = fit.ramp_points(time, vint, gate, 1e-12, (4e-3, 10e-9, 12e-3, -10e-9), count=5)
        sensor = 10e-9 - (numpy.linspace(4.4e-3, 11.6e-3, 5) - 4e-3) * 20e-9 / 8e-3
        expected = -(sensor + 1e-12 * -2.0)
        self.assertTrue(numpy.allclose(currents, expected, rtol=0, atol=1e-12))
        self.assertAlmostEqual(gates[0], 0.844, delta=1e-6)

    def test_short_waveform_fails(self):
        time = numpy.linspace(0, 5e-3, 101)
        with self.assertRaises(fit.FitError):
            fit.ramp_points(time, time, time, 1e-12, (4e-3, 10e-9, 12e-3, -10e-9))


class Passives(unittest.TestCase):
    def test_capacitance_and_resistance(self):
        self.assertAlmostEqual(fit.capacitance(1e5, -2 * math.pi * 1e5 * 1e-12), 1e-12, delta=1e-16)
        self.assertAlmostEqual(fit.resistance(-1e-5), 1e5, delta=1e-6)
        with self.assertRaises(fit.FitError):
            fit.resistance(0.0)

    def test_trim_law(self):
        r0, step = fit.trim_law(range(8), [84e3 + 4e3 * code for code in range(8)])
        self.assertAlmostEqual(r0, 84e3, delta=1)
        self.assertAlmostEqual(step, 4e3, delta=1)

    def test_trim_law_with_swapped_bits_fails(self):
        swapped = [84e3 + 4e3 * int(f"{code:03b}"[::-1], 2) for code in range(8)]
        with self.assertRaises(fit.FitError):
            fit.trim_law(range(8), swapped)


class Settling(unittest.TestCase):
    time = numpy.linspace(0, 6e-3, 6001)

    def test_last_exit_counts(self):
        error = numpy.where(self.time < 0.5e-3, -1.0, 0.0) + numpy.where(
            (self.time > 1.0e-3) & (self.time < 2.1e-3), 0.6, 0.0)
        self.assertAlmostEqual(fit.settle_time(self.time, error, 1e-4), 2.0e-3, delta=2e-6)

    def test_never_leaves(self):
        self.assertEqual(fit.settle_time(self.time, 0.1 * numpy.ones_like(self.time), 1e-4), 0.0)

    def test_unsettled_end_fails(self):
        with self.assertRaises(fit.FitError):
            fit.settle_time(self.time, numpy.where(self.time > 5e-3, 0.3, 0.0), 1e-4)

    def test_gain_error_either_order(self):
        self.assertAlmostEqual(fit.gain_error_db(1.0593, 1.0), 0.5, delta=0.01)
        self.assertAlmostEqual(fit.gain_error_db(1.0, 1.0593), 0.5, delta=0.01)
        with self.assertRaises(fit.FitError):
            fit.gain_error_db(-1.0, 1.0)


def logistic(x, width):
    return 0.5 * (1 + numpy.tanh(0.5 * x / width))


class BoostSweep:
    supply = 3.0
    volts = numpy.linspace(0, 3.0, 301)

    def sweep(self, low, high, leak=0.3e-9):
        filter_current = leak * numpy.tanh((self.volts - 1.5) / 0.3)
        return (filter_current + high * logistic(self.volts - 2.4, 0.04)
                - low * logistic(0.6 - self.volts, 0.05))


class Joined(unittest.TestCase):
    def test_two_halves_make_one_rising_sweep(self):
        falling = numpy.array([[1.5, 0.0], [1.0, -1.0], [0.5, -2.0]])
        rising = numpy.array([[1.5, 0.0], [2.0, 3.0], [2.5, 5.0]])
        joined = fit.joined(falling, rising)
        self.assertEqual(joined[:, 0].tolist(), [0.5, 1.0, 1.5, 2.0, 2.5])
        self.assertEqual(joined[:, 1].tolist(), [-2.0, -1.0, 0.0, 3.0, 5.0])

    def test_different_starts_or_columns_fail(self):
        with self.assertRaises(fit.FitError):
            fit.joined(numpy.array([[1.5, 0.0], [1.0, 1.0]]), numpy.array([[1.6, 0.0], [2.0, 1.0]]))
        with self.assertRaises(fit.FitError):
            fit.joined(numpy.array([[1.5, 0.0, 1.0]]), numpy.array([[1.5, 0.0], [2.0, 1.0]]))


class Boost(BoostSweep, unittest.TestCase):
    def test_known_boosts(self):
        low, high = fit.boost(self.volts, self.sweep(10e-9, 12e-9), self.supply)
        self.assertAlmostEqual(low[0], 10e-9, delta=0.2e-9)
        self.assertAlmostEqual(high[0], 12e-9, delta=0.2e-9)
        self.assertAlmostEqual(low[1], 0.2, delta=0.003)
        self.assertAlmostEqual(high[1], 0.8, delta=0.003)
        self.assertAlmostEqual(low[2], 0.05, delta=0.005)
        self.assertAlmostEqual(high[2], 0.04, delta=0.004)

    def test_unequal_boosts_keep_their_side(self):
        for small, large in ((5e-9, 15e-9), (15e-9, 5e-9)):
            low, high = fit.boost(self.volts, self.sweep(small, large), self.supply)
            self.assertAlmostEqual(low[0], small, delta=0.3e-9)
            self.assertAlmostEqual(high[0], large, delta=0.3e-9)

    def test_swapped_sign_fails(self):
        with self.assertRaises(fit.FitError):
            fit.boost(self.volts, -self.sweep(10e-9, 12e-9), self.supply)

    def test_short_or_falling_sweep_fails(self):
        with self.assertRaises(fit.FitError):
            fit.boost(self.volts[:10], self.sweep(10e-9, 12e-9)[:10], self.supply)
        with self.assertRaises(fit.FitError):
            fit.boost(self.volts[::-1], self.sweep(10e-9, 12e-9)[::-1], self.supply)


class Precharge(BoostSweep, unittest.TestCase):
    def test_known_precharge_both_directions(self):
        centred = self.sweep(10e-9, 12e-9)
        up = centred + 400e-9 * logistic(self.volts - 2.4, 0.04)
        down = centred - 250e-9 * logistic(0.6 - self.volts, 0.05)
        self.assertAlmostEqual(fit.precharge(self.volts, centred, up, self.supply, upward=True),
                               400e-9, delta=4e-9)
        self.assertAlmostEqual(fit.precharge(self.volts, centred, down, self.supply, upward=False),
                               250e-9, delta=3e-9)

    def test_wrong_direction_fails(self):
        centred = self.sweep(10e-9, 12e-9)
        down = centred - 400e-9 * logistic(self.volts - 2.4, 0.04)
        with self.assertRaises(fit.FitError):
            fit.precharge(self.volts, centred, down, self.supply, upward=True)

    def test_flowing_inside_the_window_fails(self):
        centred = self.sweep(10e-9, 12e-9)
        with self.assertRaises(fit.FitError):
            fit.precharge(self.volts, centred, centred + 400e-9, self.supply, upward=True)


class BandEdges(unittest.TestCase):
    frequency = numpy.logspace(1, 8, 141)

    def response(self, low, high):
        s = 2j * math.pi * self.frequency
        return 1e6 * numpy.abs(s / (2 * math.pi * low) / (1 + s / (2 * math.pi * low)) / (1 + s / (2 * math.pi * high)))

    def test_known_band(self):
        middle, low, high = fit.band_edges(self.frequency, self.response(1e3, 2e6))
        self.assertAlmostEqual(middle / 1e6, 1, delta=0.01)
        self.assertAlmostEqual(low / 1e3, 1, delta=0.02)
        self.assertAlmostEqual(high / 2e6, 1, delta=0.02)

    def test_edges_keep_their_side(self):
        middle, low, high = fit.band_edges(self.frequency, self.response(2e3, 1.2e6))
        self.assertLess(low, 1e5)
        self.assertGreater(high, 1e5)
        self.assertAlmostEqual(low / 2e3, 1, delta=0.02)

    def test_no_lower_edge_fails(self):
        flat = 1e6 / numpy.abs(1 + 2j * math.pi * self.frequency / (2 * math.pi * 2e6))
        with self.assertRaises(fit.FitError):
            fit.band_edges(self.frequency, flat)


class Netlist(unittest.TestCase):
    def test_schematic_and_extraction_name_nets_alike(self):
        for name in ("model_core_hierarchical.spice", "model_core_flat.spice"):
            devices = netlist.flatten(read(name), "intcore")
            self.assertEqual(len(netlist.between(devices, "SENSE", "xreset_tap", "rppd")), 1, name)
            self.assertEqual(len(netlist.between(devices, "xreset_gn", "VCM", "cap_cmim")), 1, name)
            self.assertEqual(len(netlist.between(devices, "IN", "VINT", "cap_cmim")), 1, name)

    def test_both_orders_and_wiring_capacitance(self):
        devices = netlist.flatten(read("model_core_flat.spice"), "intcore")
        self.assertEqual(len(netlist.between(devices, "xreset_tap", "xreset_gaten", "cap_cmim")), 2)
        self.assertEqual(len(netlist.between(devices, "IN", "VINT", "C")), 1)

    def test_passive_deck_holds_every_group(self):
        text, names = bench.passive_deck(netlist.flatten(read("model_core_flat.spice"), "intcore"))
        self.assertIn("ccf_Cw1 cf 0 2.1e-15", text)
        self.assertEqual(sorted(names), ["cf_f", "cg_f", "cz_f", "rbot_ohm", "rg_ohm", "rtop_ohm"])

    def test_missing_group_fails(self):
        devices = [device for device in netlist.flatten(read("model_core_flat.spice"), "intcore")
                   if device[0] != "X6"]
        with self.assertRaises(fit.FitError):
            bench.passive_deck(devices)

    def test_port_mismatch_fails(self):
        with self.assertRaises(netlist.NetlistError):
            netlist.flatten(read("model_core_broken.spice"), "intcore")


if __name__ == "__main__":
    unittest.main(verbosity=2)
