#!/usr/bin/env python3
"""Loop studies: gated-clock loads, sweeps, the largest suppressible load and false triggers."""

import argparse
import csv
import math
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import charge  # noqa: E402
import circuit  # noqa: E402
from loop import TWO_PI, Rail, peak_to_peak, simulate  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "model"

BANDS = {1: "high", 0: "low"}
SPEC_LOAD = {band: Rail.band(band).load_peak for band in BANDS}
STEP = 10e-12
DURATION = {1: 280e-9, 0: 580e-9}
LOAD_START = 20e-9
FLOOR_DB = 6.0

# clock, enabled cycles, of every, spread evenly (else one burst)
GATED = {
    1: ((400e6, 2, 4, False), (500e6, 1, 5, False), (250e6, 2, 5, True)),
    0: ((200e6, 2, 5, False), (125e6, 1, 3, False), (100e6, 2, 5, True)),
}
AMPLITUDES = tuple(round(0.1 * k, 1) for k in range(1, 16))
DETUNINGS = tuple(round(0.8 + 0.05 * k, 2) for k in range(9))

# largest-load search: loads as multiples of the dump equation's figure
GRID = (0.25, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0)
BISECTION_STEPS = 5
PAIR_COUNTS = (1, 2, 3)

SWEEPS = (("gated", "gated-clock patterns"),
          ("amplitude", "loads, 0.1 to 1.5 times the specification's"),
          ("resonance", "resonances, 0.8 to 1.2 f0"),
          ("detuned", "load frequencies, 0.8 to 1.2 f0"))

NOISE_COMMAND = ("signoff", "sim", "signoff/caulkrail.toml", "det_noise", "--corner", "tt", "--schematic",
                 "--at", "band=1,0", "--out", "build/model/det_noise")
NOISE_FIGURES = ("gain_y_db", "onoise_total_uv", "resistor_noise_uv", "noise_low_mhz", "noise_high_mhz",
                 "spectral_frms_mhz")


# loads

@dataclass(frozen=True)
class Sine:
    peak: float
    frequency: float
    start: float = LOAD_START

    def __call__(self, t):
        if t < self.start:
            return 0.0
        return self.peak * math.sin(TWO_PI * self.frequency * (t - self.start))

    @property
    def line(self):
        return self.frequency


@dataclass(frozen=True)
class GatedClock:
    """Current peak in the high half of each enabled cycle of a clock.

    on of every `every` cycles are enabled, as one burst or spread as evenly
    as whole cycles allow. A burst's line near resonance is clock / every, a
    spread pattern's clock · on / every.
    """
    clock: float
    on: int
    every: int
    peak: float = 1.0
    spread: bool = False
    start: float = LOAD_START

    def enabled(self, cycle):
        position = cycle % self.every
        if self.spread:
            return (position + 1) * self.on // self.every > position * self.on // self.every
        return position < self.on

    def __call__(self, t):
        if t < self.start:
            return 0.0
        phase = (t - self.start) * self.clock
        cycle = math.floor(phase)
        return self.peak if phase - cycle < 0.5 and self.enabled(cycle) else 0.0

    @property
    def harmonic(self):
        return self.on if self.spread else 1

    @property
    def line(self):
        return self.clock * self.harmonic / self.every

    def line_amplitude(self, samples=400):
        """Amplitude of the current's component at line, from one period of the pattern."""
        count = self.every * samples
        # sample mid-way between points, so the clock's edges fall between samples
        index = np.arange(count) + 0.5
        current = np.array([self(self.start + k / (samples * self.clock)) for k in index])
        return 2 * abs(np.mean(current * np.exp(-1j * TWO_PI * self.harmonic * index / count)))


# one model case

@dataclass(frozen=True)
class Case:
    name: str
    study: str
    band: int
    load: object
    what: str
    pairs: int = None
    resonance: float = 1.0


@dataclass
class Result:
    case: Case
    db: float
    passive: float
    switched: float
    firings: int
    pairs: int


