#!/usr/bin/env python3
import argparse
import math
import os
import sys

import numpy

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from noise import decks, spectra  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
REFERENCE_HZ = 100e6
CORNERS = {"tt": (1.8, 27.0), "ss": (1.71, 125.0), "ff": (1.89, -40.0)}

# the reference source, an assumption of the architecture's budget
REFERENCE_AT_10K_DBC = -150.0
REFERENCE_FLOOR_DBC = -160.0

ISF_KICKS = 20
ISF_NULLS = 2
ISF_CHARGE = 4e-15
ISF_SPACING = 3
STEP_CURRENT = 20e-6
CYCLE_POINTS = 12

# the locked run pulls in for three reference cycles, then takes kicks of up to 0.1 rad two cycles apart
LOCK_CYCLES = 3
LOCKED_KICK_RAD = 0.1


def fail(message):
    print(f"noise_budget: {message}", file=sys.stderr)
    sys.exit(1)


def arguments():
    parser = argparse.ArgumentParser(description="Phase-noise and jitter estimate of the locked ring.")
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS))
    parser.add_argument("--out", required=True)
    parser.add_argument("--ratio", type=int, default=8, choices=[6, 7, 8])
    parser.add_argument("--band", type=int)
    parser.add_argument("--fine", type=int)
    parser.add_argument("--kicks", type=int, default=ISF_KICKS)
    parser.add_argument("--blocks", default="schematic", choices=["schematic", "extracted"],
                        help="what $SIGNOFF_NETLIST holds, for the labels")
    options = parser.parse_args()
    if not 20 <= options.kicks <= 50:
        parser.error("--kicks must lie between 20 and 50")
    if (options.band is None) != (options.fine is None):
        parser.error("--band and --fine go together")
    return options


def environment(corner):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        fail("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's model section and the blocks' netlist")
    for path in (header, netlist):
        if not os.path.isfile(path):
            fail(f"{path} is missing")
    vdd, temperature = CORNERS[corner]
    vdd = float(os.environ.get("SIGNOFF_VDD", vdd))
    temperature = float(os.environ.get("SIGNOFF_TEMP", temperature))
    if os.environ.get("SIGNOFF_CORNER", corner) != corner:
        fail(f"--corner {corner} differs from SIGNOFF_CORNER {os.environ['SIGNOFF_CORNER']}")
    return header, netlist, vdd, temperature


def waveform_analysis(run, period_guess):
    """rising crossings of s1p with the grid before the first kick, and every other crossing of the six ring nodes"""
    time_axis = run["time"]
    settled = (time_axis > run["settle"] - 5 * period_guess) & (time_axis < run["kicks"][0][0])
    crossings = []
    for index in range(len(decks.RING_NODES)):
        node = run["waves"][:, index]
        level = 0.5 * (node[settled].max() + node[settled].min())
        for rising in (True, False):
            crossings.append(spectra.crossings(time_axis, node, level, rising=rising))
    edges = crossings[0]
    reference = edges[(edges > run["settle"] - 5 * period_guess) & (edges < run["kicks"][0][0] - 0.1 * period_guess)]
    period, start = spectra.fit_grid(reference)
    return edges, crossings[1:], period, start, reference


def supply_gain(edges, run, period):
    """frequency change per ampere of the ring's supply current, from the step at the end of the run"""
    before = edges[(edges > run["step_time"] - 3 * period) & (edges < run["step_time"])]
    after = edges[edges > run["step_time"] + 4.5 * period]
    if len(before) < 3 or len(after) < 4:
        raise spectra.AnalysisError("too few edges around the supply current step")
    period_before = numpy.mean(numpy.diff(before))
    period_after, _ = spectra.fit_grid(after)
    return (1 / period_after - 1 / period_before) / run["step_current"]


def cycle_points(run, reference, period):
    last = reference[-2]
    phases = numpy.arange(CYCLE_POINTS) / CYCLE_POINTS
    points = []
    for phase in phases:
        moment = last + phase * period
        points.append({name: float(numpy.interp(moment, run["time"], run["waves"][:, index]))
                       for index, name in enumerate(decks.WAVE_NODES)})
    return phases, points


