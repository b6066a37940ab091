# Unit-cell benches

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.stats import chi2

from .errors import SelectionError
from .netlist import Device, bias_branch, cascode_bias, reference, segment_name, top_segment, unit
from .spice import Deck, device_vector, kit_nfet
from .targets import (
    CONFIRM_MIN_INSTANCES, DROP_CORNERS, MISMATCH_CORNER, OUTPUT_HIGH_V, OUTPUT_LOW_V, OUTPUT_MID_V,
    SUPPLY_V, SWITCH_DROP_LIMIT_V, UNIT_CURRENT_A, corner, corner_names,
)

SWITCH_OPTIONS = tuple(Device(width, 0.35) for width in (0.5, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0))
CASCODE_OPTIONS = tuple(Device(width, length)
                        for width in (1.0, 2.0, 4.0, 6.0, 8.0, 12.0, 16.0)
                        for length in (0.35, 0.5, 1.0))
BIAS_OPTIONS = tuple(Device(width, 1.0 + 0.5 * step)
                     for width in (0.42, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0, 4.0)
                     for step in range(39))

CASCODE_SOURCE_V = 0.3
CASCODE_VDSAT_TOLERANCE_V = 0.003
VCAS_START_V = 0.5
VCAS_STEP_V = 0.005
VCAS_POINTS = 117


def device_key(device):
    return (round(device.area_um2, 6), device.length_um, device.width_um)


# Device options

def characterize_deck(kit, corner_name):
    _, section, _, temperature = corner(corner_name)
    deck = Deck(f"ELKAR sizing: switch, cascode and bias options at {corner_name}", kit, section, temperature)
    deck.add(f"VDD vdd 0 {SUPPLY_V:g}", f"VO o4 0 {OUTPUT_LOW_V:g}", f"VCS cs 0 {CASCODE_SOURCE_V:g}")

    deck.add("* switches on, drain at the lowest output, unit current out of the source")
    for index, device in enumerate(SWITCH_OPTIONS):
        deck.add(kit_nfet(f"Xsw{index}", "o4", "vdd", f"sw{index}", device.width_um, device.length_um),
                 f"Isw{index} sw{index} 0 {UNIT_CURRENT_A:g}")
        deck.save(f"v(sw{index})")

    deck.add("* cascodes as diodes above a raised source")
    for index, device in enumerate(CASCODE_OPTIONS):
        deck.add(kit_nfet(f"Xcas{index}", f"cas{index}", f"cas{index}", "cs", device.width_um, device.length_um),
                 f"Icas{index} vdd cas{index} {UNIT_CURRENT_A:g}")
        deck.save(device_vector(f"Xcas{index}", "vdsat"))

    deck.add("* cascode bias diodes")
    for index, device in enumerate(BIAS_OPTIONS):
        deck.add(*cascode_bias(f"bias{index}", f"vc{index}", device))
        deck.save(f"v(vc{index})")
    return deck


@dataclass
class DeviceOptions:
    switch_drop_v: dict = field(default_factory=dict)    # device -> corner -> V
    cascode_vdsat_v: dict = field(default_factory=dict)  # device -> corner -> V
    bias_vcas_v: dict = field(default_factory=dict)      # device -> corner -> V


def characterize(kit, folder):
    options = DeviceOptions()
    for corner_name in corner_names():
        raw = characterize_deck(kit, corner_name).run(folder, f"devices_{corner_name}")
        for index, device in enumerate(SWITCH_OPTIONS):
            drop = OUTPUT_LOW_V - raw.scalar(f"v(sw{index})")
            options.switch_drop_v.setdefault(device, {})[corner_name] = drop
        for index, device in enumerate(CASCODE_OPTIONS):
            vdsat = raw.scalar(device_vector(f"Xcas{index}", "vdsat"))
            options.cascode_vdsat_v.setdefault(device, {})[corner_name] = vdsat
        for index, device in enumerate(BIAS_OPTIONS):
            options.bias_vcas_v.setdefault(device, {})[corner_name] = raw.scalar(f"v(vc{index})")
    return options


def choose_switch(switch_drop_v, limit_v=SWITCH_DROP_LIMIT_V, corners=DROP_CORNERS):
    """Smallest switch whose on drop stays within the limit at each of the given corners."""
    fitting = [device for device, drops in switch_drop_v.items()
               if max(drops[name] for name in corners) <= limit_v]
    if not fitting:
        raise SelectionError(f"no switch option drops at most {limit_v * 1e3:g} mV at {', '.join(corners)}")
    return min(fitting, key=device_key)