def run(case):
    """Held-passive over switched peak-to-peak over the last ten cycles of the load's line, in dB."""
    loop = circuit.typical(case.band, case.pairs)
    # Scale only the inductance. rail.load_frequency stays at band centre,
    # where simulate sets the comparator level from V_SW.
    loop.rail.inductance /= case.resonance ** 2
    switched = simulate(loop, DURATION[case.band], STEP, load=case.load)
    held = simulate(loop, DURATION[case.band], STEP, passive=True, load=case.load)
    passive_pp = peak_to_peak(held, case.load.line)
    switched_pp = peak_to_peak(switched, case.load.line)
    return Result(case, 20 * math.log10(passive_pp / switched_pp), passive_pp, switched_pp,
                  len(switched.fires), loop.pairs.enabled)


def recommended(result):
    return result.pairs == circuit.ENABLED[result.case.band]


def describe(result):
    """The case's line, flagged where the damper rings the rail harder than passive."""
    case = result.case
    pairs = f"{result.pairs} pair" + ("s" if result.pairs != 1 else "")
    text = (f"{case.name}: {result.db:.2f} dB (loop model, typical {BANDS[case.band]} band, {pairs}, "
            f"{case.what}; passive {1e3 * result.passive:.0f} mV, switched {1e3 * result.switched:.0f} mV "
            f"peak-to-peak, {result.firings} firings)")
    if result.db < 0:
        text += (" FAIL: rings the rail harder than passive" if recommended(result)
                 else " below passive, outside the recommended setting")
    return text


def failed(result):
    return result.db < 0 and recommended(result)


# cases of each study

def centre(band):
    return circuit.typical(band).rail.load_frequency


def gated_cases():
    cases = []
    for band, patterns in GATED.items():
        f0 = centre(band)
        for clock, on, every, spread in patterns:
            shape = GatedClock(clock, on, every, spread=spread)
            load = replace(shape, peak=SPEC_LOAD[band] / shape.line_amplitude())
            arrangement = "spread" if spread else "burst"
            hit = "f_clk N/M" if spread else "f_clk/M"
            what = (f"{clock / 1e6:.0f} MHz clock on {on} of every {every} cycles ({arrangement}), "
                    f"{1e3 * load.peak:.1f} mA pulses, {hit} = {load.line / 1e6:.2f} MHz ({load.line / f0:.3f} f0) "
                    f"carrying {1e3 * SPEC_LOAD[band]:.1f} mA")
            name = f"gated_{BANDS[band]}_{clock / 1e6:.0f}mhz_{on}of{every}_{arrangement}"
            cases.append(Case(name, "gated", band, load, what))
    return cases


def amplitude_cases():
    cases = []
    for band in BANDS:
        for factor in AMPLITUDES:
            load = Sine(factor * SPEC_LOAD[band], centre(band))
            what = f"{1e3 * load.peak:.2f} mA sine at band centre ({factor:.1f} times the specification's load)"
            cases.append(Case(f"amplitude_{BANDS[band]}_{factor:.1f}x", "amplitude", band, load, what))
    return cases


def off_centre_cases(study):
    """A load at k f0 of the band's specification's amplitude.

    "resonance": the network's inductance moved so that it resonates at k f0,
    the load at the new resonance. "detuned": the band's own network, the
    load moved off its resonance to k f0.
    """
    cases = []
    for band in BANDS:
        for factor in DETUNINGS:
            load = Sine(SPEC_LOAD[band], factor * centre(band))
            if study == "resonance":
                what = (f"network resonant at {factor:.2f} f0 ({load.frequency / 1e6:.2f} MHz), "
                        f"{1e3 * load.peak:.1f} mA sine there")
                extra = {"resonance": factor}
            else:
                what = (f"{1e3 * load.peak:.1f} mA sine at {factor:.2f} f0 ({load.frequency / 1e6:.2f} MHz) "
                        f"on the band's network")
                extra = {}
            cases.append(Case(f"{study}_{BANDS[band]}_{factor:.2f}f0", study, band, load, what, **extra))
    return cases


# largest suppressible load

def equation_load(band, pairs, restored=False):
    """The charge equation's largest load at the band's centre, supply, MIM and V_SW."""
    figures = circuit.TYPICAL[band]
    form = charge.suppressible_load_with_restore if restored else charge.suppressible_load
    return form(centre(band), pairs, figures["capacitance"], figures["supply"], figures["threshold"])


