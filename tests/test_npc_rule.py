# Poly contact NPC rule tests

import contextlib
import io
import os
import re

import klayout.db as kdb
import pytest

from elkar import npc_rule

LAYERS = {"diff": (65, 20), "poly": (66, 20), "licon1": (66, 44), "npc": (95, 20)}
HALF_CONTACT_UM = 0.085
LIMIT_UM = 0.100
SHORT_UM = 0.095
SIDES = ("left", "bottom", "right", "top")
LIMIT_TEXT = "under the 0.100 um of licon.15"


class Drawing:
    def __init__(self, name="top"):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(kdb.DBox(left, bottom, right, top))

    def contact(self, x, y, layer="poly"):
        """A contact centred at (x, y) on poly, or on diffusion, with its landing drawn around it."""
        half = HALF_CONTACT_UM
        self.box("licon1", x - half, y - half, x + half, y + half)
        self.box(layer, x - half - 0.08, y - half - 0.05, x + half + 0.08, y + half + 0.05)

    def npc(self, x, y, left=LIMIT_UM, bottom=LIMIT_UM, right=LIMIT_UM, top=LIMIT_UM):
        """NPC around a contact centred at (x, y), by the given enclosure on each side."""
        half = HALF_CONTACT_UM
        self.box("npc", x - half - left, y - half - bottom, x + half + right, y + half + top)

    def write(self, path):
        self.layout.write(str(path))
        return path


def check(path):
    result = npc_rule.check_file(path)
    for line in npc_rule.report(result):
        print(line)
    return result


def run_main(paths):
    """Exit code and output of main(), with the output kept in the test's log."""
    buffer = io.StringIO()
    with contextlib.redirect_stdout(buffer):
        code = npc_rule.main([str(path) for path in paths])
    print(buffer.getvalue(), end="")
    return code, buffer.getvalue()


def enclosed(path, enclosure_um=LIMIT_UM):
    drawing = Drawing(path.stem)
    drawing.contact(0.0, 0.0)
    drawing.npc(0.0, 0.0, enclosure_um, enclosure_um, enclosure_um, enclosure_um)
    return drawing.write(path)


# Passing contacts

def test_enclosure_at_the_limit_passes(tmp_path):
    print("checking a poly contact enclosed by NPC by 0.100 um on every side")
    result = check(enclosed(tmp_path / "limit.gds"))
    assert result.passed, result.failures
    assert result.contacts == 1
    assert result.smallest_um == pytest.approx(LIMIT_UM)


def test_two_overlapping_npc_boxes_pass(tmp_path):
    print("checking a poly contact enclosed by 0.100 um by two overlapping NPC boxes together")
    drawing = Drawing("halves")
    drawing.contact(0.0, 0.0)
    edge = HALF_CONTACT_UM + LIMIT_UM
    drawing.box("npc", -edge, -edge, 0.02, edge)
    drawing.box("npc", -0.02, -edge, edge, edge)
    result = check(drawing.write(tmp_path / "halves.gds"))
    assert result.passed, result.failures
    assert result.smallest_um == pytest.approx(LIMIT_UM)


def test_diffusion_contact_needs_no_npc(tmp_path):
    print("checking a diffusion contact without NPC beside an enclosed poly contact")
    drawing = Drawing("diffusion")
    drawing.contact(0.0, 0.0)
    drawing.npc(0.0, 0.0)
    drawing.contact(2.0, 0.0, layer="diff")
    result = check(drawing.write(tmp_path / "diffusion.gds"))
    assert result.passed, result.failures
    assert result.contacts == 1


# Failing contacts

@pytest.mark.parametrize("side", SIDES)
def test_short_enclosure_on_one_side_fails(tmp_path, side):
    print(f"checking a poly contact enclosed by NPC by {SHORT_UM:.3f} um on its {side} side only")
    drawing = Drawing("short")
    drawing.contact(0.0, 0.0)
    drawing.npc(0.0, 0.0, **{side: SHORT_UM})
    result = check(drawing.write(tmp_path / "short.gds"))
    assert result.smallest_um == pytest.approx(SHORT_UM)
    assert result.failures == [f"poly contact at (-0.085, -0.085; 0.085, 0.085) um is enclosed by NPC by "
                               f"{SHORT_UM:.3f} um, {LIMIT_TEXT}"]


