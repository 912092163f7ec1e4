import math

import numpy


class AnalysisError(ValueError):
    pass


def crossings(time, value, level, rising=True):
    """level crossings, each placed by a cubic through the four samples around it"""
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float) - level
    if rising:
        brackets = numpy.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        brackets = numpy.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    result = []
    for index in brackets:
        low = max(index - 1, 0)
        high = min(index + 3, len(time))
        t = time[low:high]
        v = value[low:high]
        guess = time[index] - value[index] * (time[index + 1] - time[index]) / (value[index + 1] - value[index])
        if len(t) == 4 and numpy.all(numpy.diff(v) * (1 if rising else -1) > 0):
            scale = t[-1] - t[0]
            coefficients = numpy.polyfit((t - t[0]) / scale, v, 3)
            root = (guess - t[0]) / scale
            for _ in range(20):
                slope = numpy.polyval(numpy.polyder(coefficients), root)
                if slope == 0:
                    break
                root -= numpy.polyval(coefficients, root) / slope
            refined = t[0] + root * scale
            if time[index] <= refined <= time[index + 1]:
                guess = refined
        result.append(guess)
    return numpy.array(result)


def fit_grid(times):
    """period and start of the best grid start + n * period through the crossings"""
    times = numpy.asarray(times, dtype=float)
    if len(times) < 4:
        raise AnalysisError(f"only {len(times)} crossings to fit a period")
    first = numpy.median(numpy.diff(times))
    cycles = numpy.round((times - times[0]) / first)
    slope, intercept = numpy.polyfit(cycles, times, 1)
    residual = times - (intercept + slope * cycles)
    if numpy.max(numpy.abs(residual)) > 0.01 * slope:
        raise AnalysisError("the crossings do not lie on a steady period")
    return slope, intercept


def isf_from_kicks(edges, kicks, charge, period, start, settle_cycles=1.5, lead_cycles=4.0, corner_cycles=24.0,
                   guard_cycles=0.1, others=()):
    """phase shift per unit charge of each kick, against its phase after the reference crossing

    edges: rising crossings of the kicked node; kicks: (centre time, live) in time order; period and start: the
    unperturbed grid; others: more crossings of the ring (other nodes, either direction), each set on a grid of its
    own. The grid offsets of the settled crossings from lead_cycles before the first kick to lead_cycles after the
    last are fitted by one least-squares model: a constant for each set, a step at every kick and a slow drift,
    quadratic with a change of curvature every corner_cycles. A crossing less than settle_cycles after a kick, or
    guard_cycles before it, is left out. Returns phases in [0, 1) and sensitivities in rad/C of the live kicks,
    sorted by phase, and the sensitivities of the null kicks."""
    sets = [numpy.asarray(edges, dtype=float)] + [numpy.asarray(other, dtype=float) for other in others]
    if charge <= 0:
        raise AnalysisError("the kick charge must be positive")
    if not all(numpy.all(numpy.isfinite(crossing)) for crossing in sets):
        raise AnalysisError("a crossing time is not finite")
    times = numpy.array([centre for centre, _ in kicks], dtype=float)
    if len(times) == 0 or numpy.any(numpy.diff(times) <= 0):
        raise AnalysisError("the kicks must be given in time order")
    begin = times[0] - lead_cycles * period
    end = times[-1] + lead_cycles * period

    def settled(crossing):
        chosen = (crossing > begin) & (crossing < end)
        for centre in times:
            chosen &= ~((crossing > centre - guard_cycles * period) & (crossing < centre + settle_cycles * period))
        return crossing[chosen]

    sets = [settled(crossing) for crossing in sets]
    if len(sets[0]) == 0:
        raise AnalysisError("the kicked node has no settled crossing")
    union = numpy.concatenate(sets)

    # every stretch between kicks must hold a settled crossing, or two steps cannot be told apart
    bounds = numpy.concatenate([[begin], times, [end]])
    for index in range(len(bounds) - 1):
        count = numpy.count_nonzero((union > bounds[index]) & (union < bounds[index + 1]))
        if count < (2 if index in (0, len(bounds) - 2) else 1):
            raise AnalysisError(f"too few settled edges around kick {min(index, len(times) - 1)}")

    # each set's offsets are taken around its own mean place in the cycle, so none wraps
    offsets, cycles, owners = [], [], []
    for number, crossing in enumerate(sets):
        if len(crossing) == 0:
            continue
        raw = crossing - start
        centre = 0.0
        if number:
            centre = period * numpy.angle(numpy.mean(numpy.exp(2j * math.pi * raw / period))) / (2 * math.pi)
        offsets.append(raw - centre - numpy.round((raw - centre) / period) * period + centre)
        cycles.append((crossing - begin) / period)
        owners.append(numpy.full(len(crossing), number))
    moments = numpy.concatenate(sets)
    offsets = numpy.concatenate(offsets)
    cycles = numpy.concatenate(cycles)
    owners = numpy.concatenate(owners)
    present = sorted(set(owners.tolist()))

    corners = numpy.arange(corner_cycles, (end - begin) / period, corner_cycles)
    columns = [(owners == number).astype(float) for number in present]
    columns += [cycles, cycles ** 2] + [numpy.maximum(cycles - corner, 0.0) ** 2 for corner in corners]
    drift_terms = len(columns)
    columns += [(moments > centre).astype(float) for centre in times]
    matrix = numpy.vstack(columns).T
    solution, _, rank, _ = numpy.linalg.lstsq(matrix, offsets, rcond=None)
    if rank < matrix.shape[1]:
        raise AnalysisError("the kick fit is singular")
    steps = solution[drift_terms:]
    slow = solution[len(present):drift_terms]

    phases, sensitivities, nulls = [], [], []
    for index, (centre, live) in enumerate(kicks):
        cycle = (centre - begin) / period
        drift = solution[0] + slow[0] * cycle + slow[1] * cycle ** 2 + sum(
            slow[2 + number] * max(cycle - corner, 0.0) ** 2 for number, corner in enumerate(corners))
        level = drift + numpy.sum(steps[:index])
        shift = -2 * math.pi * steps[index] / period
        if live:
            phases.append(((centre - start - level) / period) % 1.0)
            sensitivities.append(shift / charge)
        else:
            nulls.append(shift / charge)
    order = numpy.argsort(phases)
    return numpy.array(phases)[order], numpy.array(sensitivities)[order], numpy.array(nulls)


