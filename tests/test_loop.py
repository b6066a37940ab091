# Delta-sigma loop tests

import math
from pathlib import Path

import numpy as np
import pytest

from elkar.dem import loop
from elkar.dem.models import (ClaSelector, CountError, DerSelector, DwaSelector, IlaSelector, addition_step,
                              rotation_step)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
EQUAL = [2e-6] * 8
# Put the high element fourth: it is used only by levels +1 and +3, so its error bends the
# transfer. The first element is used by every level and would give only a gain and an offset.
ELEMENT4_HIGH = [2e-6, 2e-6, 2e-6, 2.02e-6, 2e-6, 2e-6, 2e-6, 2e-6]


def report(text):
    print(f"test_loop: {text}", flush=True)


def db(power):
    return 10 * math.log10(power)


def hand_ntf(frequencies):
    # Derive by hand from the integrators: x1 and x2 delay, x3 integrates the new x2.
    a1, a2, a3 = loop.DAC_GAINS
    c1, c2, c3 = loop.STAGE_GAINS
    g1 = loop.RESONATOR_GAIN
    z = np.exp(2j * np.pi * np.asarray(frequencies))
    resonator = (z - 1) ** 2 + g1 * c2 * z
    feedback = c3 * (c1 * c2 * a1 * z + c2 * a2 * z * (z - 1) + a3 * (z - 1) ** 2)
    return (z - 1) * resonator / ((z - 1) * resonator + feedback)


@pytest.fixture(scope="module")
def ideal_run():
    report("running the ideal DAC with equal elements")
    weights = loop.weights_of(EQUAL)
    return loop.simulate(weights, "ideal")


@pytest.fixture(scope="module")
def element4_high():
    report("running ideal and no DEM with element 4 1 % high")
    return loop.run(ELEMENT4_HIGH, schemes=("ideal", "none"), progress=report)


# NTF of the state equations

def test_ntf_matches_the_hand_derivation():
    frequencies = np.linspace(1e-4, 0.5, 257)
    difference = np.max(np.abs(loop.ntf(frequencies) - hand_ntf(frequencies)))
    report(f"largest difference of the state-space and hand NTF {difference:.2e}")
    assert difference < 1e-9


def test_ntf_zero_poles_and_gain():
    facts = loop.ntf_facts()
    report(f"zero {facts['ntf_zero_rad']:.4f} rad, {facts['ntf_zero_band']:.3f} of the band, "
           f"poles within {facts['ntf_pole_radius']:.3f}, H-infinity {facts['ntf_hinf']:.2f}")
    assert facts["ntf_zero_rad"] == pytest.approx(math.sqrt(loop.RESONATOR_GAIN * loop.STAGE_GAINS[1]), rel=1e-3)
    assert facts["ntf_zero_band"] == pytest.approx(0.77, abs=0.005)
    assert facts["ntf_pole_radius"] < 0.8
    assert 3.0 < facts["ntf_hinf"] < 3.5


# Quantizer and DAC

@pytest.mark.parametrize("value, level", (
    (-100.0, -3), (-2.01, -3), (-1.99, -1), (-0.01, -1), (0.01, 1), (1.99, 1), (2.01, 3), (100.0, 3),
))
def test_quantizer_levels(value, level):
    report(f"quantizer input {value} gives level {level}")
    assert loop.quantize(value) == level


@pytest.mark.parametrize("scheme", loop.SCHEMES)
def test_equal_elements_feed_back_the_level(scheme):
    report(f"{scheme}: equal elements feed back the level itself")
    feedback = loop.feedback_rule(scheme, [1.0] * 8, loop.DER_SEED)
    levels = [-3, 3, -1, 1, 1, 3, -3, -1] * 4
    assert [feedback(level) for level in levels] == levels


def test_no_dem_takes_the_first_elements():
    # Raise element 1 by 0.08 and lower the others by 0.01: every level uses element 1.
    weights = [1.08] + [0.99] * 7
    feedback = loop.feedback_rule("none", weights, loop.DER_SEED)
    expected = {level: level + (0.08 - 0.01 * (level + 3) + 0.01 * (4 - level)) / 2 for level in loop.LEVELS}
    report(f"no DEM feeds back {[round(feedback(level), 4) for level in loop.LEVELS]}")
    for level in loop.LEVELS:
        assert feedback(level) == pytest.approx(expected[level], abs=1e-12)


def test_start_up_is_discarded():
    weights = loop.weights_of(EQUAL)
    whole, _ = loop.simulate(weights, "ideal", samples=4096, startup=0)
    late, _ = loop.simulate(weights, "ideal", samples=4096, startup=256)
    report("the run after 256 start-up clocks continues the run from clock 0")
    assert np.array_equal(late[:4096 - 256], whole[256:])