def choose_cascode(cascode_vdsat_v, tolerance_v=CASCODE_VDSAT_TOLERANCE_V):
    """Smallest cascode within a few mV of the least worst-corner vdsat."""
    worst = {device: max(values.values()) for device, values in cascode_vdsat_v.items()}
    best = min(worst.values())
    return min((device for device, value in worst.items() if value <= best + tolerance_v), key=device_key)


# Headroom against the cascode gate voltage

def headroom_devices(prefix, source):
    """Devices that must stay saturated: the top source segment and the cascode."""
    return (top_segment(prefix, source), f"X{prefix}_cas")


def headroom_deck(kit, corner_name, designs):
    _, section, _, temperature = corner(corner_name)
    deck = Deck(f"ELKAR sizing: unit headroom against VCAS at {corner_name}", kit, section, temperature)
    deck.add(f"VDD vdd 0 {SUPPLY_V:g}", "VCAS vcas 0 0.8", f"VO o4 0 {OUTPUT_LOW_V:g}")
    for index, design in enumerate(designs):
        deck.add(f"* candidate {index}: {design.source.label}")
        deck.add(*reference(f"r{index}", f"vbn{index}", "vcas", design))
        deck.add(*unit(f"u{index}", "o4", f"vbn{index}", "vcas", design))
        for prefix in (f"r{index}", f"u{index}"):
            for instance in headroom_devices(prefix, design.source):
                deck.save(device_vector(instance, "vds"), device_vector(instance, "vdsat"))
    return deck


def sweep_headroom(kit, corner_name, designs, folder, name):
    """Least headroom of each design against the cascode gate voltage, outputs at 0.4 V."""
    stop = VCAS_START_V + VCAS_STEP_V * (VCAS_POINTS - 1)
    raw = headroom_deck(kit, corner_name, designs).run(
        folder, name, analysis=f"dc VCAS {VCAS_START_V:g} {stop:.6g} {VCAS_STEP_V:g}", points=VCAS_POINTS)
    curves = []
    for index, design in enumerate(designs):
        least = np.full(VCAS_POINTS, np.inf)
        for prefix in (f"r{index}", f"u{index}"):
            for instance in headroom_devices(prefix, design.source):
                headroom = raw.vector(device_vector(instance, "vds")) - raw.vector(device_vector(instance, "vdsat"))
                least = np.minimum(least, headroom)
        curves.append((raw.scale.copy(), least))
    return curves


# Bias diode options in the branch as drawn, for one source

def branch_deck(kit, corner_name, design, devices):
    """Each diode option in its own copy of the bias branch, under its own cascoded reference."""
    _, section, _, temperature = corner(corner_name)
    deck = Deck(f"ELKAR sizing: cascode bias branch as drawn at {corner_name}", kit, section, temperature)
    deck.add(f"VDD vdd 0 {SUPPLY_V:g}")
    for index, device in enumerate(devices):
        deck.add(f"* diode {device.label}")
        deck.add(*reference(f"r{index}", f"vbn{index}", f"vc{index}", design))
        deck.add(*bias_branch(f"b{index}", f"vbn{index}", f"vc{index}", design.source, device))
        deck.save(f"v(vc{index})")
    return deck


def characterize_branch(kit, design, folder, devices=BIAS_OPTIONS):
    """VCAS of each diode option at every corner, fed by the copy and mirror of dac_bias."""
    vcas = {}
    for corner_name in corner_names():
        raw = branch_deck(kit, corner_name, design, devices).run(folder, f"branch_{corner_name}")
        for index, device in enumerate(devices):
            vcas.setdefault(device, {})[corner_name] = raw.scalar(f"v(vc{index})")
    return vcas


def headroom_at(curve, vcas_v):
    vcas_axis, headroom = curve
    if not vcas_axis[0] <= vcas_v <= vcas_axis[-1]:
        return -math.inf
    return float(np.interp(vcas_v, vcas_axis, headroom))


def choose_bias(curves_by_corner, bias_vcas_v):
    """Bias diode that gives the most headroom at its worst corner, and that headroom."""
    scored = []
    for device, vcas in bias_vcas_v.items():
        score = min(headroom_at(curves_by_corner[name], vcas[name]) for name in corner_names())
        scored.append((-score, device_key(device), device))
    scored.sort(key=lambda entry: entry[:2])
    return scored[0][2], -scored[0][0]


# Unit at one corner with its own bias

@dataclass
class UnitCheck:
    corner: str
    vcas_v: float
    vbn_v: float
    current_a: dict       # output voltage -> unit current
    headroom: dict        # (branch, role) -> (vds, vdsat)
    compliance_pct: float

    @property
    def least_headroom_v(self):
        return min(vds - vdsat for (branch, role), (vds, vdsat) in self.headroom.items()
                   if role in ("top segment", "cascode"))


