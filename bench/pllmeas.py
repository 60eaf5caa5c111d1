"""Measurements on the PLL's waveforms and tuning tables."""

import math

import numpy as np


class MeasureError(Exception):
    """A measurement found nothing, or its input was missing or garbled."""


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not rows:
        raise MeasureError(f"{path} holds no data")
    if any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path} has rows of unequal length")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    lowered = [word.lower() for word in header]
    columns = {}
    for name in names:
        if name.lower() not in lowered:
            raise MeasureError(f"{path} has no column {name}")
        columns[name] = data[:, lowered.index(name.lower())]
    time = columns[names[0]]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return columns


def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses the level, by linear interpolation."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("a waveform needs two or more points, with one time for each value")
    above = signal >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = signal[index], signal[index + 1]
    share = (level - before) / (after - before)
    return time[index] + share * (time[index + 1] - time[index])


def _end_slopes(time, signal, index):
    """Fritsch-Carlson slopes at samples index and index + 1."""
    def chord(first):
        span = time[first + 1] - time[first]
        return (signal[first + 1] - signal[first]) / span if span > 0 else 0.0

    def slope(point):
        if point == 0:
            return chord(0)
        if point == time.size - 1:
            return chord(point - 1)
        left, right = time[point] - time[point - 1], time[point + 1] - time[point]
        before, after = chord(point - 1), chord(point)
        if before * after <= 0:
            return 0.0
        near, far = 2 * right + left, right + 2 * left
        return (near + far) / (near / before + far / after)
    return slope(index), slope(index + 1)