def periodic_interpolate(phases, values, wanted):
    phases = numpy.asarray(phases, dtype=float)
    values = numpy.asarray(values, dtype=float)
    order = numpy.argsort(phases)
    phases = phases[order]
    values = values[order]
    extended_phase = numpy.concatenate([phases[-1:] - 1.0, phases, phases[:1] + 1.0])
    extended_value = numpy.concatenate([values[-1:], values, values[:1]])
    return numpy.interp(numpy.asarray(wanted, dtype=float) % 1.0, extended_phase, extended_value)


def cycle_mean(phases, values):
    """mean over one cycle of a periodic function sampled at unequal phases (trapezoids, wrapped)"""
    phases = numpy.asarray(phases, dtype=float)
    values = numpy.asarray(values, dtype=float)
    order = numpy.argsort(phases)
    phases = phases[order]
    values = values[order]
    wrapped_phase = numpy.concatenate([phases, phases[:1] + 1.0])
    wrapped_value = numpy.concatenate([values, values[:1]])
    return float(numpy.sum(0.5 * (wrapped_value[1:] + wrapped_value[:-1]) * numpy.diff(wrapped_phase)))


def white_flicker_fit(frequency, density, low=1e3, high=1e8):
    """density = white + flicker / f by least squares with equal relative weight"""
    frequency = numpy.asarray(frequency, dtype=float)
    density = numpy.asarray(density, dtype=float)
    chosen = (frequency >= low) & (frequency <= high)
    if numpy.count_nonzero(chosen) < 4:
        raise AnalysisError("too few noise points between 1 kHz and 100 MHz")
    if not numpy.all(numpy.isfinite(density[chosen])) or numpy.any(density[chosen] <= 0):
        raise AnalysisError("a noise density is not positive and finite")
    f = frequency[chosen]
    s = density[chosen]
    matrix = numpy.vstack([1 / s, 1 / (f * s)]).T
    (white, flicker), *_ = numpy.linalg.lstsq(matrix, numpy.ones_like(s), rcond=None)
    return max(white, 0.0), max(flicker, 0.0)


def free_running(offsets, node_phases, white, flicker, isf_phases, isf, nodes):
    """one-sided phase noise (rad^2/Hz) of the ring from its node sources, Hajimiri's formulation:
    the white part through the rms of ISF times source, the flicker part through the dc value of ISF times
    the source's amplitude. isf is in rad/C, white in A^2/Hz, flicker in A^2 (density times f)."""
    white_at = periodic_interpolate(node_phases, white, isf_phases)
    flicker_at = periodic_interpolate(node_phases, flicker, isf_phases)
    effective_white = cycle_mean(isf_phases, isf ** 2 * white_at)
    effective_flicker = cycle_mean(isf_phases, isf * numpy.sqrt(flicker_at)) ** 2
    omega = 2 * math.pi * numpy.asarray(offsets, dtype=float)
    return (nodes * effective_white / omega ** 2, nodes * effective_flicker / (offsets * omega ** 2),
            effective_white, effective_flicker)