def unit_roles(prefix, design):
    roles = [(segment_name(prefix, index), f"segment {index + 1}") for index in range(design.source.segments - 1)]
    roles.append((top_segment(prefix, design.source), "top segment"))
    roles.append((f"X{prefix}_cas", "cascode"))
    roles.append((f"X{prefix}_sw", "switch"))
    return roles


def check_deck(kit, corner_name, design):
    _, section, _, temperature = corner(corner_name)
    deck = Deck(f"ELKAR sizing: unit cell at {corner_name}", kit, section, temperature)
    deck.add(f"VDD vdd 0 {SUPPLY_V:g}", f"VN outn 0 {OUTPUT_MID_V:g}")
    deck.add("* cascode bias as drawn, and reference")
    deck.add(*bias_branch("bias", "vbn", "vcas", design.source, design.bias))
    deck.add(*reference("ref", "vbn", "vcas", design))
    deck.add("* units at the low, middle and high output, off switch to OUTN")
    for output in (OUTPUT_LOW_V, OUTPUT_MID_V, OUTPUT_HIGH_V):
        tag = f"{round(output * 10):d}"
        deck.add(*unit(f"u{tag}", f"o{tag}", "vbn", "vcas", design, off_output="outn"))
        deck.add(f"VO{tag} o{tag} 0 {output:g}")
        deck.save(f"i(vo{tag})")
    deck.save("v(vcas)", "v(vbn)")
    for prefix in ("u4", "ref"):
        for instance, _ in unit_roles(prefix, design):
            deck.save(device_vector(instance, "vds"), device_vector(instance, "vdsat"))
    return deck


def check_unit(kit, corner_name, design, folder):
    raw = check_deck(kit, corner_name, design).run(folder, f"unit_{corner_name}")
    currents = {}
    for output in (OUTPUT_LOW_V, OUTPUT_MID_V, OUTPUT_HIGH_V):
        currents[output] = -raw.scalar(f"i(vo{round(output * 10):d})")
    headroom = {}
    for prefix, branch in (("u4", "unit"), ("ref", "reference")):
        for instance, role in unit_roles(prefix, design):
            headroom[(branch, role)] = (raw.scalar(device_vector(instance, "vds")),
                                        raw.scalar(device_vector(instance, "vdsat")))
    values = list(currents.values())
    compliance = 100.0 * (max(values) - min(values)) / abs(currents[OUTPUT_MID_V])
    return UnitCheck(corner_name, raw.scalar("v(vcas)"), raw.scalar("v(vbn)"), currents, headroom, compliance)


# Monte Carlo confirmation

@dataclass
class Confirmation:
    instances: int
    seed: int
    mean_a: float
    sigma_pct: float
    interval_pct: tuple  # 95 % confidence interval of sigma


def confirm_deck(kit, design, instances, seed, corner_name=MISMATCH_CORNER):
    _, _, section, temperature = corner(corner_name)
    deck = Deck(f"ELKAR sizing: {instances} units with mismatch at {corner_name}", kit, section, temperature,
                seed=seed)
    deck.add(f"VDD vdd 0 {SUPPLY_V:g}")
    deck.add("* common bias as drawn")
    deck.add(*bias_branch("bias", "vbn", "vcas", design.source, design.bias))
    deck.add(*reference("ref", "vbn", "vcas", design))
    deck.add(f"* units, each output held at {OUTPUT_MID_V:g} V")
    for index in range(instances):
        deck.add(*unit(f"u{index}", f"o{index}", "vbn", "vcas", design))
        deck.add(f"VO{index} o{index} 0 {OUTPUT_MID_V:g}")
        deck.save(f"i(vo{index})")
    return deck


def confirm(kit, design, folder, instances, seed):
    """sigma(dI/I) of whole units with the kit's mismatch model, all instances in one deck."""
    if instances < CONFIRM_MIN_INSTANCES:
        raise SelectionError(
            f"the Monte Carlo confirmation needs at least {CONFIRM_MIN_INSTANCES} units, {instances} were asked for"
        )
    raw = confirm_deck(kit, design, instances, seed).run(folder, "confirm")
    currents = np.array([-raw.scalar(f"i(vo{index})") for index in range(instances)])
    mean = float(np.mean(currents))
    sigma = float(np.std(currents, ddof=1) / mean)
    dof = instances - 1
    interval = (100 * sigma * math.sqrt(dof / chi2.ppf(0.975, dof)),
                100 * sigma * math.sqrt(dof / chi2.ppf(0.025, dof)))
    return Confirmation(instances, seed, mean, 100 * sigma, interval)