def smooth_crossings(time, signal, level, rising=True):
    """As crossings, but on a monotone cubic through the samples, which follows an edge that the simulator sampled
    only a few times far better than a straight line: on a 80 ps edge sampled every 33 ps a line reads its 10 to
    90 % time 7 to 12 % long, the cubic 1 to 3 %."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    found = crossings(time, signal, level, rising)
    above = signal >= level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    for number, start in enumerate(index):
        width = time[start + 1] - time[start]
        first, second = (slope * width for slope in _end_slopes(time, signal, start))
        low, high = 0.0, 1.0
        for _ in range(50):
            share = 0.5 * (low + high)
            value = ((2 * share ** 3 - 3 * share ** 2 + 1) * signal[start]
                     + (share ** 3 - 2 * share ** 2 + share) * first
                     + (3 * share ** 2 - 2 * share ** 3) * signal[start + 1] + (share ** 3 - share ** 2) * second)
            if (value < level) == rising:
                low = share
            else:
                high = share
        found[number] = time[start] + 0.5 * (low + high) * width
    return found


def rise_time(time, signal, low, high, start=-math.inf, stop=math.inf):
    """Mean time from low to high over the rising edges that lie within [start, stop], and their number.

    An edge runs from a rising crossing of low to the next rising crossing of high, and counts only when the signal
    does not fall back through low in between, so a falling edge or a glitch is never taken for a slow rise. The
    crossings are read on a monotone cubic through the samples."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if not low < high:
        raise MeasureError(f"the rise needs a low level under the high one, not {low!r} and {high!r}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("the waveform holds a value that is not finite")
    starts, ends = smooth_crossings(time, signal, low), smooth_crossings(time, signal, high)
    returns = crossings(time, signal, low, rising=False)
    rises = []
    for begin in starts[starts >= start]:
        later = ends[ends > begin]
        if later.size == 0 or later[0] > stop:
            continue
        if np.any((returns > begin) & (returns < later[0])):
            continue
        rises.append(later[0] - begin)
    if not rises:
        raise MeasureError(f"no rising edge from {low:.3g} to {high:.3g} between {start:.3g} and {stop:.3g} s")
    return float(np.mean(rises)), len(rises)


def steady_frequency(edges, periods=4, spread=0.01):
    """Frequency over the last periods, refused unless they agree within the spread (a ring still starting up)."""
    edges = np.asarray(edges, float)
    if edges.size < periods + 1:
        raise MeasureError(f"only {edges.size} edges, too few for {periods} periods")
    last = np.diff(edges[-periods - 1:])
    if (last.max() - last.min()) / last.mean() > spread:
        raise MeasureError(f"the last {periods} periods differ by more than {100 * spread:g} %, so the oscillation has not settled")
    return periods / (edges[-1] - edges[-periods - 1])


def band_edges(tuning):
    """Lowest and highest frequency of each band from {band: [(vc, f), ...]}, checked for a rising curve."""
    edges = {}
    for band, curve in sorted(tuning.items()):
        points = sorted(curve)
        if len(points) < 2:
            raise MeasureError(f"band {band} has fewer than two tuning points")
        freqs = [f for _, f in points]
        if any(b <= a for a, b in zip(freqs, freqs[1:])):
            raise MeasureError(f"band {band} does not rise with vc: {', '.join(f'{f / 1e6:.0f}' for f in freqs)} MHz")
        edges[band] = (freqs[0], freqs[-1])
    return edges


def band_margin(edges, target):
    """Best band for a target frequency and its margin, the share of the target to the nearer band edge."""
    best, margin = None, -math.inf
    for band, (low, high) in sorted(edges.items()):
        here = min(target - low, high - target) / target
        if here > margin:
            best, margin = band, here
    return best, margin


def range_figures(edges, ratios, reference):
    """The range rows: lowest frequency, highest frequency, least overlap and least best-band margin."""
    if len(edges) < 2:
        raise MeasureError("the range needs two or more bands")
    bands = sorted(edges)
    low = min(edges[band][0] for band in bands)
    high = max(edges[band][1] for band in bands)
    overlap = min((edges[lower][1] - edges[upper][0]) / edges[upper][0] for lower, upper in zip(bands, bands[1:]))
    margin = min(band_margin(edges, n * reference)[1] for n in ratios)
    return {"low_mhz": low / 1e6, "high_mhz": high / 1e6, "overlap_pct": 100 * overlap, "margin_pct": 100 * margin}


def tuning_slopes(curve):
    """Largest and smallest slope (Hz/V) between neighbouring points of a rising tuning curve [(vc, f), ...]."""
    points = sorted((float(vc), float(f)) for vc, f in curve)
    if len(points) < 2:
        raise MeasureError("a slope needs two or more tuning points")
    if not all(math.isfinite(value) for point in points for value in point):
        raise MeasureError("a tuning point is not finite")
    vcs, freqs = np.array(points).T
    if np.any(np.diff(vcs) <= 0):
        raise MeasureError("two tuning points share one vc")
    slopes = np.diff(freqs) / np.diff(vcs)
    if np.any(slopes <= 0):
        raise MeasureError("the tuning curve does not rise with vc")
    return float(slopes.max()), float(slopes.min())


def control_for(curve, target):
    """The control voltage that gives the target frequency, by linear interpolation on a rising curve."""
    points = sorted(curve)
    vcs, freqs = [v for v, _ in points], [f for _, f in points]
    if any(b <= a for a, b in zip(freqs, freqs[1:])):
        raise MeasureError("the tuning curve does not rise with vc")
    if not freqs[0] <= target <= freqs[-1]:
        raise MeasureError(f"{target / 1e6:.1f} MHz lies outside the curve, {freqs[0] / 1e6:.1f} to {freqs[-1] / 1e6:.1f} MHz")
    return float(np.interp(target, freqs, vcs))


def loop_cycles(reference, feedback, clock):
    """Per reference cycle: its edge, the feedback offset and the clock cycles in the feedback period that starts there.

    A reference edge counts when a feedback edge lies within half a period of it and another feedback edge follows.
    """
    reference, feedback, clock = (np.asarray(edges, float) for edges in (reference, feedback, clock))
    if reference.size < 3 or feedback.size < 3:
        raise MeasureError("too few reference or feedback edges to pair")
    half = 0.5 * float(np.median(np.diff(reference)))
    times, offsets, counts = [], [], []
    for edge in reference:
        index = int(np.argmin(np.abs(feedback - edge)))
        if abs(feedback[index] - edge) < half and index + 1 < feedback.size:
            start, stop = feedback[index], feedback[index + 1]
            times.append(edge)
            offsets.append(start - edge)
            counts.append(int(np.searchsorted(clock, stop, "left") - np.searchsorted(clock, start, "left")))
    return np.array(times), np.array(offsets), np.array(counts)


def locked_cycles(offsets, counts, ratio, step, window=10, tolerance=10e-12):
    """Final reference cycles in lock: offset within tolerance of the mean of the last window, and ratio clock cycles.

    offsets and counts run over the same reference cycles, in order. A loop whose pumps never act holds its starting
    step as a steady offset, so no cycle counts unless that mean is also under a tenth of the starting step.
    """
    offsets, counts = np.asarray(offsets, float), np.asarray(counts)
    if offsets.size != counts.size:
        raise MeasureError(f"{offsets.size} offsets but {counts.size} cycle counts")
    if offsets.size < window:
        raise MeasureError(f"only {offsets.size} reference cycles, fewer than the {window} that the mean needs")
    if not math.isfinite(step) or step == 0:
        raise MeasureError(f"the starting step must be a finite, non-zero time, not {step!r}")
    mean = float(np.mean(offsets[-window:]))
    if abs(mean) >= abs(step) / 10:
        return 0, mean
    good = (np.abs(offsets - mean) <= tolerance) & (counts == ratio)
    run = 0
    for ok in good[::-1]:
        if not ok:
            break
        run += 1
    return run, mean


def correction_sign(offsets, vc_change):
    """+1 when vc moved the way that removes the mean offset (fb late, fb - ref > 0, needs vc up), -1 when not.

    The ring's frequency rises with vc. A run whose vc did not move, or whose mean offset is zero, decides nothing.
    """
    mean = float(np.mean(np.asarray(offsets, float)))
    if mean == 0 or vc_change == 0 or not math.isfinite(mean) or not math.isfinite(vc_change):
        raise MeasureError("the correction's sign is undecided: no mean offset or no change of vc")
    return 1 if (mean > 0) == (vc_change > 0) else -1


def settled_span(offsets, last):
    """Peak-to-peak of the offsets over the last cycles."""
    offsets = np.asarray(offsets, float)
    if offsets.size < last:
        raise MeasureError(f"only {offsets.size} cycles, fewer than {last}")
    tail = offsets[-last:]
    return float(tail.max() - tail.min())


def mean_over(time, values, start, stop):
    """Time-weighted mean of a waveform over [start, stop]."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:.3g} to {stop:.3g} s lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t))) / (stop - start)


def vc_drift(time, vc, first_edge, last_edge, lead=1e-9):
    """Change of vc from lead before first_edge to lead before last_edge, where the last update's ripple has died."""
    time, vc = np.asarray(time, float), np.asarray(vc, float)
    if time.shape != vc.shape:
        raise MeasureError("vc needs one value for each time")
    start, stop = first_edge - lead, last_edge - lead
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the edges {first_edge:.3g} and {last_edge:.3g} s do not lie in order inside the run")
    return float(np.interp(stop, time, vc) - np.interp(start, time, vc))


def fit_error(time, vc, clock, table, start, stop):
    """The ring's mean frequency over [start, stop] against the fitted table's at the same vc, as a signed ratio less one.

    The ring's frequency comes from its rising edges within the window, and the table's from the mean of its linear
    interpolation at vc(t) between the first and last of those edges. table is [(vc, f), ...], rising.
    """
    points = sorted(table)
    levels, freqs = np.array([v for v, _ in points], float), np.array([f for _, f in points], float)
    if levels.size < 2 or np.any(np.diff(freqs) <= 0) or np.any(np.diff(levels) <= 0):
        raise MeasureError("the fitted table needs two or more points that rise with vc")
    time, vc, clock = np.asarray(time, float), np.asarray(vc, float), np.asarray(clock, float)
    if time.shape != vc.shape:
        raise MeasureError("vc needs one value for each time")
    edges = clock[(clock >= start) & (clock <= stop)]
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} clock edges between {start:.3g} and {stop:.3g} s")
    inside = (time >= edges[0]) & (time <= edges[-1])
    if vc[inside].min() < levels[0] or vc[inside].max() > levels[-1]:
        raise MeasureError(f"vc leaves the fitted table, {levels[0]:.3f} to {levels[-1]:.3f} V")
    ring = (edges.size - 1) / (edges[-1] - edges[0])
    fitted = mean_over(time, np.interp(vc, levels, freqs), edges[0], edges[-1])
    return ring / fitted - 1