@pytest.mark.parametrize("make", (lambda: DerSelector(1), ClaSelector, lambda: IlaSelector(rotation_step),
                                  lambda: IlaSelector(addition_step), DwaSelector))
@pytest.mark.parametrize("count", (9, -1))
def test_step_wise_selector_refuses_a_count_out_of_range(make, count):
    selector = make()
    report(f"{type(selector).__name__} refuses count {count} on the third clock")
    selector.select(1)
    selector.select(8)
    with pytest.raises(CountError, match=rf"cycle 3: count {count} is outside 0 to 8"):
        selector.select(count)


# Second calculation for SNDR

def test_ideal_noise_matches_the_ntf_integral(ideal_run):
    levels, errors = ideal_run
    samples = len(levels)
    power = loop.power_spectrum(levels)
    signal, noise = loop.band_powers(power)
    _, tone, _, noise_bins = loop.bins(samples)

    # take out the quantizer's own harmonics, which the uniform error model leaves out
    harmonics = loop.group(power, 2 * tone) + loop.group(power, 3 * tone)
    quantization = noise - harmonics

    # add up the shaped noise of a uniform error of step 2, power 1/3, over the same bins
    kept = [k for k in noise_bins if min(abs(k - 2 * tone), abs(k - 3 * tone)) > loop.LOBE]
    expected = np.sum(np.abs(hand_ntf(np.array(kept) / samples)) ** 2) * (1 / 3) * 2 / samples
    report(f"in-band noise {db(noise):.2f} dB, without the harmonics {db(quantization):.2f} dB, "
           f"NTF integral {db(expected):.2f} dB, tone {db(signal):.2f} dB")
    assert np.all(errors == 0)
    assert abs(db(quantization) - db(expected)) < 2.0
    assert db(signal) == pytest.approx(db(loop.TONE_LEVELS ** 2 / 2), abs=0.05)

    # check the SNDR figure against the same powers
    sndr = loop.figures("ideal", levels, errors)["sndr_ideal_db"]
    report(f"SNDR {sndr:.2f} dB against {db(signal / noise):.2f} dB from the powers")
    assert sndr == pytest.approx(db(signal / noise), abs=1e-9)


# Second calculation for the spur

def test_dac_error_explains_the_drop_of_sndr(element4_high):
    ideal = element4_high["sndr_ideal_db"]
    measured = element4_high["sndr_none_db"]
    error = element4_high["dac_error_none_dbc"]
    predicted = -db(10 ** (-ideal / 10) + 10 ** (error / 10))
    report(f"ideal SNDR {ideal:.2f} dB, DAC error {error:.2f} dBc, predicted SNDR {predicted:.2f} dB, "
           f"measured {measured:.2f} dB")
    assert ideal - measured > 10
    assert abs(predicted - measured) < 1.0


def test_second_harmonic_rises_without_dem(element4_high):
    report(f"second harmonic {element4_high['h2_ideal_dbc']:.2f} dBc ideal, "
           f"{element4_high['h2_none_dbc']:.2f} dBc without DEM")
    assert element4_high["h2_none_dbc"] > element4_high["h2_ideal_dbc"] + 10


def test_sfdr_lies_between_sndr_and_the_harmonics(element4_high):
    for scheme in ("ideal", "none"):
        sfdr = element4_high[f"sfdr_{scheme}_db"]
        harmonics = max(element4_high[f"h2_{scheme}_dbc"], element4_high[f"h3_{scheme}_dbc"])
        report(f"{scheme}: SNDR {element4_high[f'sndr_{scheme}_db']:.2f} dB, SFDR {sfdr:.2f} dB, "
               f"largest harmonic {harmonics:.2f} dBc")
        assert element4_high[f"sndr_{scheme}_db"] < sfdr <= -harmonics + 1e-9


# DWA

def test_dwa_with_equal_elements_gives_the_ideal_sndr():
    result = loop.run(EQUAL, schemes=("ideal", "dwa"), progress=report)
    report(f"SNDR {result['sndr_ideal_db']:.2f} dB ideal, {result['sndr_dwa_db']:.2f} dB DWA")
    assert abs(result["sndr_dwa_db"] - result["sndr_ideal_db"]) < 0.5


def test_dwa_beats_no_dem_with_a_spread():
    currents = loop.read_currents(CASES / "loop_spread_currents.txt")
    result = loop.run(currents, schemes=("none", "dwa"), progress=report)
    report(f"0.5 % spread: SNDR {result['sndr_none_db']:.2f} dB without DEM, {result['sndr_dwa_db']:.2f} dB DWA")
    assert result["sndr_dwa_db"] > result["sndr_none_db"] + 10