def rail_noise(offsets, current_density, gain_hz_per_a):
    """phase noise from a current noise into the ring's supply, through the ring's frequency gain"""
    return gain_hz_per_a ** 2 * numpy.asarray(current_density) / numpy.asarray(offsets) ** 2


def corner_frequency(beta, reference_hz):
    return beta * reference_hz / (2 * math.pi)


def ring_transfer(offsets, beta, reference_hz):
    """|H|^2 from the free-running ring's phase to the locked output: each reference edge removes a fraction beta
    of the phase error, a high pass whose low-frequency asymptote is (f / corner)^2"""
    if not 0 < beta < 2:
        raise AnalysisError(f"the injection's correction per edge {beta} is outside 0 to 2")
    angle = 2 * math.pi * numpy.asarray(offsets, dtype=float) / reference_hz
    keep = 1 - beta
    return 4 * numpy.sin(angle / 2) ** 2 / (1 + keep ** 2 - 2 * keep * numpy.cos(angle))


def injection_transfer(offsets, beta, reference_hz):
    """|H|^2 from the injection's phase to the locked output, the complement of ring_transfer"""
    if not 0 < beta < 2:
        raise AnalysisError(f"the injection's correction per edge {beta} is outside 0 to 2")
    angle = 2 * math.pi * numpy.asarray(offsets, dtype=float) / reference_hz
    keep = 1 - beta
    return beta ** 2 / (1 + keep ** 2 - 2 * keep * numpy.cos(angle))


def reference_noise(offsets, at_10k_dbc=-150.0, floor_dbc=-160.0):
    """one-sided phase noise of the reference (rad^2/Hz): the 10 kHz figure falling at 10 dB a decade to the floor"""
    offsets = numpy.asarray(offsets, dtype=float)
    floor = 10 ** (floor_dbc / 10)
    excess = 10 ** (at_10k_dbc / 10) - floor
    return 2 * (floor + excess * 1e4 / offsets)


def white_timing(offsets, sigma_s, carrier_hz, reference_hz):
    """a white timing error of sigma_s rms per reference edge, as one-sided phase noise of the carrier"""
    return numpy.full(len(offsets), (2 * math.pi * carrier_hz * sigma_s) ** 2 * 2 / reference_hz)


def integrate(offsets, density):
    """integral of a one-sided density over the offsets, each interval taken as a power law"""
    f = numpy.asarray(offsets, dtype=float)
    s = numpy.asarray(density, dtype=float)
    if len(f) < 2 or numpy.any(numpy.diff(f) <= 0) or f[0] <= 0:
        raise AnalysisError("offsets must be positive and rising")
    if not numpy.all(numpy.isfinite(s)) or numpy.any(s < 0):
        raise AnalysisError("a density is negative or not finite")
    total = 0.0
    for f1, f2, s1, s2 in zip(f[:-1], f[1:], s[:-1], s[1:]):
        if s1 <= 0 or s2 <= 0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def jitter_seconds(offsets, density, carrier_hz):
    return math.sqrt(integrate(offsets, density)) / (2 * math.pi * carrier_hz)


def offset_grid(low=1e4, high=5e7, per_decade=20):
    count = int(round(math.log10(high / low) * per_decade)) + 1
    return numpy.logspace(math.log10(low), math.log10(high), count)