def average_power(time, current, volts, start, stop):
    """Mean power drawn from a supply over [start, stop], from the current into it."""
    return abs(mean_over(time, current, start, stop)) * volts


def static_phase_error(mean_offset, mismatch_terms):
    """Worst static phase error: the mean offset's magnitude plus the largest mismatch term's magnitude."""
    terms = [float(term) for term in mismatch_terms]
    if not terms:
        raise MeasureError("no mismatch term given")
    if not all(math.isfinite(term) for term in [mean_offset, *terms]):
        raise MeasureError("a static phase term is not finite")
    return abs(mean_offset) + max(abs(term) for term in terms)


def step_error(transistor, model, cycles=60):
    """rms of model - transistor over the first cycles of a phase-step response, as a share of the transistor's rms
    over the same cycles. Both are fb - ref offsets at the same reference edges, the first being the step itself."""
    transistor, model = np.asarray(transistor, float), np.asarray(model, float)
    if transistor.ndim != 1 or transistor.shape != model.shape:
        raise MeasureError(f"the responses hold {transistor.size} and {model.size} cycles, not the same number")
    if transistor.size < cycles:
        raise MeasureError(f"only {transistor.size} cycles, fewer than the {cycles} compared")
    transistor, model = transistor[:cycles], model[:cycles]
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise MeasureError("a step response holds a value that is not finite")
    scale = math.sqrt(float(np.mean(transistor ** 2)))
    if scale == 0:
        raise MeasureError("the transistor response is zero, so there is no step to compare")
    return math.sqrt(float(np.mean((model - transistor) ** 2))) / scale


