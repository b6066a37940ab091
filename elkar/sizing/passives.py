# Passive template values from the kit's models

import re
from dataclasses import dataclass

from elkar.tech.sky130 import templates
from elkar.tech.sky130.rules import NM_PER_UM

from .errors import KitError
from .kit import find_kit

MIM_DEVICE = "sky130_fd_pr__cap_mim_m3_1"
RES_DEVICE = "sky130_fd_pr__res_xhigh_po"
RES_FIXED_DEVICE = "sky130_fd_pr__res_xhigh_po_0p35"
RES_RS = "sw_sky130_fd_pr__res_xhigh_po_rs"

CAPACITOR_MODELS = "continuous/models_capacitors.spice"
CAPACITOR_PARAMETERS = "continuous/parameters_cap_nom.spice"
RESISTOR_MODELS = "continuous/models_resistors.spice"
RESISTOR_PARAMETERS = "continuous/parameters_res_nom.spice"
FET_PARAMETERS = "continuous/parameters_fet_tt.spice"
FIXED_RESISTORS = "rescap/sky130_fd_pr__model__res.model.spice"

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


@dataclass(frozen=True)
class MimModel:
    area_f_per_um2: float
    width_offset_um: float


@dataclass(frozen=True)
class ResistorModel:
    width_um: float
    sheet_ohm: float
    length_offset_um: float
    width_offset_um: float
    polycd: float
    crowding: float
    crowding_width_um: float
    head_ohm_um: float
    head_width_um: float
    head_factor: float


# Reading

def _text(kit, relative):
    path = kit.combined / relative
    if not path.is_file():
        raise KitError(f"kit {kit.name!r} has no model file at {path}")
    return path, path.read_text(errors="replace")


def _logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _subcircuit(path, text, name):
    """Lines of one subcircuit without white space, and without its .subckt and .ends lines."""
    lines = _logical_lines(text)
    opening = next((index for index, line in enumerate(lines)
                    if [word.lower() for word in line.split()[:2]] == [".subckt", name.lower()]), None)
    if opening is None:
        raise KitError(f"{path} defines no subcircuit {name}")
    body = []
    for line in lines[opening + 1:]:
        if line.lower().startswith(".ends"):
            return body
        body.append(re.sub(r"\s+", "", line))
    raise KitError(f"{path}: subcircuit {name} has no .ends")


def _form(path, lines, what, pattern):
    """The numbers of the one line that matches a compacted pattern, in which # stands for a number."""
    regex = re.compile("".join(NUMBER if char == "#" else re.escape(char) for char in pattern))
    for line in lines:
        match = regex.search(line)
        if match:
            return [float(value) for value in match.groups()]
    raise KitError(f"{path}: {what} does not have the form {pattern!r} that the reader knows")


def _corner_factor(kit):
    """corner_factor of the typical section of the combined library."""
    text = kit.library.read_text(errors="replace")
    section = re.search(r"^\.lib\s+tt\s*$(.*?)^\.endl", text, re.M | re.S)
    match = section and re.search(rf"^\.param\s+corner_factor\s*=\s*{NUMBER}", section.group(1), re.M)
    if not match:
        raise KitError(f"{kit.library} sets no corner_factor in its tt section")
    return float(match.group(1))


def _parameter(kit, relative, name):
    """Nominal value of a process parameter written as {value+corner_factor*step}."""
    path, text = _text(kit, relative)
    match = re.search(rf"^\.param\s+{re.escape(name)}\s*=\s*\{{\s*{NUMBER}\s*\+\s*corner_factor\s*\*\s*{NUMBER}\s*\}}",
                      text, re.M)
    if not match:
        raise KitError(f"{path} does not set {name} as {{value+corner_factor*step}}")
    return float(match.group(1)) + _corner_factor(kit) * float(match.group(2))


# MiM capacitor

def mim_model(kit=None):
    """Area coefficient and width offset of the MiM model, read from the kit's model files."""
    kit = kit or find_kit()
    path, text = _text(kit, CAPACITOR_MODELS)
    lines = _subcircuit(path, text, MIM_DEVICE)

    # The model is area only: C = ca (w + dw) (l + dw). A perimeter term or a
    # second element would change that, so any other form is refused.
    (width_scale,) = _form(path, lines, "the effective width", "wc={w+sw_cap_mim_dw*#}")
    (length_scale,) = _form(path, lines, "the effective length", "lc={l+sw_cap_mim_dw*#}")
    if width_scale != length_scale:
        raise KitError(f"{path}: the width and length offsets of {MIM_DEVICE} are scaled differently")
    _form(path, lines, "the area capacitance", "carea={sw_cap_mim_ca*wc*lc*(1+mismatch_factor*")
    elements = [line for line in lines if not line.startswith(".")]
    if elements != ["c1c0c1c={carea}"]:
        raise KitError(f"{path}: {MIM_DEVICE} holds {elements}, not the one area capacitor that the reader knows")

    area = _parameter(kit, CAPACITOR_PARAMETERS, "sw_cap_mim_ca")
    offset = _parameter(kit, CAPACITOR_PARAMETERS, "sw_cap_mim_dw") * width_scale
    return MimModel(area_f_per_um2=area, width_offset_um=offset)


