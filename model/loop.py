"""caulkrail loop model: the rail network, the restacked pairs and the detector's relay loop."""

import math
from dataclasses import dataclass, field

import numpy as np

TWO_PI = 2 * math.pi


# rail network of one band

@dataclass
class Rail:
    inductance: float = 1.5e-9
    resistance: float = 0.28
    die_capacitance: float = 1.39e-9
    load_peak: float = 0.032
    load_frequency: float = 99.96e6
    supply: float = 1.8

    @classmethod
    def band(cls, band, supply=1.8):
        """The specification's networks: 1.5 nH (high band) or 9 nH (low band) with 1.69 nF."""
        inductance = 1.5e-9 if band else 9e-9
        frequency = 1 / (TWO_PI * math.sqrt(inductance * 1.69e-9))
        return cls(inductance=inductance, load_peak=0.032 if band else 0.0053,
                   load_frequency=frequency, supply=supply)


# the pairs and their switches

@dataclass
class Switch:
    """Joining gate S, soft restore P and hold H of one pair.

    join_table gives TG_m's conductance against the common-mode voltage of a
    and b, as a fraction of the supply; without it join_resistance stands.
    Each restore device passes at most restore_saturation. While a pair fires,
    its a plate restores to restore_floor instead of the ground rail; once H
    holds the pair, the floor is back at ground.
    """
    join_resistance: float = 6.0
    join_table: tuple = ()
    restore_resistance: float = 50.0
    restore_saturation: float = 8e-3
    hold_resistance: float = 5.0
    restore_floor: float = 0.0

    def join_conductance(self, common_mode, supply):
        if not self.join_table:
            return 1.0 / self.join_resistance
        fractions, conductances = self.join_table
        return float(np.interp(common_mode / supply, fractions, conductances))


@dataclass
class Pairs:
    capacitance: float = 50e-12
    plate_load: float = 1e-12
    count: int = 3
    enabled: int = 2


# detector

@dataclass
class Filter:
    """A cascade of first-order sections of the rail, each ('high', f) or ('low', f)."""
    sections: tuple = (("high", 5e6), ("low", 1.06e9), ("low", 237e6))

    def response(self, frequency):
        s = 1j * TWO_PI * frequency
        h = 1.0 + 0j
        for kind, corner in self.sections:
            x = s / (TWO_PI * corner)
            h *= x / (1 + x) if kind == "high" else 1 / (1 + x)
        return h

    def derivative(self, states, rail):
        """d/dt of each section's state; a high-pass section's state is its input low-passed."""
        out = np.empty_like(states)
        signal = rail
        for k, (kind, corner) in enumerate(self.sections):
            w = TWO_PI * corner
            out[k] = w * (signal - states[k])
            signal = signal - states[k] if kind == "high" else states[k]
        return out

    def output(self, states, rail):
        signal = rail
        for k, (kind, _) in enumerate(self.sections):
            signal = signal - states[k] if kind == "high" else states[k]
        return signal

    def rest(self, rail):
        """States of a filter that has seen a steady rail for ever."""
        states = np.zeros(len(self.sections))
        signal = rail
        for k, (kind, _) in enumerate(self.sections):
            states[k] = signal
            signal = 0.0 if kind == "high" else signal
        return states


@dataclass
class Detector:
    """Level comparator, optional phase comparator, and the chain to the joining gates.

    threshold is V_SW, the rail amplitude at band centre that first fires.
    Without a phase filter the join follows the level comparator. With one
    and combine "and", the join follows both comparators at once: the level
    one and the phase-filtered rail below zero. With combine "arm", the level
    comparator only arms, and the join follows the phase-filtered rail below
    zero while armed; a firing's start clears the arm.
    pair_thresholds scales V_SW for each pair in turn (the last entry stands
    for the rest), and pair_floors gives each pair a threshold it never goes
    below, so that a small ring restacks fewer pairs.
    chain_rise and chain_fall run from a comparator edge to the joining gates
    at 90 %. join_pulse, when set, ends each join that long after it began.
    restore_on_phase holds P off while the phase path is asserted, so the
    restore begins near the crest.
    hold_delay is the time from the end of a join to H; min_period
    holds a new firing until that long after the last one started.
    """
    level: Filter = field(default_factory=Filter)
    threshold: float = 0.030
    phase: Filter = None
    combine: str = "arm"
    pair_thresholds: tuple = (1.0,)
    pair_floors: tuple = (0.0,)
    chain_rise: float = 1.4e-9
    chain_fall: float = 1.4e-9
    min_period: float = 0.0
    hold_delay: float = 6e-9
    break_time: float = 0.2e-9
    join_pulse: float = 0.0
    restore_on_phase: bool = False


@dataclass
class Loop:
    rail: Rail = field(default_factory=Rail)
    pairs: Pairs = field(default_factory=Pairs)
    switch: Switch = field(default_factory=Switch)
    detector: Detector = field(default_factory=Detector)


# simulation

@dataclass
class Run:
    time: np.ndarray
    rail: np.ndarray
    join: np.ndarray
    fires: list