@pytest.mark.parametrize("npc_box, where", [
    (None, "has no NPC over it"),
    ((0.0, -0.5, 1.0, 0.5), "lies partly outside NPC"),
], ids=["no NPC", "half outside"])
def test_contact_outside_npc_fails(tmp_path, npc_box, where):
    print(f"checking that a poly contact that {where} fails")
    drawing = Drawing("outside")
    drawing.contact(0.0, 0.0)
    if npc_box:
        drawing.box("npc", *npc_box)
    result = check(drawing.write(tmp_path / "outside.gds"))
    assert result.contacts == 1
    assert result.smallest_um is None
    assert result.failures == [f"poly contact at (-0.085, -0.085; 0.085, 0.085) um {where}, "
                               f"and licon.15 needs 0.100 um of NPC around it"]


@pytest.mark.parametrize("short_first", [True, False], ids=["short first", "short second"])
def test_two_contacts_report_the_smallest_enclosure(tmp_path, short_first):
    print(f"checking two poly contacts enclosed by 0.095 and 0.120 um, the short one drawn {'first' if short_first else 'second'}")
    drawing = Drawing("pair")
    enclosures = [SHORT_UM, 0.120] if short_first else [0.120, SHORT_UM]
    for x, enclosure in zip((0.0, 2.0) if short_first else (2.0, 0.0), enclosures):
        drawing.contact(x, 0.0)
        drawing.npc(x, 0.0, enclosure, enclosure, enclosure, enclosure)
    result = check(drawing.write(tmp_path / "pair.gds"))
    assert result.contacts == 2
    assert result.smallest_um == pytest.approx(SHORT_UM)
    assert result.failures == [f"poly contact at (-0.085, -0.085; 0.085, 0.085) um is enclosed by NPC by "
                               f"{SHORT_UM:.3f} um, {LIMIT_TEXT}"]


# Unreadable input

def write_garbled(path):
    path.write_bytes(os.urandom(4096))
    return path


def write_two_tops(path):
    drawing = Drawing("first")
    drawing.layout.create_cell("second")
    return drawing.write(path)


def write_empty(path):
    kdb.Layout().write(str(path))
    return path


@pytest.mark.parametrize("write, message", [
    (None, "no such file"),
    (write_garbled, "not a GDS file"),
    (write_two_tops, "2 top cells (first, second)"),
    (write_empty, "no top cell"),
], ids=["missing", "garbled", "two top cells", "empty"])
def test_unreadable_input_is_an_error(tmp_path, write, message):
    path = tmp_path / "input.gds"
    if write:
        write(path)
    print(f"checking that {path.name} fails with '{message}'")
    with pytest.raises(npc_rule.InputError, match="^" + re.escape(message)):
        npc_rule.check_file(path)
    code, output = run_main([path])
    assert code == 2
    assert f"ERROR {path}: {message}" in output
    assert f"summary {path}: error" in output


def test_files_without_poly_contacts_are_an_error(tmp_path):
    print("checking that two files without a single poly contact give nothing to check")
    diffusion = Drawing("diffusion")
    diffusion.contact(0.0, 0.0, layer="diff")
    bare = Drawing("bare")
    bare.box("poly", 0.0, 0.0, 1.0, 0.15)
    paths = [diffusion.write(tmp_path / "diffusion.gds"), bare.write(tmp_path / "bare.gds")]
    code, output = run_main(paths)
    assert code == 2
    assert "ERROR: no poly contact in any file, nothing to check" in output
    assert all(f"summary {path}: error, nothing to check" in output for path in paths)


def test_main_exit_codes(tmp_path):
    good = enclosed(tmp_path / "good.gds")
    bad = enclosed(tmp_path / "bad.gds", SHORT_UM)
    missing = tmp_path / "missing.gds"
    cases = [([good], 0), ([bad], 1), ([missing], 2), ([good, bad], 1), ([bad, missing, good], 2)]
    for paths, code in cases:
        print(f"checking main() on {', '.join(path.name for path in paths)} exits {code}")
        exit_code, output = run_main(paths)
        assert exit_code == code
        assert output.splitlines()[-len(paths):] == [line for line in output.splitlines() if line.startswith("summary")]
    print("checking the failure and summary lines of bad.gds")
    _, output = run_main([bad])
    assert f"FAIL bad: poly contact at (-0.085, -0.085; 0.085, 0.085) um is enclosed by NPC by 0.095 um, {LIMIT_TEXT}" in output
    assert f"summary {bad}: fail, 1 failure, 1 poly contact" in output