def search_case(band, pairs, current, label):
    load = Sine(current, centre(band))
    what = f"{1e3 * current:.2f} mA sine at band centre"
    return Case(f"largest_{BANDS[band]}_{pairs}pair_{label}", "largest", band, load, what, pairs=pairs)


def bracket(points, floor=FLOOR_DB):
    """(low, high) around the largest load that holds floor dB, from (load, dB) points.

    low is the largest load at or above floor and high the next larger load;
    high is None when low is the largest load given, and the whole bracket is
    None when no load reaches floor.
    """
    points = sorted(points)
    holding = [k for k, (_, db) in enumerate(points) if db >= floor]
    if not holding:
        return None
    last = holding[-1]
    high = points[last + 1][0] if last + 1 < len(points) else None
    return points[last][0], high


def narrow(low, high, current, db, floor=FLOOR_DB):
    """One bisection step: current becomes the new low if it holds floor dB, else the new high."""
    return (current, high) if db >= floor else (low, current)


def search_points(results, band, pairs):
    """(load, dB) of every band-centre sine run at this band and pair count, the amplitude sweep's included."""
    return [(result.case.load.peak, result.db) for result in results
            if result.case.study in ("largest", "amplitude") and result.case.band == band and result.pairs == pairs]


def dips(points, low, floor=FLOOR_DB):
    """Loads under low that miss floor dB although a lighter load holds it."""
    holding = [load for load, db in points if db >= floor]
    return sorted(load for load, db in points if holding and min(holding) < load < low and db < floor)


def largest_lines(band, pairs, points):
    name = f"largest_load_{BANDS[band]}_{pairs}pair"
    dumped = equation_load(band, pairs)
    restored = equation_load(band, pairs, restored=True)
    lines = [f"{name}_equation: {1e3 * dumped:.1f} mA (charge.py: pi f0 n C/2 (Vdd - V_SW), the dump alone against "
             f"I/(pi f0) a half period)",
             f"{name}_with_restore: {1e3 * restored:.1f} mA (charge.py: the seed paper's equation 10, dump and "
             f"restore against 2I/(pi f0) a cycle)"]
    found = bracket(points)
    if found is None:
        top = max(load for load, _ in points)
        lines.append(f"{name}_model: none (loop model: under {FLOOR_DB:.0f} dB at every load run, up to "
                     f"{1e3 * top:.1f} mA)")
        return lines
    low, high = found
    if high is None:
        lines.append(f"{name}_model: above {1e3 * low:.1f} mA (loop model: still {FLOOR_DB:.0f} dB or more at the "
                     f"largest load run)")
        return lines
    middle = 0.5 * (low + high)
    text = (f"{name}_model: {1e3 * middle:.1f} mA (loop model: the heaviest load that holds {FLOOR_DB:.0f} dB lies "
            f"between {1e3 * low:.1f} and {1e3 * high:.1f} mA after {BISECTION_STEPS} bisection steps; "
            f"{middle / dumped:.2f} times the dump equation")
    lighter = dips(points, low)
    if lighter:
        loads = ", ".join(f"{1e3 * load:.1f}" for load in lighter)
        text += f"; also under {FLOOR_DB:.0f} dB at the lighter {loads} mA"
    lines.append(text + ")")
    return lines


# false triggers from the detector's noise