def simulate(loop, duration, step=10e-12, passive=False, load_start=0.0, load=None, enable_time=0.0):
    """Integrate the rail and pairs with Heun's method; switches and logic are sampled each step."""
    rail, pairs, switch, detector = loop.rail, loop.pairs, loop.switch, loop.detector
    n = pairs.count
    enabled = 0 if passive else pairs.enabled
    supply = rail.supply
    steps = int(round(duration / step))

    # node capacitances: the die, then a and b of each pair (C1 from die to a, C2 from b to vss)
    nodes = 1 + 2 * n
    capacitance = np.zeros((nodes, nodes))
    capacitance[0, 0] = rail.die_capacitance
    for k in range(n):
        a, b = 1 + 2 * k, 2 + 2 * k
        c = pairs.capacitance
        capacitance[0, 0] += c
        capacitance[a, a] += c + pairs.plate_load
        capacitance[0, a] -= c
        capacitance[a, 0] -= c
        capacitance[b, b] += c
    inverse = np.linalg.inv(capacitance)

    level_filter, phase_filter = detector.level, detector.phase
    level = detector.threshold * abs(level_filter.response(rail.load_frequency))

    # rest: die at the supply, every pair parallel and full
    v = np.zeros(nodes)
    v[0] = supply
    for k in range(n):
        v[2 + 2 * k] = supply
    current = 0.0
    level_states = level_filter.rest(supply)
    phase_states = phase_filter.rest(supply) if phase_filter else np.zeros(0)

    def load_current(t):
        if load is not None:
            return load(t)
        if t < load_start:
            return 0.0
        return rail.load_peak * math.sin(TWO_PI * rail.load_frequency * (t - load_start))

    def switch_currents(v, state):
        """Current that leaves each node through the switches."""
        out = np.zeros(nodes)
        for k in range(n):
            a, b = 1 + 2 * k, 2 + 2 * k
            join, restore, hold = state[k] if k < enabled and live else (False, True, True)
            if join:
                i = switch.join_conductance(0.5 * (v[a] + v[b]), supply) * (v[a] - v[b])
                out[a] += i
                out[b] -= i
            floor = 0.0 if hold else switch.restore_floor
            for on, resistance, limit in ((restore, switch.restore_resistance, switch.restore_saturation),
                                          (hold, switch.hold_resistance, math.inf)):
                if on:
                    ia = min((v[a] - floor) / resistance, limit)
                    ib = min((v[0] - v[b]) / resistance, limit)
                    out[a] += ia
                    out[b] -= ib
                    out[0] += ib
        return out

    def derivative(v, current, level_states, phase_states, t, state):
        kcl = -switch_currents(v, state)
        kcl[0] += current - load_current(t)
        dv = inverse @ kcl
        dcurrent = (supply - rail.resistance * current - v[0]) / rail.inductance
        dlevel = level_filter.derivative(level_states, v[0])
        dphase = phase_filter.derivative(phase_states, v[0]) if phase_filter else phase_states
        return dv, dcurrent, dlevel, dphase

    # comparator decisions pass through the chain as delay lines, one per pair
    rise_steps = max(1, int(round(detector.chain_rise / step)))
    fall_steps = max(1, int(round(detector.chain_fall / step)))
    depth = max(rise_steps, fall_steps) + 1
    hold_steps = int(round(detector.hold_delay / step))
    break_steps = max(1, int(round(detector.break_time / step)))
    period_steps = int(round(detector.min_period / step))
    pulse_steps = int(round(detector.join_pulse / step))
    gain = abs(level_filter.response(rail.load_frequency))
    levels = [max(level * detector.pair_thresholds[min(k, len(detector.pair_thresholds) - 1)],
                  gain * detector.pair_floors[min(k, len(detector.pair_floors) - 1)]) for k in range(n)]

    history = np.zeros((n, depth), dtype=bool)
    request = [False] * n
    armed = [False] * n
    join_on = [False] * n
    low_since = [-10 ** 9] * n
    last_start = [-10 ** 9] * n
    was_delayed = [False] * n
    waiting = [False] * n
    fires = []
    live = False
    time = np.arange(steps) * step
    rail_trace = np.empty(steps)
    join_trace = np.zeros(steps, dtype=bool)

    for i in range(steps):
        t = time[i]
        live = t >= enable_time
        level_out = level_filter.output(level_states, v[0])
        phase_low = phase_filter is not None and phase_filter.output(phase_states, v[0]) < 0
        states = []
        for k in range(n):
            # comparators
            below = level_out < -levels[k]
            if phase_filter is None:
                request[k] = below
            elif detector.combine == "and":
                request[k] = below and phase_low
            else:
                armed[k] = armed[k] or below
                if not request[k] and phase_low and armed[k]:
                    request[k], armed[k] = True, False
                elif request[k] and not phase_low:
                    request[k] = False
            history[k] = np.roll(history[k], 1)
            history[k, 0] = request[k]

            # joining gate after the chain, held to the minimum period
            delayed = history[k, fall_steps] if join_on[k] else history[k, rise_steps]
            if delayed and not was_delayed[k] and live:
                waiting[k] = True
            was_delayed[k] = delayed
            if k < enabled and live:
                if not join_on[k] and waiting[k] and delayed and i - last_start[k] >= period_steps:
                    waiting[k] = False
                    join_on[k], last_start[k] = True, i
                    if k == 0:
                        fires.append(t)
                elif join_on[k] and (not delayed or (pulse_steps and i - last_start[k] >= pulse_steps)):
                    join_on[k], low_since[k] = False, i
            restore = not join_on[k] and i - low_since[k] >= break_steps
            if detector.restore_on_phase and phase_filter is not None:
                restore = restore and (not phase_low or i - low_since[k] >= hold_steps)
            hold = not join_on[k] and i - low_since[k] >= hold_steps
            states.append((join_on[k], restore, hold))

        rail_trace[i] = v[0]
        join_trace[i] = join_on[0]

        d1 = derivative(v, current, level_states, phase_states, t, states)
        predicted = (v + step * d1[0], current + step * d1[1],
                     level_states + step * d1[2], phase_states + step * d1[3])
        d2 = derivative(*predicted, t + step, states)
        v = v + 0.5 * step * (d1[0] + d2[0])
        current += 0.5 * step * (d1[1] + d2[1])
        level_states = level_states + 0.5 * step * (d1[2] + d2[2])
        phase_states = phase_states + 0.5 * step * (d1[3] + d2[3])

    return Run(time, rail_trace, join_trace, fires)