def corner_frequency(frequency, gain):
    """-3 dB frequency of a low-pass, log-interpolated between the points about it."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, float)
    if frequency.size < 2 or not gain[0] > 0:
        raise MeasureError("a pole needs a gain sweep that starts above zero")
    corner = gain[0] / math.sqrt(2)
    below = np.nonzero(gain < corner)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError(f"the gain shows no -3 dB point from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    k = below[0]
    share = (gain[k - 1] - corner) / (gain[k - 1] - gain[k])
    return float(math.exp(math.log(frequency[k - 1]) + share * math.log(frequency[k] / frequency[k - 1])))


def mismatch_terms(charges, nominal, icp):
    """Phase offset (fb - ref, s) that cancels each draw's extra net charge per update into vc against the nominal.

    A net positive charge raises the frequency, so the loop settles with fb early, where the pumps' phase charge
    icp x offset takes it back: icp x term + (charge - nominal) = 0.
    """
    values = [float(charge) for charge in charges]
    if not values:
        raise MeasureError("no mismatch draw given")
    if not all(math.isfinite(value) for value in [*values, nominal, icp]):
        raise MeasureError("a pump charge or the pump current is not finite")
    if icp <= 0:
        raise MeasureError(f"the pump current must be positive, not {icp!r}")
    return [-(value - nominal) / icp for value in values]


def mismatch_kick(offset, icp, gain, c1, c2, resistance):
    """vc's kick (height, tau) from the charge gain x icp x offset that CP2 puts into vx when the loop settles at a
    mismatch offset (fb - ref): C1 from vc to vx, C2 from vc to ground and R from vx to ground take the charge in
    series, so vc jumps by charge / C2 and both decay through R with R C1 C2 / (C1 + C2)."""
    values = (offset, icp, gain, c1, c2, resistance)
    if not all(math.isfinite(value) for value in values) or min(icp, gain, c1, c2, resistance) <= 0:
        raise MeasureError(f"the kick needs a finite offset and positive current, gain, capacitances and resistance, "
                           f"not {values!r}")
    return gain * icp * offset / c2, resistance * c1 * c2 / (c1 + c2)


def tone_amplitudes(time, values, frequency, harmonics, trend=None):
    """Amplitude of each harmonic of frequency in values(time), fitted by least squares together with a quadratic in
    trend (time unless given), which takes out an offset, a frequency error and a slow drift."""
    return np.abs(tone_phasors(time, values, frequency, harmonics, trend))


def tone_phasors(time, values, frequency, harmonics, trend=None):
    """As tone_amplitudes, but each harmonic h as the complex p with the tone Re(p exp(j 2 pi h frequency time))."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    trend = time if trend is None else np.asarray(trend, float)
    x = 2 * (trend - trend[0]) / (trend[-1] - trend[0]) - 1
    columns = [np.ones_like(x), x, x ** 2]
    for harmonic in range(1, harmonics + 1):
        angle = 2 * math.pi * harmonic * frequency * time
        columns += [np.cos(angle), np.sin(angle)]
    coefficients = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)[0]
    sines = coefficients[3:].reshape(harmonics, 2)
    return sines[:, 0] - 1j * sines[:, 1]