def mim_capacitance_f(width_um, length_um, kit=None):
    """Nominal capacitance in F of a MiM capacitor whose capm is width_um by length_um."""
    model = mim_model(kit)
    return model.area_f_per_um2 * (width_um + model.width_offset_um) * (length_um + model.width_offset_um)


def mim_cap_capacitance_f(params, kit=None):
    """Nominal capacitance in F of a mim_cap template instance."""
    width, length = templates.mim_cap_parameters(params)
    return mim_capacitance_f(width / NM_PER_UM, length / NM_PER_UM, kit)


# xhigh_po resistor

def resistor_model(kit=None):
    """Coefficients of the 2 kohm per square poly resistor, read from the kit's model files."""
    kit = kit or find_kit()
    path, text = _text(kit, RESISTOR_MODELS)
    lines = _subcircuit(path, text, RES_DEVICE)

    # effective size, heads and body
    (length_offset,) = _form(path, lines, "the effective length", "leff={l-#}")
    (width_offset,) = _form(path, lines, "the effective width", "weff={w-#+2*sw_polycd}")
    head_ohm, crowding, crowding_width, head_width = _form(
        path, lines, "the head resistance", "rhead0={#/(weff-#*max(#-w,0)+#)}")
    body_crowding, body_crowding_width = _form(
        path, lines, "the body resistance", f"rbody0={{{RES_RS}*leff/(weff-#*max(#-w,0))}}")
    if (body_crowding, body_crowding_width) != (crowding, crowding_width):
        raise KitError(f"{path}: the head and body of {RES_DEVICE} take different current-crowding terms")
    _form(path, lines, "the head resistance with variation", "rhead={rhead0*sw_poly_head_res*(1+")
    _form(path, lines, "the body resistance with variation", "rbody={rbody0*(1+")

    # Two heads and the body in series are the only resistors
    resistors = sorted(line for line in lines if line.lower().startswith("r"))
    expected = ["rbodyt1t2resbodyr={rbody*(", "rend1r0t1resheadr={rhead}", "rend2t2r1resheadr={rhead}"]
    if len(resistors) != 3 or any(not line.startswith(prefix) for line, prefix in zip(resistors, expected)):
        raise KitError(f"{path}: {RES_DEVICE} holds the resistors {resistors}, not the two heads and the body "
                       f"that the reader knows")

    # the fixed-width device
    path, text = _text(kit, FIXED_RESISTORS)
    (width,) = _form(path, _subcircuit(path, text, RES_FIXED_DEVICE), f"the width of {RES_FIXED_DEVICE}",
                     f"x0r0r1sub{RES_DEVICE}l=lw=#mult=mult")

    sheet = _parameter(kit, RESISTOR_PARAMETERS, RES_RS)
    return ResistorModel(
        width_um=width, sheet_ohm=sheet, length_offset_um=length_offset, width_offset_um=width_offset,
        polycd=_parameter(kit, FET_PARAMETERS, "sw_polycd"), crowding=crowding, crowding_width_um=crowding_width,
        head_ohm_um=head_ohm, head_width_um=head_width,
        head_factor=_parameter(kit, RESISTOR_PARAMETERS, "sw_poly_head_res"))


def segment_resistance_ohm(length_um, kit=None):
    """Nominal zero-bias resistance in ohm of one xhigh_po_0p35 of body length length_um.

    sw_polycd enters the effective width as the kit writes it.
    """
    model = resistor_model(kit)
    width = model.width_um
    effective_width = width - model.width_offset_um + 2 * model.polycd
    crowding = model.crowding * max(model.crowding_width_um - width, 0)
    head = model.head_ohm_um / (effective_width - crowding + model.head_width_um) * model.head_factor
    body = model.sheet_ohm * (length_um - model.length_offset_um) / (effective_width - crowding)
    return body + 2 * head


def poly_res_resistance_ohm(params, kit=None):
    """Nominal zero-bias resistance in ohm of a poly_res template instance, without its wiring."""
    length, segments, parallel = templates.poly_res_parameters(params)
    return segments * segment_resistance_ohm(length / NM_PER_UM, kit) / parallel
