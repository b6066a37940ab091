# Unit-cell sizing run

import argparse
import sys
import time
import tomllib
from pathlib import Path

from . import unit as benches
from .errors import SelectionError, SizingError
from .gmid import SWEEP_DRAIN_V, sweep_gmid
from .kit import DEFAULT_KIT, find_kit, model_card_avt
from .mismatch import PAIR_SIZES_UM, measure_avt
from .netlist import Design, Source
from .selection import Figures, choose, order_key, predicted_sigma_pct, rank
from .targets import (
    COMPLIANCE_LIMIT_PCT, CONFIRM_INSTANCES, DROP_CORNERS, LENGTH_RANGE_UM, MAX_CONFIRMATIONS, MIN_HEADROOM_V,
    MIN_WIDTH_UM, MISMATCH_CORNER, OUTPUT_LOW_V, OUTPUT_MID_V, SIGMA_TARGET_PCT, SUPPLY_V, SWITCH_DROP_LIMIT_V,
    UNIT_CURRENT_A, UNIT_CURRENT_RANGE_UA, corner, corner_names, on_grid,
)

WIDTHS_UM = (2.0, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0, 12.0, 16.0, 20.0)
LENGTHS_UM = (4.0, 5.0, 6.0, 8.0, 10.0, 13.0, 16.0, 20.0)
SEGMENTS = (1, 2, 3, 4)
PAIRS_PER_SIZE = 400
PAIR_SEED = 1
CONFIRM_SEED = 2
HEADROOM_BATCH = 30
TABLE_SPAN = 0.25

ROOT = Path(__file__).resolve().parents[2]


def say(text=""):
    print(text, flush=True)


def corner_label(name):
    return f"{name} {corner(name)[3]:g} C"


def mv(value_v):
    return f"{value_v * 1e3:6.1f}"


def candidates():
    sources = [Source(width, length, segments)
               for width in WIDTHS_UM for length in LENGTHS_UM for segments in SEGMENTS]
    for source in sources:
        if (source.width_um < MIN_WIDTH_UM or not LENGTH_RANGE_UM[0] <= source.length_um <= LENGTH_RANGE_UM[1]
                or not on_grid(source.width_um) or not on_grid(source.length_um)):
            raise SizingError(f"candidate {source.label} breaks the template limits or the 0.005 um grid")
    return sources


# Rules

def unit_failures(checks):
    """Reasons why a unit with its own bias fails at any corner, empty if it passes."""
    reasons = []
    for check in checks:
        if check.least_headroom_v < MIN_HEADROOM_V:
            reasons.append(f"headroom {check.least_headroom_v * 1e3:.1f} mV at {check.corner}")
        if check.compliance_pct > COMPLIANCE_LIMIT_PCT:
            reasons.append(f"current change {check.compliance_pct:.3f} % at {check.corner}")
        current_ua = check.current_a[OUTPUT_MID_V] * 1e6
        if not UNIT_CURRENT_RANGE_UA[0] <= current_ua <= UNIT_CURRENT_RANGE_UA[1]:
            reasons.append(f"unit current {current_ua:.3f} uA at {check.corner}")
    return reasons


def confirmed(confirmation, target_pct=SIGMA_TARGET_PCT):
    return confirmation.sigma_pct <= target_pct


# Steps

def fit_mismatch(kit, work):
    card = model_card_avt(kit)
    say(f"sizing: A_VT from {PAIRS_PER_SIZE * len(PAIR_SIZES_UM)} identically biased pairs "
        f"at {corner_label('tt')}, 2 uA each, seed {PAIR_SEED}")
    fit = measure_avt(kit, work / "pairs", PAIRS_PER_SIZE, PAIR_SEED)
    for (width, length), (count, sigma, avt) in fit.by_size.items():
        say(f"  W {width:g} um, L {length:g} um: {count} pairs, sigma(dVGS) {sigma * 1e3:.3f} mV, "
            f"A_VT {avt * 1e3:.3f} mV um")
    say(f"  A_VT fitted = {fit.avt_v_um * 1e3:.3f} mV um over {fit.pairs} pairs, "
        f"model card = {card * 1e3:.3f} mV um (ratio {fit.avt_v_um / card:.3f})")
    return fit, card


