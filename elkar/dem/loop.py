# Delta-sigma loop with a DEM-driven DAC

import argparse
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

from elkar.dem.models import (ELEMENTS, ClaSelector, DerSelector, DwaSelector, IlaSelector, addition_step,
                              rotation_step)

# coefficients of section IV, Table 4 of the paper, under the CIFB names of the plan
INPUT_GAINS = (1.2636, 0.0, 0.0, 0.0)
DAC_GAINS = (1.4881, 1.5857, 1.6966)
STAGE_GAINS = (0.2201, 0.5325, 0.6753)
RESONATOR_GAIN = 0.0027

# clock, band and tone
CLOCK_HZ = 8.192e6
OSR = 64
SAMPLES = 2 ** 15
STARTUP = 1024
TONE_HZ = 20e3
FULL_SCALE = 3.0
# Take -6 dBFS as half the quantizer's outer level, so the tone in the feedback is 1.5 levels.
TONE_LEVELS = FULL_SCALE / 2
# Scale the input by a1 / b1 because the in-band STF is b1 / a1 (0.849), not 1.
TONE_INPUT = TONE_LEVELS * DAC_GAINS[0] / INPUT_GAINS[0]

# quantizer and DEM
LEVELS = (-3, -1, 1, 3)
DER_SEED = 1
SCHEMES = ("ideal", "none", "der", "cla", "ila_rot", "ila_add", "dwa")

# spectrum bins
DC_BINS = 3
LOBE = 1
DIVERGED = 1e3
# Floor the DAC error because an exact DAC gives none, and -inf would not parse as a figure.
ERROR_FLOOR_DBC = -200.0

CURRENT = re.compile(r"element(\d+)_ua")
LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*")


class LoopError(ValueError):
    pass


def report(text):
    print(f"loop: {text}", flush=True)


def state_space():
    """State equations of the loop, x(n + 1) = A x(n) + B [u(n), f(n)] and y(n) = C x(n) + D u(n).

    f is the DAC output in level units. x1 and x2 are delaying integrators. x3 integrates
    without delay on the new x2, so the resonator x2, x3 has its zero on the unit circle at
    cos(theta) = 1 - g1 c2 / 2, about sqrt(g1 c2).
    """
    b1, b2, b3, b4 = INPUT_GAINS
    a1, a2, a3 = DAC_GAINS
    c1, c2, c3 = STAGE_GAINS
    g1 = RESONATOR_GAIN
    a = np.array([[1.0, 0.0, 0.0],
                  [c1, 1.0, -g1],
                  [c2 * c1, c2, 1.0 - c2 * g1]])
    b = np.array([[b1, -a1],
                  [b2, -a2],
                  [b3 + c2 * b2, -(a3 + c2 * a2)]])
    c = np.array([0.0, 0.0, c3])
    d = b4
    return a, b, c, d


def ntf(frequencies):
    """Noise transfer function of the state equations at frequencies in cycles per clock, quantizer gain 1."""
    a, b, c, _ = state_space()
    values = []
    for frequency in np.atleast_1d(frequencies):
        z = np.exp(2j * np.pi * frequency)
        loop_gain = c @ np.linalg.solve(z * np.eye(3) - a, b[:, 1])
        values.append(1 / (1 - loop_gain))
    return np.array(values)


def ntf_facts():
    a, b, c, _ = state_space()
    zeros = np.linalg.eigvals(a)
    poles = np.linalg.eigvals(a + np.outer(b[:, 1], c))
    grid = np.linspace(0, 0.5, 4097)[1:]
    return {
        "ntf_zero_rad": float(np.max(np.angle(zeros))),
        "ntf_zero_band": float(np.max(np.angle(zeros)) / (np.pi / OSR)),
        "ntf_pole_radius": float(np.max(np.abs(poles))),
        "ntf_hinf": float(np.max(np.abs(ntf(grid)))),
    }


def quantize(y):
    level = 2 * math.floor(0.5 * y) + 1
    if level > LEVELS[-1]:
        return LEVELS[-1]
    if level < LEVELS[0]:
        return LEVELS[0]
    return level