def _sideband_dbc(beta):
    """Each sideband of narrowband phase modulation of peak beta (rad) against the carrier, in dB."""
    beta = np.asarray(beta, float)
    if not np.all(np.isfinite(beta)) or np.any(beta <= 0):
        raise MeasureError("a sideband's phase amplitude is zero or not finite")
    return [float(value) for value in 20 * np.log10(beta / 2)]


def edge_spur(edges, reference_hz, harmonics=3):
    """Sidebands at each harmonic of the reference (dBc) of a clock, from its rising edges.

    The edge times are fitted as a quadratic in the edge count (the mean period and a slow drift) plus sinusoids of
    time at the reference's harmonics. A sinusoid of amplitude A seconds is a phase modulation of 2 pi A / period.
    """
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)):
        raise MeasureError("the clock edges must be two or more finite times")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("the clock edges do not rise in time")
    periods = (edges[-1] - edges[0]) * reference_hz
    if periods < 2:
        raise MeasureError(f"the edges span {periods:.2f} reference periods, fewer than the 2 a sideband needs")
    if edges.size < (2 * harmonics + 2) * periods:
        raise MeasureError(f"{edges.size} edges over {periods:.1f} reference periods are too few for {harmonics} harmonics")
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    amplitudes = tone_amplitudes(edges, edges - edges[0], reference_hz, harmonics, trend=np.arange(edges.size))
    return _sideband_dbc(2 * math.pi * amplitudes / period)