def injection_points(locked, kick_time, ring_period):
    """the edges of each pulse's path in the last locked reference cycle before the first kick, each with the
    voltages of every held net at its crossing"""
    time_axis = locked["time"]
    held = ["ref_in"] + decks.path_nets() + decks.RING_NODES + ["vring"]
    window = 1 / REFERENCE_HZ
    points = []

    def add(net, event, pulse, chains):
        moment, slope, swing = spectra.edge_before(time_axis, locked[net], event, window)
        for point in points:
            if point["net"] == net and abs(point["moment"] - moment) < 1e-12:
                point["chains"] |= chains
                return
        bias = {name: float(numpy.interp(moment, time_axis, locked[name])) for name in held}
        points.append({"net": net, "moment": moment, "slope": slope, "swing": swing, "pulse": pulse,
                       "chains": set(chains), "bias": bias})

    for pulse, path in decks.PULSE_PATHS.items():
        level = 0.5 * (locked[pulse].max() + locked[pulse].min())
        rising = spectra.crossings(time_axis, locked[pulse], level, rising=True)
        falling = spectra.crossings(time_axis, locked[pulse], level, rising=False)
        rising = rising[rising < kick_time]
        if len(rising) < 3:
            raise spectra.AnalysisError(f"the locked run has too few {pulse} pulses before its first kick")
        lead = rising[-1]
        later = falling[falling > lead]
        if len(later) == 0 or later[0] - lead > 0.5 * window:
            raise spectra.AnalysisError(f"the {pulse} pulse before the first kick does not end")
        trail = later[0]
        for net in decks.SHARED_PATH + path["front"]:
            add(net, lead, pulse, {(pulse, "lead"), (pulse, "trail")})
        for net in path["lead"]:
            add(net, lead, pulse, {(pulse, "lead")})
        for net in path["trail"]:
            add(net, trail, pulse, {(pulse, "trail")})
        for net in path["switch"]:
            add(net, trail + ring_period / 4, pulse, {(pulse, "lead"), (pulse, "trail")})
    return points


def injection_timing(points, noise):
    """white variance (s^2) an edge and flicker coefficient (s^2) of the worst of the four chains, each a pulse's
    leading or trailing edge with the path before it"""
    chains = {}
    for point, result in zip(points, noise["edges"]):
        white, flicker = spectra.white_flicker_fit(result["frequency"], result["density"])
        if not result["current"] * point["slope"] > 0:
            raise spectra.AnalysisError(f"the held current of {point['net']} ({result['current'] * 1e6:.1f} uA) does "
                                        f"not charge it the way it moves ({point['slope'] * 1e-9:.2f} V/ns)")
        point["window"] = 0.5 * point["swing"] / abs(point["slope"])
        point["current"] = result["current"]
        point["white"], point["flicker"] = white, flicker
        point["variance"], point["coefficient"] = spectra.edge_timing(white, flicker, result["current"],
                                                                      point["window"])
        for chain in point["chains"]:
            total = chains.setdefault(chain, [0.0, 0.0])
            total[0] += point["variance"]
            total[1] += point["coefficient"]
    if not chains:
        raise spectra.AnalysisError("the injection path has no edges")
    return max(value[0] for value in chains.values()), max(value[1] for value in chains.values()), chains