def parse_noise(text):
    """Each band's figures from the lines "det_noise tt band=B: name=value, ..."."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"det_noise (\S+?)(?: band=([0-9.]+))?: (.*)$", line.strip())
        if not match:
            continue
        _, band, rest = match.groups()
        band = 1 if band is None else int(round(float(band)))
        values = {}
        for item in rest.split(", "):
            name, equals, value = item.partition("=")
            if not equals:
                raise ValueError(f"det_noise: unparsed figure '{item}' in: {line}")
            try:
                values[name.strip()] = float(value)
            except ValueError:
                raise ValueError(f"det_noise: {name.strip()} is not a number in: {line}") from None
            if not math.isfinite(values[name.strip()]):
                raise ValueError(f"det_noise: {name.strip()} is not finite in: {line}")
        missing = [name for name in NOISE_FIGURES if name not in values]
        if missing:
            raise ValueError(f"det_noise: {', '.join(missing)} missing in: {line}")
        figures[band] = values
    for band, band_name in BANDS.items():
        if band not in figures:
            raise ValueError(f"det_noise printed no figures for the {band_name} band")
    return figures


def rms_frequency(low, high):
    """sqrt(m2/m0) of noise flat from low to high (Hz): sqrt((high^3 - low^3) / (3 (high - low)))."""
    if not 0 <= low < high:
        raise ValueError(f"band limits must satisfy 0 <= low < high, got {low!r} and {high!r}")
    return math.sqrt((high ** 3 - low ** 3) / (3 * (high - low)))


def crossing_rate_log10(level, sigma, frequency):
    """log10 of Rice's rate nu = f_rms exp(-V^2 / (2 sigma^2)), in log10(1/s)."""
    if not (level > 0 and sigma > 0 and frequency > 0):
        raise ValueError(f"level, sigma and f_rms must be above 0, got {level!r}, {sigma!r}, {frequency!r}")
    return math.log10(frequency) - level ** 2 / (2 * sigma ** 2) / math.log(10)


def noise_lines(figures):
    lines = []
    made = "det_noise at tt on the schematic"
    for band, band_name in BANDS.items():
        values = figures[band]
        if values["resistor_noise_uv"] <= 0:
            raise ValueError(f"det_noise: the poly resistors make no noise in .noise ({band_name} band)")
        gain = 10 ** (values["gain_y_db"] / 20)
        sigma = 1e-6 * values["onoise_total_uv"] / gain
        low, high = 1e6 * values["noise_low_mhz"], 1e6 * values["noise_high_mhz"]
        frms = rms_frequency(low, high)
        level = circuit.TYPICAL[band]["threshold"]
        rate = crossing_rate_log10(level, sigma, frms)
        name = f"noise_{band_name}"
        lines += [
            f"{name}_output: {values['onoise_total_uv']:.1f} uV rms ({made}: .noise at y, 1 MHz to 10 GHz)",
            f"{name}_gain_y: {values['gain_y_db']:.2f} dB ({made}: AC from the rail to y at band centre)",
            f"{name}_rail: {1e6 * sigma:.1f} uV rms (output noise over the band-centre gain, in the rail's terms, "
            f"since y's threshold is V_SW times that gain)",
            f"{name}_frms: {frms / 1e6:.0f} MHz (flat band between the output density's half-power limits, "
            f"{low / 1e6:.0f} and {high / 1e6:.0f} MHz: sqrt((f2^3 - f1^3) / (3 (f2 - f1))))",
            f"{name}_frms_spectral: {values['spectral_frms_mhz']:.0f} MHz ({made}: sqrt(m2/m0) of the output "
            f"density over 1 MHz to 10 GHz, for comparison)",
            f"{name}_margin: {level / sigma:.0f} sigma (V_SW of {1e3 * level:.0f} mV over the rail noise)",
            f"false_trigger_{band_name}_rate: 10^{rate:.1f} per s (estimate from .noise, not a simulation: Rice's "
            f"formula f_rms exp(-V_SW^2 / (2 sigma^2)) for the level path alone, which det also ANDs with the "
            f"phase path; ngspice has no periodic noise analysis and its devices are silent in transient)",
        ]
    return lines