def kick_tones(first_edge, height, tau, frequency, harmonics=3):
    """Complex amplitude at each harmonic of frequency of a periodic train of kicks, each a step of height at an edge
    decaying with tau, the first at first_edge and one every period. The tone is Re(p exp(j h w t)), as in
    tone_phasors, and the train's fundamental has |p| = 2 A (tau/T) / sqrt(1 + (2 pi tau/T)^2)."""
    if not all(math.isfinite(value) for value in (first_edge, height, tau, frequency)) or tau <= 0 or frequency <= 0:
        raise MeasureError(f"a kick needs finite times, a finite height and a positive time constant, not "
                           f"{height!r} and {tau!r} from {first_edge!r} at {frequency!r} Hz")
    harmonic = np.arange(1, harmonics + 1)
    omega = 2 * math.pi * frequency * harmonic
    return 2 * height * frequency * tau / (1 + 1j * omega * tau) * np.exp(-1j * omega * first_edge)


def ripple_spur(time, control, kvco, reference_hz, start, stop, harmonics=3, kick=None):
    """Sidebands at each harmonic of the reference (dBc) that the ripple on a control voltage gives through Kvco (Hz/V).

    The waveform is resampled evenly over [start, stop], and a ripple of amplitude A at h x fref modulates the
    phase by kvco x A / (h x fref) peak. kick, as (first edge, height, tau), adds the tones of kick_tones to the
    ripple's own, so a kick's steps are never sampled.
    """
    time, control = np.asarray(time, float), np.asarray(control, float)
    if time.shape != control.shape or time.size < 2:
        raise MeasureError("the control voltage needs one value for each time")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(control))):
        raise MeasureError("the control voltage holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    if not math.isfinite(kvco) or kvco <= 0:
        raise MeasureError(f"Kvco must be positive, not {kvco!r}")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:.3g} to {stop:.3g} s lies outside the run")
    periods = (stop - start) * reference_hz
    if periods < 2:
        raise MeasureError(f"the window spans {periods:.2f} reference periods, fewer than the 2 a sideband needs")
    grid = np.linspace(start, stop, int(math.ceil(periods * 200)) + 1)
    even = np.interp(grid, time, control)
    if np.ptp(even) == 0:
        raise MeasureError("the control voltage does not move in the window, so it was not simulated there")
    tones = tone_phasors(grid, even, reference_hz, harmonics)
    if kick is not None:
        tones = tones + kick_tones(*kick, reference_hz, harmonics)
    amplitudes = np.abs(tones)
    beta = kvco * amplitudes / (reference_hz * np.arange(1, harmonics + 1))
    return _sideband_dbc(beta)


def slope_at(table, point):
    """Slope of a rising table [(x, y), ...] on the segment that holds point."""
    rows = sorted((float(x), float(y)) for x, y in table)
    xs, ys = np.array([x for x, _ in rows]), np.array([y for _, y in rows])
    if xs.size < 2 or np.any(np.diff(xs) <= 0) or not (np.all(np.isfinite(xs)) and np.all(np.isfinite(ys))):
        raise MeasureError("a slope needs two or more finite points with distinct x")
    if not xs[0] <= point <= xs[-1]:
        raise MeasureError(f"{point:.4g} lies outside the table, {xs[0]:.4g} to {xs[-1]:.4g}")
    index = min(int(np.searchsorted(xs, point, "right")) - 1, xs.size - 2)
    return float((ys[index + 1] - ys[index]) / (xs[index + 1] - xs[index]))


# Controller's lock detector

LOCK_CYCLES = 64
SETTLED_CYCLES = 16
MISS_CYCLES = 4
COMPARED_EDGE = 4


def levels_at(time, signal, instants, threshold):
    """A logic signal's level (0 or 1) at each instant, read on a straight line between the samples about it."""
    time, signal, instants = (np.asarray(values, float) for values in (time, signal, instants))
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("a waveform needs two or more points, with one time for each value")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal)) and np.all(np.isfinite(instants))):
        raise MeasureError("the waveform or an instant is not finite")
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError(f"an instant lies outside the run, {time[0]:.4g} to {time[-1]:.4g} s")
    return [int(level > threshold) for level in np.interp(instants, time, signal)]


