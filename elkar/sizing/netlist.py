# Unit-cell netlists

from dataclasses import dataclass
from typing import Optional

from .spice import kit_nfet, kit_pfet
from .targets import COPY_SCALE, MIRROR_LENGTH_UM, MIRROR_WIDTH_UM, UNIT_CURRENT_A


@dataclass(frozen=True)
class Source:
    width_um: float
    length_um: float
    segments: int

    @property
    def area_um2(self):
        return self.width_um * self.length_um * self.segments

    @property
    def label(self):
        return f"W {self.width_um:g} um, {self.segments} x L {self.length_um:g} um"


@dataclass(frozen=True)
class Device:
    width_um: float
    length_um: float

    @property
    def area_um2(self):
        return self.width_um * self.length_um

    @property
    def label(self):
        return f"W {self.width_um:g} um, L {self.length_um:g} um"


@dataclass(frozen=True)
class Design:
    source: Source
    cascode: Device
    switch: Device
    bias: Optional[Device] = None


def segment_name(prefix, index):
    return f"X{prefix}_seg{index}"


def top_segment(prefix, source):
    return segment_name(prefix, source.segments - 1)


def stack(prefix, drain, gate, source):
    nodes = ["0"] + [f"{prefix}_n{index}" for index in range(1, source.segments)] + [drain]
    return [
        kit_nfet(segment_name(prefix, index), nodes[index + 1], gate, nodes[index],
                 source.width_um, source.length_um)
        for index in range(source.segments)
    ]


def unit(prefix, output, vbn, vcas, design, off_output=None):
    lines = stack(prefix, f"{prefix}_d", vbn, design.source)
    lines.append(kit_nfet(f"X{prefix}_cas", f"{prefix}_c", vcas, f"{prefix}_d",
                          design.cascode.width_um, design.cascode.length_um))
    lines.append(kit_nfet(f"X{prefix}_sw", output, "vdd", f"{prefix}_c",
                          design.switch.width_um, design.switch.length_um))
    if off_output is not None:
        lines.append(kit_nfet(f"X{prefix}_off", off_output, "0", f"{prefix}_c",
                              design.switch.width_um, design.switch.length_um))
    return lines


def reference(prefix, vbn, vcas, design):
    """A copy of the unit whose top node feeds the source gates, fed by the reference current."""
    lines = unit(prefix, vbn, vbn, vcas, design)
    lines.append(f"I{prefix} vdd {vbn} {UNIT_CURRENT_A:g}")
    return lines


def cascode_bias(prefix, vcas, device):
    """The diode fed by an ideal unit current: a screen of the diode options, used before a source is chosen."""
    return [
        kit_nfet(f"X{prefix}", vcas, vcas, "0", device.width_um, device.length_um),
        f"I{prefix} vdd {vcas} {UNIT_CURRENT_A:g}",
    ]


def bias_branch(prefix, vbn, vcas, source, device):
    """The cascode bias as dac_bias and dac_vcas draw it: a copy of the source stack, a PMOS mirror, the diode."""
    copy = Source(source.width_um * COPY_SCALE, source.length_um * COPY_SCALE, source.segments)
    lines = stack(f"{prefix}_copy", f"{prefix}_pb", vbn, copy)
    lines += [
        kit_pfet(f"X{prefix}_pin", f"{prefix}_pb", f"{prefix}_pb", "vdd", MIRROR_WIDTH_UM, MIRROR_LENGTH_UM),
        kit_pfet(f"X{prefix}_pout", vcas, f"{prefix}_pb", "vdd", MIRROR_WIDTH_UM, MIRROR_LENGTH_UM),
        kit_nfet(f"X{prefix}", vcas, vcas, "0", device.width_um, device.length_um),
    ]
    return lines