def sweep_sources(kit, work, sources):
    say(f"sizing: gm/ID of {len(sources)} source stacks at 2 uA, {SWEEP_DRAIN_V:g} V across the stack")
    gmid = {name: sweep_gmid(kit, name, sources, work / "gmid") for name in corner_names()}

    # drop stacks that cannot carry the unit current with the gate at VDD
    reachable = [source for source in sources if all(gmid[name][source] is not None for name in corner_names())]
    if len(reachable) < len(sources):
        say(f"  {len(sources) - len(reachable)} stacks cannot carry 2 uA with the gate at {SUPPLY_V:g} V "
            f"and are dropped")
    if not reachable:
        raise SizingError("no source candidate carries the unit current")
    for name in corner_names():
        values = [gmid[name][source][0] for source in reachable]
        say(f"  {corner_label(name)}: gm/ID {min(values):.2f} to {max(values):.2f} /V")
    return gmid, reachable


def choose_devices(kit, work):
    say("sizing: switch and cascode options at 2 uA")
    options = benches.characterize(kit, work / "devices")
    switch = benches.choose_switch(options.switch_drop_v)
    cascode = benches.choose_cascode(options.cascode_vdsat_v)
    names = corner_names()
    say(f"  switch on drop at a {OUTPUT_LOW_V:g} V output (mV), limit {SWITCH_DROP_LIMIT_V * 1e3:g} mV at "
        f"{', '.join(DROP_CORNERS)}, least area:")
    for device, drops in options.switch_drop_v.items():
        mark = "  <- chosen" if device == switch else ""
        say(f"    {device.label:22s} " + " ".join(f"{name} {mv(drops[name])}" for name in names) + mark)
    say(f"  cascode vdsat with its source at {benches.CASCODE_SOURCE_V:g} V (mV), least worst corner "
        f"within {benches.CASCODE_VDSAT_TOLERANCE_V * 1e3:g} mV, then least area:")
    for device, values in options.cascode_vdsat_v.items():
        mark = "  <- chosen" if device == cascode else ""
        say(f"    {device.label:22s} " + " ".join(f"{name} {mv(values[name])}" for name in names) + mark)
    return switch, cascode, options


def evaluate_headroom(kit, work, batch, switch, cascode, options, start):
    """Screened bias diode, least headroom and headroom curves of each source in a batch, one sweep per corner."""
    designs = [Design(entry.source, cascode, switch) for entry in batch]
    curves = {name: benches.sweep_headroom(kit, name, designs, work / "headroom", f"headroom_{start}_{name}")
              for name in corner_names()}
    evaluated = []
    for position, entry in enumerate(batch):
        bias, headroom = benches.choose_bias({name: curves[name][position] for name in corner_names()},
                                             options.bias_vcas_v)
        source_curves = {name: curves[name][position] for name in corner_names()}
        evaluated.append((Figures(entry.source, entry.sigma_pct, headroom), bias, source_curves))
    return evaluated


def print_candidates(figures, gmid, chosen):
    low = (1 - TABLE_SPAN) * chosen.source.area_um2
    high = (1 + TABLE_SPAN) * chosen.source.area_um2
    names = corner_names()
    say(f"sizing: candidates of {low:.0f} to {high:.0f} um2 in selection order (area, segments, length, width)")
    say("    source                      area  " + "  ".join(f"gm/ID {name}" for name in names)
        + "  sigma %  headroom mV  verdict")
    for entry in sorted(figures, key=lambda item: order_key(item.source)):
        if not low <= entry.source.area_um2 <= high:
            continue
        if entry.sigma_pct > SIGMA_TARGET_PCT:
            verdict = "sigma over target"
        elif entry.headroom_v is None:
            verdict = "not simulated"
        elif entry.headroom_v < MIN_HEADROOM_V:
            verdict = "not saturated"
        else:
            verdict = "meets both"
        if entry.source == chosen.source:
            verdict += ", chosen"
        headroom = "-" if entry.headroom_v is None else mv(entry.headroom_v)
        say(f"    {entry.source.label:26s} {entry.source.area_um2:5.0f}  "
            + "  ".join(f"{gmid[name][entry.source][0]:8.2f}" for name in names)
            + f"  {entry.sigma_pct:7.3f}  {headroom:>11s}  {verdict}")


def print_check(check):
    say(f"  {corner_label(check.corner)}: VCAS {check.vcas_v:.3f} V, VBN {check.vbn_v:.3f} V, unit current "
        + ", ".join(f"{current * 1e6:.4f} uA at {output:g} V" for output, current in check.current_a.items())
        + f", change {check.compliance_pct:.3f} %")
    say(f"    headroom Vds - Vdsat at a {OUTPUT_LOW_V:g} V output:")
    for (branch, role), (vds, vdsat) in check.headroom.items():
        note = ""
        if role.startswith("segment"):
            note = "  (lower segment, linear inside the stack)"
        elif role == "switch":
            note = "  (linear, gate at VDD)"
        say(f"    {branch:9s} {role:12s} Vds {mv(vds)} mV, Vdsat {mv(vdsat)} mV, headroom {mv(vds - vdsat)} mV{note}")