def main():
    options = arguments()
    header, netlist, vdd, temperature = environment(options.corner)
    folder = os.path.abspath(options.out)
    os.makedirs(folder, exist_ok=True)
    top = os.path.join(ROOT, "circuits", "isovane.spice")
    carrier = options.ratio * REFERENCE_HZ
    period_guess = 1 / carrier
    cpu = {}
    try:
        ports = decks.read_subcircuits(netlist)

        # codes for the carrier
        band_bits, fine_bits = decks.code_widths(ports)
        if options.band is not None and options.fine is not None:
            codes = {"band": options.band, "fine": options.fine, "band_bits": band_bits, "fine_bits": fine_bits}
        else:
            codes = decks.tune(folder, header, netlist, top, ports, vdd, carrier)
            cpu["tune"] = codes["cpu"]

        # impulse sensitivity and the supply's frequency gain, one transient
        run = decks.isf_run(folder, header, netlist, top, ports, vdd, codes, period_guess, kicks=options.kicks,
                            nulls=ISF_NULLS, spacing=ISF_SPACING, charge=ISF_CHARGE, step_current=STEP_CURRENT)
        cpu["isf"] = run["cpu"]
        edges, others, period, start, reference = waveform_analysis(run, period_guess)
        if abs(period * carrier - 1) > 0.03:
            raise spectra.AnalysisError(f"the ring runs at {1e-6 / period:.1f} MHz, over 3% from the carrier")
        phases, isf, nulls = spectra.isf_from_kicks(edges, run["kicks"], run["charge"], period, start, others=others)
        isf_rms = math.sqrt(spectra.cycle_mean(phases, isf ** 2))
        null_rms = math.sqrt(numpy.mean(nulls ** 2)) if len(nulls) else 0.0
        if null_rms > 0.1 * isf_rms:
            raise spectra.AnalysisError(f"kicks without charge moved the phase by {null_rms / isf_rms:.2f} of the "
                                        f"rms sensitivity")
        gain = supply_gain(edges, run, period)
        if gain <= 0:
            raise spectra.AnalysisError("more supply current did not raise the ring's frequency")

        # node and supply noise at points of the cycle
        point_phases, points = cycle_points(run, reference, period)
        noise = decks.noise_run(folder, header, netlist, top, ports, vdd, codes, points, temperature)
        cpu["noise"] = noise["cpu"]
        fits = [spectra.white_flicker_fit(noise["frequency"], density) for density in noise["node"]]
        white = numpy.array([fit[0] for fit in fits])
        flicker = numpy.array([fit[1] for fit in fits])

        # injection strength, from a short locked run
        # The pulses come about 6 ns after the reference's rising edge, so each kick lands 7.2 ns after it, once the
        # pulse has ended. Three kicks a third of a ring period apart in phase: the ISF is large over less than half
        # the cycle, so two kicks a quarter apart could both land where it is small.
        first = 2e-9
        kick_times = [first + (LOCK_CYCLES + 2 * index) / REFERENCE_HZ + 7.2e-9 + index * period / 3
                      for index in range(3)]
        locked = decks.locked_run(folder, header, netlist, top, ports, vdd, codes, REFERENCE_HZ,
                                  LOCKED_KICK_RAD / numpy.max(numpy.abs(isf)), kick_times,
                                  first + (LOCK_CYCLES + 6) / REFERENCE_HZ + 7e-9, ratio=options.ratio)
        cpu["locked"] = locked["cpu"]
        locked_level = 0.5 * (locked["s1p"].max() + locked["s1p"].min())
        locked_edges = spectra.crossings(locked["time"], locked["s1p"], locked_level)
        pulses = spectra.crossings(locked["time"], locked["inj1"], vdd / 2)
        beta, kicked, misfit = spectra.injection_correction(locked_edges, pulses, 1 / carrier, kick_times, 1e-12)

        # injection path noise at its edges in the last locked cycle before the kicks
        edge_points = injection_points(locked, kick_times[0], 1 / carrier)
        edge_noise = decks.injection_noise_run(folder, header, netlist, top, ports, vdd, codes, REFERENCE_HZ,
                                               edge_points)
        cpu["edges"] = edge_noise["cpu"]
        path_variance, path_flicker, path_chains = injection_timing(edge_points, edge_noise)
    except (decks.SimulationError, spectra.AnalysisError) as error:
        fail(str(error))

    offsets = spectra.offset_grid()
    ring_white, ring_flicker, effective_white, effective_flicker = spectra.free_running(
        offsets, point_phases, white, flicker, phases, isf, len(decks.RING_NODES))
    dac_density = numpy.exp(numpy.interp(numpy.log(offsets), numpy.log(noise["dac_frequency"]),
                                         numpy.log(noise["dac"])))
    rail = spectra.rail_noise(offsets, dac_density, gain)
    high_pass = spectra.ring_transfer(offsets, beta, REFERENCE_HZ)
    low_pass = spectra.injection_transfer(offsets, beta, REFERENCE_HZ)
    sources = {
        "ring_thermal": ring_white * high_pass,
        "ring_flicker": ring_flicker * high_pass,
        "ring_supply": rail * high_pass,
        "injection_path": (spectra.white_timing(offsets, math.sqrt(path_variance), carrier, REFERENCE_HZ)
                           + spectra.flicker_timing(offsets, path_flicker, carrier)) * low_pass,
        "reference": options.ratio ** 2 * spectra.reference_noise(offsets, REFERENCE_AT_10K_DBC,
                                                                   REFERENCE_FLOOR_DBC) * low_pass,
    }
    total = sum(sources.values())
    shares = {name: spectra.jitter_seconds(offsets, density, carrier) for name, density in sources.items()}
    jitter = spectra.jitter_seconds(offsets, total, carrier)
    free_total = ring_white + ring_flicker + rail

    table = os.path.join(folder, "phase_noise.csv")
    with open(table, "w") as handle:
        names = list(sources)
        handle.write(f"# noise budget at {options.corner}, {carrier / 1e6:.0f} MHz, {options.blocks} blocks, "
                     f"run in {os.path.relpath(folder, ROOT)}\n")
        handle.write("offset_hz," + ",".join(names) + ",total,free_running\n")
        for index, offset in enumerate(offsets):
            values = [sources[name][index] for name in names] + [total[index], free_total[index]]
            handle.write(f"{offset:.6e}," + ",".join(f"{10 * math.log10(value / 2):.2f}" for value in values) + "\n")

    edge_table = os.path.join(folder, "injection_edges.csv")
    with open(edge_table, "w") as handle:
        handle.write("net,pulse,time_ns,slope_v_per_ns,swing_v,window_ps,current_ua,white_a2_per_hz,flicker_a2,"
                     "white_ps\n")
        for point in edge_points:
            handle.write(f"{point['net']},{point['pulse']},{point['moment'] * 1e9:.4f},{point['slope'] * 1e-9:.4f},"
                         f"{point['swing']:.4f},{point['window'] * 1e12:.2f},{point['current'] * 1e6:.3f},"
                         f"{point['white']:.4e},{point['flicker']:.4e},{math.sqrt(point['variance']) * 1e12:.5f}\n")

    print("Estimate: ngspice has no periodic noise analysis and its devices are silent in transient, so this")
    print("jitter comes from the ring's impulse sensitivity (charge kicks in one transient), device noise from")
    print(".noise at points of the cycle, the injection's correction from a short locked run, the injection path")
    print("from .noise at its edges in that run, and the assumed reference "
          f"({REFERENCE_AT_10K_DBC:.0f} dBc/Hz at 10 kHz, {REFERENCE_FLOOR_DBC:.0f} dBc/Hz floor).")
    print(f"{options.blocks.capitalize()} blocks at corner {options.corner}; rms over 10 kHz to 50 MHz at "
          f"{carrier / 1e6:.0f} MHz.")
    figures = {
        "band": codes["band"], "fine": codes["fine"], "ring_mhz": 1e-6 / period,
        "isf_rms_rad_per_fc": isf_rms * 1e-15, "isf_dc_rad_per_fc": spectra.cycle_mean(phases, isf) * 1e-15,
        "isf_null_rad_per_fc": null_rms * 1e-15, "supply_gain_mhz_per_ma": gain * 1e-9,
        "injection_correction": beta, "injection_corner_mhz": spectra.corner_frequency(beta, REFERENCE_HZ) * 1e-6,
        "locked_kick_ps": kicked * 1e12, "locked_misfit_ps": misfit * 1e12,
        "injection_path_edge_ps": math.sqrt(path_variance) * 1e12,
        "free_running_dbc_1mhz": 10 * math.log10(numpy.interp(1e6, offsets, free_total) / 2),
        "locked_dbc_1mhz": 10 * math.log10(numpy.interp(1e6, offsets, total) / 2),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, value in shares.items():
        print(f"jitter_{name}_ps = {value * 1e12:.4f}")
    for name, value in cpu.items():
        print(f"cpu_{name}_s = {value:.1f}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")
    print(f"jitter_ps = {jitter * 1e12:.4f}")
    print(f"phase noise table: {table}")


if __name__ == "__main__":
    main()
