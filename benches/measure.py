#!/usr/bin/env python3
"""Measurements on the waveforms that the whole-circuit decks write."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

# rail networks of the specification: L in series with R, C = 1.69 nF on the die
RAIL_C = 1.69e-9
RAIL_L = {1: 1.5e-9, 0: 9e-9}


class MeasureError(Exception):
    """A waveform is missing, garbled or does not allow the measurement."""


def resonance(band):
    if band not in RAIL_L:
        raise MeasureError(f"band must be 0 or 1, not {band!r}")
    return 1.0 / (2.0 * math.pi * math.sqrt(RAIL_L[band] * RAIL_C))


# waveform files

def read_waves(path, names):
    """Read a table written by ngspice's wrdata (wr_singlescale, wr_vecnames)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"waveform file {path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"waveform file {path} is empty")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: first line is not a header starting with 'time'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric: {line.strip()[:60]}") from None
    if len(rows) < 3:
        raise MeasureError(f"{path}: only {len(rows)} samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    waves = {"time": time}
    for name in names:
        if name not in header:
            raise MeasureError(f"{path}: no vector {name} (has {', '.join(header[1:])})")
        waves[name] = data[:, header.index(name)]
    return waves


def window(time, values, start, stop):
    """Samples between start and stop, with both ends interpolated in."""
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or stop <= start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([ends[0]], values[inside], [ends[1]]))
    return t, v


def peak_to_peak(time, values, start, stop):
    _, v = window(time, values, start, stop)
    return float(v.max() - v.min())


def crossings(time, values, level, rising=True):
    """Times at which values cross level in one direction, linearly interpolated."""
    above = values >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def local_minimum(time, values, centre, half_width):
    """Time of the lowest point within half_width of centre, refined by a parabola."""
    t, v = window(time, values, centre - half_width, centre + half_width)
    k = int(np.argmin(v))
    if 0 < k < len(v) - 1:
        (ta, tb, tc), (va, vb, vc) = t[k - 1:k + 2], v[k - 1:k + 2]
        denominator = (tb - ta) * (vb - vc) - (tb - tc) * (vb - va)
        if denominator != 0:
            shift = 0.5 * ((tb - ta) ** 2 * (vb - vc) - (tb - tc) ** 2 * (vb - va)) / denominator
            if ta <= tb - shift <= tc:
                return float(tb - shift)
    return float(t[k])


def gate_times(time, gate_n, gate_p, supply):
    """Times at which both joining-switch gates have reached 90 % of their swing."""
    rise = crossings(time, gate_n, 0.9 * supply, rising=True)
    fall = crossings(time, gate_p, 0.1 * supply, rising=False)
    times = []
    for t_rise in rise:
        later = fall[np.abs(fall - t_rise) < 2e-9]
        times.append(max(t_rise, later.max()) if len(later) else t_rise)
    return np.array(times)


def edges(time, gate, supply, start, stop):
    """Rising edges of a switch gate through half its swing between start and stop."""
    found = crossings(time, gate, 0.5 * supply, rising=True)
    return found[(found >= start) & (found <= stop)]


# figures of each bench