def pick(kit, work, figures, ranked, gmid, switch, cascode, options):
    """Walk the candidates in selection order until one passes its corner checks and its Monte Carlo run."""
    biases = {}
    curves = {}
    excluded = []
    evaluated = 0
    confirmations = 0
    while True:
        try:
            chosen = choose(figures.values(), SIGMA_TARGET_PCT, MIN_HEADROOM_V, excluded)
        except SelectionError:
            # Candidates are swept in selection order, so a pick among the swept
            # ones is final and only an empty pick needs the next batch.
            if evaluated >= len(ranked):
                raise
            batch = ranked[evaluated:evaluated + HEADROOM_BATCH]
            say(f"sizing: headroom against VCAS for candidates {evaluated + 1} to {evaluated + len(batch)} "
                f"of {len(ranked)}, outputs at {OUTPUT_LOW_V:g} V, best cascode bias diode for each")
            for entry, bias, source_curves in evaluate_headroom(kit, work, batch, switch, cascode, options,
                                                                 evaluated):
                figures[entry.source] = entry
                biases[entry.source] = bias
                curves[entry.source] = source_curves
            evaluated += len(batch)
            continue

        screened = biases[chosen.source]
        print_candidates(figures.values(), gmid, chosen)
        say(f"sizing: candidate {chosen.source.label}, gate area {chosen.source.area_um2:g} um2, "
            f"predicted sigma {chosen.sigma_pct:.3f} %, least headroom {chosen.headroom_v * 1e3:.1f} mV "
            f"with cascode bias {screened.label} fed an ideal {UNIT_CURRENT_A * 1e6:g} uA")

        # choose the diode again in the bias branch as drawn, whose copy and mirror do not give exactly 2 uA
        drawn = benches.characterize_branch(kit, Design(chosen.source, cascode, switch), work / "branch")
        bias, headroom = benches.choose_bias(curves[chosen.source], drawn)
        design = Design(chosen.source, cascode, switch, bias)
        say(f"  in the branch as drawn: cascode bias {bias.label}, least headroom {headroom * 1e3:.1f} mV, VCAS "
            + ", ".join(f"{drawn[bias][name]:.3f} V at {corner_label(name)}" for name in corner_names()))

        # check the unit at every corner with its own bias
        checks = [benches.check_unit(kit, name, design, work / "unit") for name in corner_names()]
        for check in checks:
            print_check(check)
        reasons = unit_failures(checks)
        if reasons:
            say(f"  rejected: {'; '.join(reasons)}")
            excluded.append(chosen.source)
            continue

        # confirm by Monte Carlo
        if confirmations == MAX_CONFIRMATIONS:
            raise SelectionError(f"{MAX_CONFIRMATIONS} candidates missed the Monte Carlo confirmation")
        confirmations += 1
        result = benches.confirm(kit, design, work / "confirm", CONFIRM_INSTANCES, CONFIRM_SEED)
        say(f"sizing: Monte Carlo at {corner_label(MISMATCH_CORNER)} ({section_label()}), {result.instances} "
            f"units in one deck, seed {result.seed}: mean {result.mean_a * 1e6:.4f} uA, sigma(dI/I) "
            f"{result.sigma_pct:.3f} % (95 % interval {result.interval_pct[0]:.3f} to "
            f"{result.interval_pct[1]:.3f} %), target {SIGMA_TARGET_PCT:g} %")
        if not confirmed(result):
            say("  missed, moving to the next larger candidate")
            excluded.append(chosen.source)
            continue
        return chosen, design, checks, result


def section_label():
    return corner(MISMATCH_CORNER)[2]


# Output

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return repr(round(value, 6))
    return '"' + str(value).replace("\\", "\\\\").replace('"', '\\"') + '"'


def write_sizing(path, design, figures):
    for device in (design.source, design.cascode, design.switch, design.bias):
        if not (on_grid(device.width_um) and on_grid(device.length_um)):
            raise SizingError(f"{device.label} is off the 0.005 um grid")
    sections = {
        "source": {"width_um": design.source.width_um, "length_um": design.source.length_um,
                   "segments": design.source.segments, "fingers": 1},
        "cascode": {"width_um": design.cascode.width_um, "length_um": design.cascode.length_um, "fingers": 1},
        "switch": {"width_um": design.switch.width_um, "length_um": design.switch.length_um, "fingers": 1},
        "cascode_bias": {"width_um": design.bias.width_um, "length_um": design.bias.length_um},
        "figures": figures,
    }
    lines = ["# Generated by `python -m elkar.sizing`; do not edit."]
    for name, values in sections.items():
        lines += ["", f"[{name}]"] + [f"{key} = {toml_value(value)}" for key, value in values.items()]
    text = "\n".join(lines) + "\n"
    tomllib.loads(text)
    path.write_text(text)