def false_triggers():
    """Runs det_noise through signoff and gives its lines; ValueError when it gives no usable figures."""
    try:
        done = subprocess.run(NOISE_COMMAND, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise ValueError("signoff is not on the path") from None
    if done.returncode != 0:
        raise ValueError(f"signoff sim det_noise exited with {done.returncode}: {done.stderr.strip()}")
    return noise_lines(parse_noise(done.stdout))


# study

def print_line(text):
    print(text, flush=True)


def worst_line(study, band, results, unit_text):
    chosen = [result for result in results if result.case.study == study and result.case.band == band]
    worst = min(chosen, key=lambda result: result.db)
    text = (f"{study}_{BANDS[band]}_worst: {worst.db:.2f} dB at {worst.case.name} (loop model, worst of "
            f"{len(chosen)} {unit_text})")
    if worst.db < 0:
        text += " FAIL: the damper rings the rail harder than passive"
    return text


def write_csv(results, path):
    columns = ("case", "study", "band", "pairs", "load", "load_peak_ma", "line_mhz", "resonance_mhz",
               "passive_mv", "switched_mv", "suppression_db", "firings")
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for result in results:
            case = result.case
            resonance = case.resonance * centre(case.band)
            writer.writerow((case.name, case.study, BANDS[case.band], result.pairs, case.what,
                             f"{1e3 * case.load.peak:.4f}", f"{case.load.line / 1e6:.4f}", f"{resonance / 1e6:.4f}",
                             f"{1e3 * result.passive:.3f}", f"{1e3 * result.switched:.3f}", f"{result.db:.3f}",
                             result.firings))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    # failures are runs that could not be made; misses are results below passive, which are recorded, not hidden
    failures, misses = 0, 0

    # print one pair's charge
    figures = circuit.TYPICAL[1]
    capacitance, supply = figures["capacitance"], figures["supply"]
    made = f"charge.py at {1e12 * capacitance:.0f} pF, {supply:.2f} V and a 50 mV droop"
    print_line(f"dump_charge: {1e12 * charge.dump(capacitance, supply, 0.05):.2f} pC ({made}: C/2 (Vdd - dV))")
    print_line(f"restore_charge: {1e12 * charge.restore(capacitance, supply, 0.05):.2f} pC ({made}: C (Vdd - dV))")
    print_line(f"passive_charge: {1e12 * charge.passive(capacitance, 0.05):.2f} pC ({made}: 2C dV)")
    print_line(f"boost: {charge.boost(supply, 0.05):.2f} ({made}: dump over passive; the boost bench also counts "
               f"the droop's own charge, so its ideal is {charge.boost(supply, 0.05) + 1:.2f})")

    # run det_noise in both bands before the pool starts
    print_line("det_noise: " + " ".join(NOISE_COMMAND))
    try:
        for line in false_triggers():
            print_line(line)
    except ValueError as error:
        print_line(f"false_trigger: FAIL ({error})")
        failures += 1

    # run the gated clocks, sweeps and search grid as one batch
    grid_cases = [search_case(band, pairs, factor * equation_load(band, pairs), f"grid_{factor:.2f}x")
                  for band in BANDS for pairs in PAIR_COUNTS for factor in GRID]
    cases = gated_cases() + amplitude_cases() + off_centre_cases("resonance") + off_centre_cases("detuned") + grid_cases
    print_line(f"studies: {len(cases)} model cases and {BISECTION_STEPS} bisection rounds on {args.jobs} jobs, "
               f"{1e12 * STEP:.0f} ps step, {1e9 * DURATION[1]:.0f} ns high band, {1e9 * DURATION[0]:.0f} ns low band")
    results = []
    with ProcessPoolExecutor(args.jobs) as pool:
        for result in pool.map(run, cases):
            results.append(result)
            print_line(describe(result))
            misses += failed(result)

        for study, unit_text in SWEEPS:
            for band in BANDS:
                print_line(worst_line(study, band, results, unit_text))

        # bisect every search a round at a time
        searches = {(band, pairs): bracket(search_points(results, band, pairs))
                    for band in BANDS for pairs in PAIR_COUNTS}
        for step in range(1, BISECTION_STEPS + 1):
            live = [key for key, found in searches.items() if found is not None and found[1] is not None]
            round_cases = [search_case(band, pairs, 0.5 * sum(searches[band, pairs]), f"step{step}")
                           for band, pairs in live]
            for key, result in zip(live, pool.map(run, round_cases)):
                results.append(result)
                print_line(describe(result))
                searches[key] = narrow(*searches[key], result.case.load.peak, result.db)

    for band in BANDS:
        for pairs in PAIR_COUNTS:
            for line in largest_lines(band, pairs, search_points(results, band, pairs)):
                print_line(line)

    write_csv(results, OUT / "studies.csv")
    print_line(f"studies: {len(results)} model cases in {OUT.relative_to(ROOT) / 'studies.csv'}, "
               f"{misses} cases worse than passive (FAIL above), {failures} runs that could not be made")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