def injection_correction(edges, pulses, output_period, kick_times, smallest_kick):
    """fraction of a phase kick that one injection removes, from the ring's last edge before each injection pulse

    The samples run from two pulses before the first kick's pulse to the pulse after the last kick's. Each kick adds its shift
    to the sample before the next pulse, and each pulse keeps 1 - beta of what is left, so the samples are a slow
    linear drift of the lock, the decay of what the pull-in left and the kicks' decays. Beta is searched, and the
    rest fitted for each value by least squares; several kicks guard against one that lands where the ring's
    sensitivity is small. Returns beta, the largest fitted kick (s) and the rms misfit of the samples (s)."""
    edges = numpy.asarray(edges, dtype=float)
    pulses = numpy.asarray(pulses, dtype=float)
    owners = []
    for kick in kick_times:
        later = numpy.nonzero(pulses > kick)[0]
        if len(later) == 0 or later[0] < 3 or later[0] + 1 >= len(pulses):
            raise AnalysisError("a kick lies outside the injection pulses of the run")
        if kick - pulses[later[0] - 1] < 0.5 * output_period or pulses[later[0]] - kick < 2 * output_period:
            raise AnalysisError("a kick lies too close to an injection pulse")
        owners.append(later[0])
    indices = numpy.arange(min(owners) - 2, max(owners) + 2)
    samples = []
    for index in indices:
        earlier = edges[edges < pulses[index]]
        if len(earlier) == 0:
            raise AnalysisError("no ring edge before an injection pulse")
        samples.append(earlier[-1])
    steps = numpy.diff(samples)
    steps = (steps + output_period / 2) % output_period - output_period / 2
    phase = numpy.concatenate([[0.0], numpy.cumsum(steps)])
    position = (indices - indices[0]).astype(float)

    def fit(beta):
        columns = [numpy.ones(len(indices)), position, (1 - beta) ** position]
        for owner in owners:
            after = indices - owner
            columns.append(numpy.where(after >= 0, (1 - beta) ** numpy.maximum(after, 0), 0.0))
        matrix = numpy.vstack(columns).T
        solution, *_ = numpy.linalg.lstsq(matrix, phase, rcond=None)
        misfit = phase - matrix @ solution
        return float(numpy.sum(misfit ** 2)), solution

    candidates = numpy.linspace(0.005, 1.995, 399)
    best = candidates[int(numpy.argmin([fit(beta)[0] for beta in candidates]))]
    low, high = max(best - 0.005, 1e-4), min(best + 0.005, 2 - 1e-4)
    for _ in range(40):
        first, second = low + (high - low) / 3, high - (high - low) / 3
        if fit(first)[0] < fit(second)[0]:
            high = second
        else:
            low = first
    beta = 0.5 * (low + high)
    residual, solution = fit(beta)
    kicks = solution[3:]
    largest = kicks[int(numpy.argmax(numpy.abs(kicks)))]
    misfit = math.sqrt(residual / len(indices))
    if abs(largest) < smallest_kick:
        raise AnalysisError(f"the kicks moved the ring by only {largest * 1e12:.2f} ps")
    if abs(solution[2]) > output_period / 2 or abs(solution[1]) > 0.1 * abs(largest) or misfit > 0.1 * abs(largest):
        raise AnalysisError(f"the ring does not follow one correction a pulse: it drifts {solution[1] * 1e12:.2f} ps "
                            f"a pulse with {misfit * 1e12:.2f} ps rms misfit against a kick of {largest * 1e12:.2f} ps; "
                            f"it may not have locked")
    return beta, largest, misfit


def edge_before(time, values, event, window, slope_step=2e-12, tolerance=10e-12):
    """the last crossing of a net's mid level before event, or within tolerance after it (the net that defines the
    event crosses its own mid level there); returns its time, slope (V/s) and the net's swing over window before
    event"""
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    chosen = (time > event - window) & (time <= event)
    if numpy.count_nonzero(chosen) < 8:
        raise AnalysisError("too few samples before the edge")
    low, high = values[chosen].min(), values[chosen].max()
    if not high - low > 0.2:
        raise AnalysisError(f"the net swings only {high - low:.3f} V")
    level = 0.5 * (low + high)

    # the search runs a little past the event, so that a crossing just before it keeps its bracket
    searched = (time > event - window) & (time <= event + 0.01 * window)
    found = numpy.concatenate([crossings(time[searched], values[searched], level, rising=True),
                               crossings(time[searched], values[searched], level, rising=False)])
    found = found[found <= event + tolerance]
    if len(found) == 0:
        raise AnalysisError("the net does not cross its mid level before the edge")
    moment = float(found.max())
    slope = (numpy.interp(moment + slope_step, time, values) - numpy.interp(moment - slope_step, time, values)) / \
        (2 * slope_step)
    return moment, slope, high - low


def edge_timing(white, flicker, current, window):
    """timing error of an edge from the short-circuit noise current into its net: white (A^2/Hz) and flicker (A^2)
    parts, the net's charging current (A) at the crossing and the time it has spent on its way from its rail (s)

    The net integrates its noise current over the window, and the charge reaches the crossing divided by the
    charging current. Returns the variance (s^2) of the white part an edge and the timing error's flicker
    coefficient (s^2, density coefficient / f)."""
    if not (math.isfinite(current) and math.isfinite(window) and math.isfinite(white) and math.isfinite(flicker)):
        raise AnalysisError("an edge's current, window or noise is not finite")
    if current == 0 or window <= 0 or white < 0 or flicker < 0:
        raise AnalysisError(f"an edge has current {current:.3e} A, window {window:.3e} s and noise {white:.3e}, "
                            f"{flicker:.3e}")
    return white * window / (2 * current ** 2), flicker * window ** 2 / current ** 2


def flicker_timing(offsets, coefficient, carrier_hz):
    """a timing error of density coefficient / f (s^2/Hz), as one-sided phase noise of the carrier"""
    return (2 * math.pi * carrier_hz) ** 2 * coefficient / numpy.asarray(offsets, dtype=float)