def summary(fit, card, chosen, design, checks, result, gmid):
    figures = {
        "avt_fitted_mv_um": fit.avt_v_um * 1e3,
        "avt_model_card_mv_um": card * 1e3,
        "avt_pairs": fit.pairs,
        "predicted_sigma_pct": chosen.sigma_pct,
        "monte_carlo_sigma_pct": result.sigma_pct,
        "monte_carlo_instances": result.instances,
        "monte_carlo_seed": result.seed,
        "source_gate_area_um2": design.source.area_um2,
        "unit_gate_area_um2": design.source.area_um2 + design.cascode.area_um2 + design.switch.area_um2,
    }
    for check in checks:
        name = check.corner
        figures[f"gmid_{name}_per_v"] = gmid[name][design.source][0]
        figures[f"vcas_{name}_v"] = check.vcas_v
        figures[f"unit_current_{name}_ua"] = check.current_a[OUTPUT_MID_V] * 1e6
        figures[f"compliance_{name}_pct"] = check.compliance_pct
        for role in ("top segment", "cascode"):
            vds, vdsat = check.headroom[("unit", role)]
            key = "source" if role == "top segment" else role
            figures[f"headroom_{key}_{name}_mv"] = (vds - vdsat) * 1e3
        figures[f"switch_vds_{name}_mv"] = check.headroom[("unit", "switch")][0] * 1e3
    return figures


# Run

def run(kit_name=DEFAULT_KIT, work=None, output=None):
    started = time.monotonic()
    work = Path(work) if work else ROOT / "build" / "sizing" / "main"
    output = Path(output) if output else ROOT / "cells" / "sizing.toml"

    kit = find_kit(kit_name)
    say(f"sizing: kit {kit.name}, library {kit.library}")
    say("sizing: corners " + ", ".join(corner_label(name) for name in corner_names()) + f", VDD {SUPPLY_V:g} V")

    # fit A_VT, sweep gm/ID, predict sigma
    fit, card = fit_mismatch(kit, work)
    gmid, sources = sweep_sources(kit, work, candidates())
    figures = {source: Figures(source, predicted_sigma_pct(gmid[MISMATCH_CORNER][source][0], fit.avt_v_um, source))
               for source in sources}
    ranked = rank(figures.values(), SIGMA_TARGET_PCT)
    say(f"sizing: predicted sigma(dI/I) = gm/ID({corner_label(MISMATCH_CORNER)}) x A_VT / sqrt(W L segments), "
        f"{len(ranked)} of {len(sources)} candidates meet {SIGMA_TARGET_PCT:g} %")
    if not ranked:
        raise SelectionError(f"no candidate reaches sigma(dI/I) <= {SIGMA_TARGET_PCT:g} %")

    # pick cascode and switch, then the source and its bias
    switch, cascode, options = choose_devices(kit, work)
    chosen, design, checks, result = pick(kit, work, figures, ranked, gmid, switch, cascode, options)

    # report and write the sizing file
    figures_out = summary(fit, card, chosen, design, checks, result, gmid)
    say(f"sizing: source {design.source.label}, cascode {design.cascode.label}, switch {design.switch.label}, "
        f"cascode bias {design.bias.label}")
    say("sizing: source gm/ID at 2 uA " + ", ".join(
        f"{gmid[name][design.source][0]:.2f} /V at {corner_label(name)}" for name in corner_names())
        + f", predicted sigma {chosen.sigma_pct:.3f} %, Monte Carlo {result.sigma_pct:.3f} % "
        f"over {result.instances} units")
    say(f"sizing: gate area {design.source.area_um2:g} um2 of source, "
        f"{figures_out['unit_gate_area_um2']:g} um2 per unit with cascode and switch")
    write_sizing(output, design, figures_out)
    say(f"sizing: wrote {output}")
    say(f"sizing: finished in {time.monotonic() - started:.0f} s")
    return design, figures_out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m elkar.sizing", description="Size the DAC unit cell.")
    parser.add_argument("--kit", default=DEFAULT_KIT, help="PDK variant under PDK_ROOT")
    parser.add_argument("--work", help="run folder (default build/sizing/main)")
    parser.add_argument("--output", help="sizing file (default cells/sizing.toml)")
    arguments = parser.parse_args(argv)
    try:
        run(arguments.kit, arguments.work, arguments.output)
    except SizingError as error:
        print(f"sizing: error: {error}", file=sys.stderr)
        return 1
    return 0