# figures

def peak_to_peak(run, frequency, cycles=10):
    window = run.time >= run.time[-1] - cycles / frequency
    values = run.rail[window]
    return float(values.max() - values.min())


def suppression(loop, duration, step=10e-12, load_start=20e-9):
    """Held-passive over switched peak-to-peak over the last ten cycles, in dB."""
    switched = simulate(loop, duration, step, load_start=load_start)
    passive = simulate(loop, duration, step, passive=True, load_start=load_start)
    f = loop.rail.load_frequency
    db = 20 * math.log10(peak_to_peak(passive, f) / peak_to_peak(switched, f))
    return db, switched, passive


def trough_errors(run, frequency, cycles=10):
    """Each settled firing less the switched rail's lowest point within half a period."""
    period = 1 / frequency
    start = run.time[-1] - cycles * period + period / 2
    errors = []
    for fire in run.fires:
        if start <= fire <= run.time[-1] - period / 2:
            near = (run.time > fire - period / 2) & (run.time < fire + period / 2)
            errors.append(fire - run.time[near][np.argmin(run.rail[near])])
    return errors


def first_firing_error(loop, step=10e-12, load_start=20e-9, held_cycles=10.75, duration=300e-9):
    """Pairs held in H until a rail peak, then enabled: the first firing less the twin's trough."""
    period = 1 / loop.rail.load_frequency
    enable = load_start + held_cycles * period
    switched = simulate(loop, duration, step, load_start=load_start, enable_time=enable)
    passive = simulate(loop, duration, step, load_start=load_start, passive=True)
    later = [fire for fire in switched.fires if fire > enable]
    if not later:
        return None, switched
    fire = later[0]
    near = (passive.time > fire - period / 2) & (passive.time < fire + period / 2)
    return fire - passive.time[near][np.argmin(passive.rail[near])], switched


def late_fires(loop, step=10e-12, step_time=30e-9, size=0.06, edge=1e-9):
    """Firings 15 to 25 cycles after a load step with a 1 ns edge."""
    period = 1 / loop.rail.load_frequency

    def load(t):
        return 0.0 if t < step_time else size * min(1.0, (t - step_time) / edge)

    run = simulate(loop, step_time + 25.5 * period, step, load=load)
    return sum(1 for fire in run.fires if step_time + 15 * period <= fire <= step_time + 25 * period)


def refires(loop, step=10e-12, peak=1.1, cycles=3, quiet=12):
    """Firings that a burst leaves behind: a band-centre load burst rings the
    rail to about peak times V_SW, stops, and every firing later than three
    periods after its end is counted over the next quiet periods."""
    rail = loop.rail
    period = 1 / rail.load_frequency
    # the passive ring grows by about pi/Q of its final value a period
    quality = math.sqrt(rail.inductance / (rail.die_capacitance + 2 * loop.pairs.count * loop.pairs.capacitance * 0.5)) / rail.resistance
    final = peak * loop.detector.threshold / (1 - math.exp(-math.pi * cycles / quality))
    amplitude = rail.load_peak * final / 0.1
    start, stop = 20e-9, 20e-9 + cycles * period

    def load(t):
        return amplitude * math.sin(TWO_PI * rail.load_frequency * (t - start)) if start <= t < stop else 0.0

    run = simulate(loop, stop + (quiet + 3) * period, step, load=load)
    return sum(1 for fire in run.fires if fire > stop + 3 * period), len(run.fires)