def dac_output(weights, selection):
    # half the selected minus the unselected, in level units
    total = sum(weights)
    chosen = sum(weights[k] for k in selection)
    return (2 * chosen - total) / 2


def feedback_rule(scheme, weights, seed):
    if scheme == "ideal":
        return float
    if scheme == "none":
        table = {level: dac_output(weights, range(level + ELEMENTS // 2)) for level in LEVELS}
        return table.__getitem__
    selectors = {
        "der": lambda: DerSelector(seed),
        "cla": ClaSelector,
        "ila_rot": lambda: IlaSelector(rotation_step),
        "ila_add": lambda: IlaSelector(addition_step),
        "dwa": DwaSelector,
    }
    if scheme not in selectors:
        raise LoopError(f"unknown scheme {scheme!r}, not one of {', '.join(SCHEMES)}")
    select = selectors[scheme]().select
    return lambda level: dac_output(weights, select(level + ELEMENTS // 2))


def tone_bin(samples):
    return round(TONE_HZ / CLOCK_HZ * samples)


def simulate(weights, scheme, samples=SAMPLES, startup=STARTUP, seed=DER_SEED):
    """Run the loop and return the quantizer levels v and the DAC error f - v after the start-up."""
    feedback = feedback_rule(scheme, weights, seed)
    a, b, c, d = state_space()
    (a11, a12, a13), (a21, a22, a23), (a31, a32, a33) = a.tolist()
    (bu1, bf1), (bu2, bf2), (bu3, bf3) = b.tolist()
    c1, c2, c3 = c.tolist()
    clocks = np.arange(startup + samples)
    drive = (TONE_INPUT * np.sin(2 * np.pi * tone_bin(samples) * clocks / samples)).tolist()

    # Feed the one DAC into all three feedbacks. The errors of the inner two are shaped by the loop.
    x1 = x2 = x3 = 0.0
    levels = []
    errors = []
    for n, u in enumerate(drive):
        y = c1 * x1 + c2 * x2 + c3 * x3 + d * u
        if not abs(y) < DIVERGED:
            raise LoopError(f"scheme {scheme}: the loop diverged at clock {n}, quantizer input {y:.3g}")
        level = quantize(y)
        f = feedback(level)
        levels.append(level)
        errors.append(f - level)
        x1, x2, x3 = (a11 * x1 + a12 * x2 + a13 * x3 + bu1 * u + bf1 * f,
                      a21 * x1 + a22 * x2 + a23 * x3 + bu2 * u + bf2 * f,
                      a31 * x1 + a32 * x2 + a33 * x3 + bu3 * u + bf3 * f)
    return np.array(levels[startup:], dtype=float), np.array(errors[startup:])


def power_spectrum(values):
    """One-sided spectrum, scaled so that bins sum to power for a tone over its lobe and for noise."""
    count = len(values)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    spectrum = np.abs(np.fft.rfft(values * window)) ** 2
    return 2 * spectrum / (count * np.sum(window ** 2))


def bins(samples):
    """Band, tone lobe, DC and noise bins for a record length."""
    band = samples // (2 * OSR)
    tone = tone_bin(samples)
    lobe = set(range(tone - LOBE, tone + LOBE + 1))
    dc = set(range(DC_BINS))
    noise = [k for k in range(band + 1) if k not in lobe and k not in dc]
    return band, tone, sorted(lobe), noise


def group(power, centre):
    return float(np.sum(power[centre - LOBE:centre + LOBE + 1]))


def band_powers(power):
    """Tone power over its lobe and the in-band power of everything else but DC."""
    _, _, lobe, noise = bins(2 * (len(power) - 1))
    return float(np.sum(power[lobe])), float(np.sum(power[noise]))


def figures(scheme, levels, errors):
    power = power_spectrum(levels)
    band, tone, lobe, noise = bins(len(levels))
    signal, rest = band_powers(power)

    # find the largest spur group clear of the tone and DC
    excluded = set(lobe) | set(range(DC_BINS))
    spurs = [group(power, k) for k in range(DC_BINS + LOBE, band - LOBE + 1)
             if not excluded & set(range(k - LOBE, k + LOBE + 1))]

    # read the DAC error in band; its transfer to v is NTF - 1, within 0.001 of -1 in band
    dac_error = float(np.sum(power_spectrum(errors)[noise]))
    return {
        f"sndr_{scheme}_db": 10 * math.log10(signal / rest),
        f"sfdr_{scheme}_db": 10 * math.log10(signal / max(spurs)),
        f"h2_{scheme}_dbc": 10 * math.log10(group(power, 2 * tone) / signal),
        f"h3_{scheme}_dbc": 10 * math.log10(group(power, 3 * tone) / signal),
        f"dac_error_{scheme}_dbc": max(10 * math.log10(max(dac_error / signal, 1e-30)), ERROR_FLOOR_DBC),
    }


def check_currents(currents):
    if len(currents) != ELEMENTS:
        raise LoopError(f"{len(currents)} element currents, not {ELEMENTS}")
    for k, current in enumerate(currents, start=1):
        if not (isinstance(current, (int, float)) and math.isfinite(current) and current > 0):
            raise LoopError(f"the current of element {k} is not a positive number: {current!r}")
    return list(currents)


def weights_of(currents):
    mean = sum(currents) / len(currents)
    return [current / mean for current in currents]


def run(currents, schemes=SCHEMES, samples=SAMPLES, startup=STARTUP, seed=DER_SEED, progress=report):
    """Figures of each scheme for element currents in A, or in any one unit."""
    weights = weights_of(check_currents(currents))
    for scheme in schemes:
        if scheme not in SCHEMES:
            raise LoopError(f"unknown scheme {scheme!r}, not one of {', '.join(SCHEMES)}")
    result = {}
    for scheme in schemes:
        progress(f"scheme {scheme}")
        levels, errors = simulate(weights, scheme, samples, startup, seed)
        result.update(figures(scheme, levels, errors))
    return result


def worst(values):
    """The lowest of the values, which must be finite numbers."""
    values = list(values)
    if not values:
        raise LoopError("no values to take the worst of")
    for value in values:
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise LoopError(f"the value {value!r} is not a finite number")
    return min(values)


def read_currents(path):
    """Element currents in A from lines such as `element1_ua = 2.0007`, as the static bench prints.

    Blank lines and lines starting with # are skipped. Other `name = value` lines are allowed
    and ignored, so the static bench's whole list of figures can be given.
    """
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"the current file {path} does not exist")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = LINE.fullmatch(line)
        if not match:
            raise LoopError(f"line {number} of {path} is not `name = value`: {line!r}")
        name, text = match.groups()
        element = CURRENT.fullmatch(name)
        if not element:
            continue
        try:
            value = float(text)
        except ValueError:
            raise LoopError(f"line {number} of {path}: {name} is not a number: {text!r}") from None
        if not (math.isfinite(value) and value > 0):
            raise LoopError(f"line {number} of {path}: {name} is not a positive finite current: {text}")
        if name in found:
            raise LoopError(f"line {number} of {path}: {name} is given twice")
        found[name] = value * 1e-6
    wanted = [f"element{k}_ua" for k in range(1, ELEMENTS + 1)]
    if len(found) != ELEMENTS:
        raise LoopError(f"{len(found)} element currents in {path}, not {ELEMENTS}")
    missing = [name for name in wanted if name not in found]
    if missing:
        raise LoopError(f"{path} lacks {', '.join(missing)}")
    return [found[name] for name in wanted]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the delta-sigma loop on given DAC element currents.")
    parser.add_argument("currents", type=Path, help="lines element1_ua = value to element8_ua = value")
    parser.add_argument("--scheme", action="append", choices=SCHEMES, help="a scheme to run; all unless given")
    args = parser.parse_args(argv)

    # read the currents and run each scheme
    try:
        report(f"reading {args.currents}")
        currents = read_currents(args.currents)
        start = time.perf_counter()
        result = run(currents, schemes=args.scheme or SCHEMES)
        report(f"{len(args.scheme or SCHEMES)} schemes took {time.perf_counter() - start:.1f} s")
    except LoopError as error:
        print(f"loop: error: {error}", file=sys.stderr, flush=True)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