def suppression(waves, frequency, cycles=10):
    """Held-passive over switched peak-to-peak, in dB, over the last cycles of the run."""
    time = waves["time"]
    period = 1.0 / frequency
    stop = time[-1]
    start = stop - cycles * period
    switched = peak_to_peak(time, waves["v(rail)"], start, stop)
    passive = peak_to_peak(time, waves["v(twin)"], start, stop)
    if switched <= 0 or passive <= 0:
        raise MeasureError("a rail is flat over the window")
    figures = {
        "supp_db": 20 * math.log10(passive / switched),
        "pp_switched_mv": 1e3 * switched,
        "pp_passive_mv": 1e3 * passive,
    }
    if "v(plain)" in waves:
        plain = peak_to_peak(time, waves["v(plain)"], start, stop)
        figures["supp_plain_db"] = 20 * math.log10(plain / switched)
        figures["pp_plain_mv"] = 1e3 * plain
    # envelope drift: later half of the window against the earlier half
    middle = start + (cycles // 2) * period
    early = peak_to_peak(time, waves["v(rail)"], start, middle)
    late = peak_to_peak(time, waves["v(rail)"], middle, stop)
    figures["envelope_change_pct"] = 100 * (late - early) / early
    return figures


def trough_errors(waves, frequency, enable_time, settled_cycles=10):
    """Gate time less trough: the first firing against the twin, settled ones against their own rail.

    A settled firing is measured against the lowest point of the switched rail
    within half a period of its gate time. The twin would hide late firing,
    because late charge advances the switched rail's phase, and a sine fitted to
    the switched rail is itself pulled a quarter period early by the dump's
    fast rise, so it would read a firing at the true trough as late.
    """
    time = waves["time"]
    period = 1.0 / frequency
    supply = float(np.mean(waves["v(rail)"]))
    gates = gate_times(time, waves["sn"], waves["sp"], supply)
    gates = gates[gates > enable_time]
    if len(gates) == 0:
        raise MeasureError("the joining switch never fired after enable")
    first = gates[0]
    errors = [("first", first, first - local_minimum(time, waves["v(twin)"], first, period / 2))]
    settled_start = time[-1] - settled_cycles * period
    for gate in gates[1:]:
        if settled_start + period / 2 <= gate <= time[-1] - period / 2:
            trough = local_minimum(time, waves["v(rail)"], gate, period / 2)
            errors.append(("settled", gate, gate - trough))
    if len(errors) == 1:
        raise MeasureError("no firing in the settled window")
    return errors


def false_trigger(waves, frequency, start, duration, ring_limit=5e-3):
    """Joining-switch edges during the gigahertz sine, with the twin's resonant ring checked."""
    time = waves["time"]
    supply = float(np.mean(waves["v(rail)"]))
    stop = start + duration
    # average over exactly one period of the 1 GHz sine, leaving the resonant part
    t, twin = window(time, waves["v(twin)"], start, stop)
    grid = np.arange(t[0], t[-1], 10e-12)
    smooth = np.interp(grid, t, twin)
    taps = int(round(1e-9 / 10e-12))
    smooth = np.convolve(smooth, np.ones(taps) / taps, mode="valid")
    ring = 0.5 * float(smooth.max() - smooth.min())
    if ring >= ring_limit:
        raise MeasureError(f"the twin rings {1e3 * ring:.1f} mV at resonance, at or over {1e3 * ring_limit:.0f} mV, so the sine's start is not clean")
    fires = len(edges(time, waves["sn"], supply, start, stop))
    burst = len(edges(time, waves["sn"], supply, stop, time[-1]))
    if burst == 0:
        raise MeasureError("the band-centre burst after the sine never fired, so the damper was not live")
    return {"fires": fires, "twin_ring_mv": 1e3 * ring, "burst_fires": burst}


def step_response(waves, frequency, step_time):
    """Second-cycle ringing against the twin, and firings 15 to 25 cycles after the step."""
    time = waves["time"]
    period = 1.0 / frequency
    supply = float(np.mean(waves["v(rail)"]))
    start, stop = step_time + period, step_time + 2 * period
    switched = peak_to_peak(time, waves["v(rail)"], start, stop)
    passive = peak_to_peak(time, waves["v(twin)"], start, stop)
    late = edges(time, waves["sn"], supply, step_time + 15 * period, step_time + 25 * period)
    return {"ring2_db": 20 * math.log10(passive / switched), "late_fires": len(late)}


def settle_time(time, values, after, tolerance=0.01):
    """Last time after 'after' at which values lie outside tolerance of their final value."""
    final = values[-1]
    outside = np.abs(values - final) > tolerance * abs(final)
    outside &= time >= after
    if not np.any(outside):
        return after
    last = np.nonzero(outside)[0][-1]
    settled = float(time[min(last + 1, len(time) - 1)])
    # a node must then hold still for the last tenth of the run at least
    if settled > time[-1] - 0.1 * (time[-1] - after):
        raise MeasureError("a node never settles within the run")
    return settled


def startup(waves, ramp_end, nodes):
    """Time from the end of the supply ramp until every node is settled and no switch moves."""
    time = waves["time"]
    supply = float(waves["v(rail)"][-1])
    ready = max(settle_time(time, waves[node], ramp_end) for node in nodes)
    fires = edges(time, waves["sn"], supply, ramp_end, time[-1])
    if len(fires):
        ready = max(ready, float(fires[-1]))
    return {"ready_ns": 1e9 * (ready - ramp_end), "startup_fires": len(fires)}


# command line, run as a post script in the bench's folder

def band_of(waves):
    supply = float(np.mean(waves["v(rail)"]))
    return int(float(np.mean(waves["v(band)"])) > supply / 2)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["suppression", "trough", "false_trigger", "step", "startup", "en_write", "reconfig", "en_latch"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    print(f"measuring {args.bench} in {folder}", file=sys.stderr)
    try:
        figures = measure(args.bench, folder)
    except MeasureError as error:
        print(f"measure: {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


def measure(bench, folder):
    """The figures of one bench as (name, value) pairs, in print order."""
    marks = read_marks(folder / f"{bench}.marks")
    if bench == "suppression":
        waves = read_waves(folder / "suppression.txt", ["v(rail)", "v(twin)", "v(plain)", "v(band)"])
        return list(suppression(waves, resonance(band_of(waves))).items())
    if bench == "trough":
        waves = read_waves(folder / "trough.txt", ["v(rail)", "v(twin)", "sn", "sp", "v(band)"])
        errors = trough_errors(waves, resonance(band_of(waves)), marks["enable"])
        pairs = [("error_ns", 1e9 * error) for _, _, error in errors]
        pairs.append(("error_first_ns", 1e9 * errors[0][2]))
        pairs.append(("error_worst_ns", 1e9 * max((e for _, _, e in errors), key=abs)))
        pairs.append(("firings_settled", len(errors) - 1))
        return pairs
    if bench == "false_trigger":
        waves = read_waves(folder / "false_trigger.txt", ["v(rail)", "v(twin)", "sn", "v(band)"])
        figures = false_trigger(waves, resonance(band_of(waves)), marks["sine_start"], marks["sine_length"])
        return list(figures.items())
    if bench == "step":
        waves = read_waves(folder / "step.txt", ["v(rail)", "v(twin)", "sn", "v(band)"])
        return list(step_response(waves, resonance(band_of(waves)), marks["step"]).items())
    if bench == "en_write":
        names = ["v(rail)"] + [f"{kind}{pair}" for pair in (0, 1) for kind in ("sn", "sp", "pn", "pp", "hn", "hp")]
        waves = read_waves(folder / "en_write.txt", names)
        return list(en_write(waves, marks["write"], marks["supply"]).items())
    if bench == "reconfig":
        waves = read_waves(folder / "reconfig.txt", RECONFIG_NAMES)
        return list(reconfig(waves, marks).items())
    if bench == "en_latch":
        return list(en_latch(folder, marks).items())
    nodes = ["vbn", "vbp", "vquiet", "ioff"]
    waves = read_waves(folder / "startup.txt", ["v(rail)", "sn"] + nodes)
    return list(startup(waves, marks["ramp_end"], nodes).items())


def on_intervals(time, on):
    """(start, end) of each run where the boolean trace on is true."""
    change = np.flatnonzero(np.diff(on.astype(int)))
    starts = list(time[change[on[change + 1]] + 1]) if len(change) else []
    ends = list(time[change[~on[change + 1]] + 1]) if len(change) else []
    if on[0]:
        starts.insert(0, time[0])
    if on[-1]:
        ends.append(time[-1])
    return list(zip(starts, ends))


def en_write(waves, write, supply, match=1e-9, cut=0.3e-9, onset=0.25):
    """S pulses of pair 1 cut early by the en write, and S overlapping P or H in either pair.

    A pulse of pair 1 is cut when it ends more than cut before the pulse of
    pair 0 that began within match of it, or has no such pulse. A switch is
    on while its nfet gate is above half the swing or its pfet gate below it,
    the gates' logic level. The overlap from the start of conduction (onset
    of the swing) is printed too, for information: at each firing it holds
    one 25 ps print step where P's gates leave and S's arrive near threshold.
    """
    time = waves["time"]

    def switch_on(pair, kind, level=0.5):
        return (waves[f"{kind}n{pair}"] > level * supply) | (waves[f"{kind}p{pair}"] < (1 - level) * supply)

    def s_pulses(pair):
        return on_intervals(time, waves[f"sn{pair}"] > 0.5 * supply)

    reference = s_pulses(0)
    cut_pulses = 0
    for start, end in s_pulses(1):
        if end < write:
            continue
        partner = [e for s, e in reference if abs(s - start) <= match]
        if not partner or end < partner[0] - cut:
            cut_pulses += 1
    step = np.diff(time, append=time[-1])
    overlap, conduction = 0.0, 0.0
    for pair in (0, 1):
        both = switch_on(pair, "s") & (switch_on(pair, "p") | switch_on(pair, "h"))
        overlap += float(np.sum(step[both]))
        early = switch_on(pair, "s", onset) & (switch_on(pair, "p", onset) | switch_on(pair, "h", onset))
        conduction += float(np.sum(step[early]))
    pulses_after = sum(1 for start, _ in s_pulses(1) if start > write + 2e-9)
    return {"cut_pulses": cut_pulses, "pair1_pulses_after_write": pulses_after,
            "overlap_ns": overlap * 1e9, "overlap_onset_ps": conduction * 1e12}


RECONFIG_NAMES = (["v(rail)", "v(twin)", "fire"]
                  + [f"{kind}{pair}" for pair in (0, 1, 2) for kind in ("sn", "hn", "hp", "a", "b")]
                  + [f"{node}{copy}" for copy in ("", "_twin") for node in ("x", "y", "z", "vquiet", "vbn", "vbp")])


def period_mean(time, values, period, start, stop, step=25e-12):
    """Mean over one period centred on each point of a uniform grid from start to stop."""
    grid = np.arange(start, stop, step)
    taps = int(round(period / step))
    if len(grid) <= taps:
        raise MeasureError(f"window of {1e9 * (stop - start):.1f} ns is shorter than one period")
    means = np.convolve(np.interp(grid, time, values), np.ones(taps) / taps, mode="valid")
    return grid[taps // 2:taps // 2 + len(means)], means


def reconfig(waves, marks, tolerance=5e-3):
    """Drain margin of the first wait and the state of the detector and bias when en returns.

    A pair is drained once its H gates are past 90 % of their swing and the
    one-period means of a and of rail - b are within tolerance of zero, their
    values in H, and stay so until en returns. The mean takes out the ring
    current that H carries. The worst margin assumes en cleared just as the
    last firing's fire edge rose, the latest clear that still lets a firing
    through, since the driver's latch closes on that edge.
    Nodes at en's return are one-period means just before it, against the
    twin that held the new setting from the start under the same ring.
    """
    missing = [name for name in ("supply", "ring", "clear", "change", "return", "gain_y") if name not in marks]
    if missing:
        raise MeasureError(f"the marks lack {', '.join(missing)}")
    time = waves["time"]
    supply = marks["supply"]
    period = 1.0 / marks["ring"]
    clear, change, back = marks["clear"], marks["change"], marks["return"]

    # last firing before the drain ends
    starts = np.concatenate([crossings(time, waves[f"sn{pair}"], 0.5 * supply) for pair in (0, 1, 2)])
    before = starts[(starts > clear - 3 * period) & (starts < change)]
    if len(before) == 0:
        raise MeasureError("no pair fired within three periods before en cleared, so the drain is not exercised")
    edges_before = crossings(time, waves["fire"], 0.5 * supply)
    edges_before = edges_before[edges_before <= before.max()]
    if len(edges_before) == 0:
        raise MeasureError("no fire edge before the last S pulse")
    last_fire = float(edges_before.max())

    # drained pairs
    done, hold = clear, clear
    for pair in (0, 1, 2):
        t, a_mean = period_mean(time, waves[f"a{pair}"], period, clear - period, back)
        _, b_mean = period_mean(time, waves["v(rail)"] - waves[f"b{pair}"], period, clear - period, back)
        rail = np.interp(t, time, waves["v(rail)"])
        gate_n = np.interp(t, time, waves[f"hn{pair}"])
        gate_p = np.interp(t, time, waves[f"hp{pair}"])
        held = (gate_n > 0.9 * rail) & (gate_p < 0.1 * rail)
        restored = (np.abs(a_mean) < tolerance) & (np.abs(b_mean) < tolerance)
        if not (held[-1] and restored[-1]):
            raise MeasureError(f"pair {pair} is not held and restored when en returns")
        unheld = np.flatnonzero(~held)
        held_since = float(t[unheld[-1] + 1]) if len(unheld) else float(t[0])
        off = np.flatnonzero((gate_n < 0.1 * rail) & (gate_p > 0.9 * rail) & (t < held_since))
        turn_on = float(t[off[-1] + 1]) if len(off) else float(t[0])

        # Skip the means that straddle H's turn-on, since a part period of
        # the ring current through P reads as a false offset there.
        judged = (t < turn_on - period / 2) | (t >= held_since + period / 2)
        failing = np.flatnonzero(judged & ~restored)
        restored_since = float(t[0])
        if len(failing):
            restored_since = float(t[np.flatnonzero(judged & (np.arange(len(t)) > failing[-1]))[0]])
        done = max(done, held_since, restored_since)
        hold = max(hold, held_since)

    # threshold and bias against the twin
    def shift(node):
        _, own = window(time, waves[node], back - period, back)
        _, twin = window(time, waves[f"{node}_twin"], back - period, back)
        return float(np.mean(own) - np.mean(twin)), float(np.mean(twin))

    gain = marks["gain_y"]
    if not gain > 0:
        raise MeasureError(f"rail-to-y gain of the twin is {gain}")
    x_shift, x_twin = shift("x")
    y_shift, y_twin = shift("y")

    fires_after = starts[(starts > back) & (starts < time[-1])]
    return {
        "drain_ns": 1e9 * (done - clear),
        "drain_margin_ns": 1e9 * (change - done),
        "drain_margin_worst_ns": 1e9 * ((change - clear) - (done - last_fire)),
        "last_fire_to_clear_ns": 1e9 * (clear - last_fire),
        "fire_to_hold_ns": 1e9 * (hold - last_fire),
        "fires_in_drain": int(np.sum((starts > clear) & (starts < change))),
        "gain_y": gain,
        "threshold_shift_mv": 1e3 * (x_shift - y_shift) / gain,
        "threshold_twin_mv": 1e3 * (x_twin - y_twin) / gain,
        "vquiet_shift_mv": 1e3 * shift("vquiet")[0],
        "z_shift_mv": 1e3 * shift("z")[0],
        "vbn_shift_mv": 1e3 * shift("vbn")[0],
        "vbp_shift_mv": 1e3 * shift("vbp")[0],
        "fires_after_return": len(fires_after),
    }


def en_latch(folder, marks, level=0.5, onset=0.1, cut=0.1e-9):
    """S pulses of driver copies whose en changes at an offset from fire's rising edge.

    A pulse is a first one when S stayed off through the fire pulse before, so
    it starts from H, and a repeat otherwise, starting from P. Each pulse is
    held to the median on-time of its own kind over the pulses outside the
    written fire pulse, and is cut when it is more than cut shorter. A runt is
    an S gate leaving its off rail by onset of the swing while S never reaches
    half swing. Switches are on as in en_write, gates at half swing. Each
    copy's offset and written pulse go to en_latch_copies.txt.
    """
    supply, write = marks["supply"], marks["write"]
    copies = int(marks["copies"])
    if copies < 1:
        raise MeasureError("the marks give no copies")

    pulses, runts, overlap, rows = [], 0, 0.0, []
    for copy in range(copies):
        name = f"{copy:02d}"
        nodes = {kind: f"{kind}{name}" for kind in ("fire", "en", "sn", "sp", "pn", "pp", "hn", "hp")}
        waves = read_waves(folder / f"en_latch_{name}.txt", list(nodes.values()))
        time = waves["time"]

        def switch_on(kind, share=level):
            return (waves[nodes[f"{kind}n"]] > share * supply) | (waves[nodes[f"{kind}p"]] < (1 - share) * supply)

        # offset of en from the written fire edge, both at half swing
        fire_edges = crossings(time, waves[nodes["fire"]], 0.5 * supply, rising=True)
        if len(fire_edges) < 3:
            raise MeasureError(f"copy {name}: fire rises {len(fire_edges)} times in the run")
        en = waves[nodes["en"]]
        en_edges = np.concatenate((crossings(time, en, 0.5 * supply, True), crossings(time, en, 0.5 * supply, False)))
        if len(en_edges) != 1:
            raise MeasureError(f"copy {name}: en crosses half swing {len(en_edges)} times, not once")
        written = int(np.argmin(np.abs(fire_edges - write)))
        if abs(fire_edges[written] - write) > 0.5e-9:
            raise MeasureError(f"copy {name}: no fire edge within 0.5 ns of the write")

        # S pulses, each in the fire pulse that rose last before it
        s_on = switch_on("s")
        found = []
        for start, end in on_intervals(time, s_on):
            slot = int(np.searchsorted(fire_edges, start)) - 1
            if slot < 0:
                raise MeasureError(f"copy {name}: S is on at {1e9 * start:.3g} ns, before the first fire edge")
            found.append((slot, start - fire_edges[slot], end - start))
        slots = {slot for slot, _, _ in found}
        for slot, delay, length in found:
            pulses.append((name, slot == written, slot == 0 or slot - 1 not in slots, delay, length))

        # runts and overlap
        for start, end in on_intervals(time, switch_on("s", onset)):
            if not np.any(s_on[(time >= start) & (time <= end)]):
                runts += 1
        step = np.diff(time, append=time[-1])
        overlap += float(np.sum(step[s_on & (switch_on("p") | switch_on("h"))]))
        rows.append((name, en_edges[0] - fire_edges[written], [(d, l) for s, d, l in found if s == written]))

    # full pulse of each kind
    full = {}
    for first in (True, False):
        lengths = [length for _, written, kind, _, length in pulses if kind == first and not written]
        full[first] = float(np.median(lengths)) if lengths else None
    cut_pulses, shortfall = 0, 0.0
    for name, _, first, _, length in pulses:
        if full[first] is None:
            raise MeasureError(f"copy {name}: no {'first' if first else 'repeat'} pulse outside the written one to compare with")
        shortfall = max(shortfall, full[first] - length)
        if length < full[first] - cut:
            cut_pulses += 1

    # table of the written pulse
    lines = ["copy offset_ps start_ps on_ps"]
    for name, offset, written in rows:
        if not written:
            lines.append(f"{name} {1e12 * offset:.1f} none none")
        for delay, length in written:
            lines.append(f"{name} {1e12 * offset:.1f} {1e12 * delay:.1f} {1e12 * length:.1f}")
    (folder / "en_latch_copies.txt").write_text("\n".join(lines) + "\n")

    return {"cut_pulses": cut_pulses, "runt_pulses": runts, "overlap_ns": overlap * 1e9,
            "full_first_ns": full[True] * 1e9, "full_repeat_ns": full[False] * 1e9,
            "worst_shortfall_ns": shortfall * 1e9}


def read_marks(path):
    """Event times that a deck states for its measurement, one 'name value' a line."""
    if not path.is_file():
        raise MeasureError(f"marks file {path} is missing")
    marks = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            name, value = fields
            marks[name] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not 'name value': {line.strip()[:60]}") from None
    return marks


if __name__ == "__main__":
    sys.exit(main())