class LockDetector:
    """pll_lockdet, the sequencer's ir_fast and its LOCKED state, one rising reference edge at a time from the edge
    ahead of LOCKING's (edge -1; LOCKING is entered at edge 0).

    Each edge takes near as the synchroniser's first flop samples it there, and the count sees that sample two edges
    later. The count runs from edge 1, because the sequencer raises its run flag at edge 0, but a sample counts as a
    comparison only from edge COMPARED_EDGE on, because the PFD holds near high while it is reset up to LOCKING's
    edge and pll_lockdet's compared-cycle pipe lines up with the synchroniser. ir_fast falls at the
    first edge from 0 on that finds the count at SETTLED_CYCLES or more (or lock), and stays low after it. Lock rises
    on the LOCK_CYCLES-th high sample in a row, LOCKED follows one edge later, and MISS_CYCLES low samples in a row
    drop lock and, one edge later, LOCKED. LOCKING's own time-outs (1024 cycles, 256 on a relock) are not modelled.
    """

    def __init__(self):
        self.edge = -2
        self.meta = self.seen = 0
        self.hits = self.misses = 0
        self.lock = self.locked = False
        self.ir_fast = True
        self.ir_fast_edge = self.lock_edge = self.locked_edge = None
        self.losses = 0

    def step(self, near):
        """The next rising reference edge, with near as sampled there (0 or 1)."""
        if near not in (0, 1):
            raise MeasureError(f"a near sample must be 0 or 1, not {near!r}")
        self.edge += 1
        settled = self.lock or self.hits >= SETTLED_CYCLES
        was_locked = self.lock

        if self.edge >= 1 and not self.lock:
            if not self.seen or self.edge < COMPARED_EDGE:
                self.hits = 0
            elif self.hits == LOCK_CYCLES - 1:
                self.lock = True
                if self.lock_edge is None:
                    self.lock_edge = self.edge
            else:
                self.hits += 1
        elif self.edge >= 1:
            if self.seen and self.edge >= COMPARED_EDGE:
                self.misses = 0
            elif self.misses == MISS_CYCLES - 1:
                self.lock, self.hits, self.misses = False, 0, 0
            else:
                self.misses += 1

        if self.edge >= 0 and settled and self.ir_fast:
            self.ir_fast, self.ir_fast_edge = False, self.edge

        # the sequencer moves between LOCKING and LOCKED on the lock flag as it stood before the edge
        if was_locked and self.locked_edge is None:
            self.locked_edge = self.edge
        if self.locked and not was_locked:
            self.losses += 1
        self.locked = was_locked

        self.seen, self.meta = self.meta, int(near)


def lock_detector(samples):
    """A LockDetector run over near sampled at successive rising reference edges, the first being the edge ahead of
    LOCKING's. Its ir_fast_edge, lock_edge and locked_edge count edges from LOCKING's and are None where the run
    ends first; losses counts the exits from LOCKED."""
    samples = list(samples)
    if not samples:
        raise MeasureError("no near sample given")
    detector = LockDetector()
    for near in samples:
        detector.step(near)
    return detector


def table_lookup(xs, ys, x):
    """y at x on a straight line between the points of a table whose x is strictly monotone, refused outside it."""
    xs, ys = np.asarray(xs, float), np.asarray(ys, float)
    if xs.ndim != 1 or xs.shape != ys.shape or xs.size < 2:
        raise MeasureError("a table needs two or more points, with one y for each x")
    if not (np.all(np.isfinite(xs)) and np.all(np.isfinite(ys)) and math.isfinite(x)):
        raise MeasureError("the table or the point is not finite")
    steps = np.diff(xs)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasureError("the table's x is not strictly monotone")
    if steps[0] < 0:
        xs, ys = xs[::-1], ys[::-1]
    if not xs[0] <= x <= xs[-1]:
        raise MeasureError(f"{x:.4g} lies outside the table, {xs[0]:.4g} to {xs[-1]:.4g}")
    return float(np.interp(x, xs, ys))