def test_every_scheme_gives_its_figures():
    result = loop.run(EQUAL, samples=2 ** 12, startup=256, progress=report)
    names = [f"{figure}_{scheme}_{unit}" for scheme in loop.SCHEMES
             for figure, unit in (("sndr", "db"), ("sfdr", "db"), ("h2", "dbc"), ("h3", "dbc"))]
    report(f"{len(result)} figures for {len(loop.SCHEMES)} schemes")
    assert set(names) <= set(result)
    assert all(math.isfinite(value) for value in result.values())


# Worst of several

@pytest.mark.parametrize("values", ([96.2, 69.3], [69.3, 96.2]))
def test_worst_takes_the_lowest_in_either_order(values):
    report(f"worst of {values}")
    assert loop.worst(values) == 69.3


@pytest.mark.parametrize("values", ([], [90.0, math.nan], [math.nan, 90.0]))
def test_worst_refuses_no_or_unordered_values(values):
    report(f"worst of {values} fails")
    with pytest.raises(loop.LoopError):
        loop.worst(values)


# Current files

def test_main_prints_progress_and_figures(capsys):
    status = loop.main([str(CASES / "loop_equal_currents.txt"), "--scheme", "ideal", "--scheme", "dwa"])
    output = capsys.readouterr().out
    report(f"main returned {status}")
    assert status == 0
    assert "loop: scheme dwa" in output
    assert "sndr_dwa_db = " in output


def test_static_figures_read_as_currents():
    currents = loop.read_currents(CASES / "loop_spread_currents.txt")
    report(f"read {len(currents)} currents, the fourth {currents[3]:.4e} A")
    assert currents[3] == pytest.approx(2.015e-6)
    assert len(currents) == 8


@pytest.mark.parametrize("case, message", (
    ("loop_seven_currents.txt", r"7 element currents in .* not 8"),
    ("loop_nine_currents.txt", r"9 element currents in .* not 8"),
    ("loop_garbled_current.txt", r"line 5 of .*: element5_ua is not a number: '2.0O1'"),
    ("loop_nan_current.txt", r"line 2 of .*: element2_ua is not a positive finite current: nan"),
    ("loop_zero_current.txt", r"line 6 of .*: element6_ua is not a positive finite current: 0"),
    ("loop_unparsed_line.txt", r"line 3 of .* is not `name = value`"),
    ("no_such_currents.txt", r"the current file .* does not exist"),
))
def test_bad_current_file_fails(case, message, capsys):
    report(f"{case} fails")
    with pytest.raises(loop.LoopError, match=message):
        loop.read_currents(CASES / case)
    assert loop.main([str(CASES / case)]) == 1
    assert "loop: error:" in capsys.readouterr().err


@pytest.mark.parametrize("currents", (EQUAL[:7], EQUAL[:7] + [0.0], EQUAL[:7] + [-1e-12], EQUAL[:7] + [math.inf]))
def test_run_refuses_bad_currents(currents):
    report(f"run refuses {currents[-1]!r} as the last of {len(currents)} currents")
    with pytest.raises(loop.LoopError):
        loop.run(currents, progress=report)


def test_run_takes_a_tiny_positive_current():
    report("run takes 1e-12 A as the last current")
    assert loop.check_currents(EQUAL[:7] + [1e-12])[-1] == 1e-12


def test_run_refuses_an_unknown_scheme():
    report("run refuses the scheme rotate")
    with pytest.raises(loop.LoopError, match="unknown scheme 'rotate'"):
        loop.run(EQUAL, schemes=("ideal", "rotate"), progress=report)


# spectral figures of a synthetic output against hand values
@pytest.mark.parametrize("second_dbc, third_dbc", [(-80.0, -90.0), (-90.0, -80.0)])
def test_harmonics_and_spur_against_hand_values(second_dbc, third_dbc):
    count = loop.SAMPLES
    tone = loop.tone_bin(count)
    clocks = np.arange(count)
    amplitude = loop.TONE_LEVELS
    levels = amplitude * np.sin(2 * np.pi * tone * clocks / count)
    for harmonic, dbc in ((2, second_dbc), (3, third_dbc)):
        levels = levels + amplitude * 10 ** (dbc / 20) * np.sin(2 * np.pi * harmonic * tone * clocks / count)
    result = loop.figures("none", levels, np.zeros(count))
    print(f"test_loop: synthetic harmonics {second_dbc} and {third_dbc} dBc give {result}")

    # by hand: the larger harmonic is the spur, and both together are the noise and distortion
    assert result["h2_none_dbc"] == pytest.approx(second_dbc, abs=0.05)
    assert result["h3_none_dbc"] == pytest.approx(third_dbc, abs=0.05)
    assert result["sfdr_none_db"] == pytest.approx(-max(second_dbc, third_dbc), abs=0.05)
    expected = -10 * math.log10(10 ** (second_dbc / 10) + 10 ** (third_dbc / 10))
    assert result["sndr_none_db"] == pytest.approx(expected, abs=0.05)
