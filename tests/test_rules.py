# Ring and dummy rule tests

import contextlib
import io
import os
import re

import klayout.db as kdb
import pytest

from elkar import rules

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon1": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "nsdm": (93, 44), "psdm": (94, 20),
}
WIDTH_UM = 1.0
LENGTH_UM = 0.5
PITCH_UM = 2.0
RING_WIDTH_UM = 0.41
RING_MARGIN_UM = 1.5
CONTACT_PITCH_UM = 0.34
SECOND_ARRAY_X_UM = 14.0


class Drawing:
    def __init__(self, name="top"):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(kdb.DBox(left, bottom, right, top))

    def frame(self, layer, outer, inner):
        left, bottom, right, top = outer
        inner_left, inner_bottom, inner_right, inner_top = inner
        self.box(layer, left, bottom, right, inner_bottom)
        self.box(layer, left, inner_top, right, top)
        self.box(layer, left, inner_bottom, inner_left, inner_top)
        self.box(layer, inner_right, inner_bottom, right, inner_top)

    def contact(self, x, y):
        self.box("licon1", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box("li1", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        self.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box("met1", x - 0.115, y - 0.145, x + 0.115, y + 0.145)

    def device(self, x, y, pmos=False, width_um=WIDTH_UM):
        half_width, half_length = width_um / 2, LENGTH_UM / 2
        self.box("diff", x - half_length - 0.6, y - half_width, x + half_length + 0.6, y + half_width)
        self.box("poly", x - half_length, y - half_width - 0.15, x + half_length, y + half_width + 0.5)
        self.box("psdm" if pmos else "nsdm", x - half_length - 0.725, y - half_width - 0.125,
                 x + half_length + 0.725, y + half_width + 0.125)
        for side in (-1, 1):
            self.contact(x + side * (half_length + 0.3), y)
        self.contact(x, y + half_width + 0.335)

    def stack(self, x, y):
        """Two series gates on one diffusion, contacted only at its ends."""
        self.box("diff", x - 0.85, y - WIDTH_UM / 2, x + 1.6, y + WIDTH_UM / 2)
        self.box("nsdm", x - 0.975, y - WIDTH_UM / 2 - 0.125, x + 1.725, y + WIDTH_UM / 2 + 0.125)
        for gate_x in (x, x + 0.75):
            self.box("poly", gate_x - LENGTH_UM / 2, y - WIDTH_UM / 2 - 0.15, gate_x + LENGTH_UM / 2, y + WIDTH_UM / 2 + 0.5)
            self.contact(gate_x, y + WIDTH_UM / 2 + 0.335)
        self.contact(x - 0.55, y)
        self.contact(x + 1.3, y)

    def tie(self, x, y):
        self.box("met1", x - 0.7, y - 0.15, x + 0.7, y + WIDTH_UM / 2 + 0.5)
        self.box("via", x + 0.5, y - 0.075, x + 0.65, y + 0.075)

    def ring(self, inner, gap=False, skip_contact=False, notch=False):
        outer = (inner[0] - RING_WIDTH_UM, inner[1] - RING_WIDTH_UM, inner[2] + RING_WIDTH_UM, inner[3] + RING_WIDTH_UM)
        left, bottom, right, top = outer
        centre = RING_WIDTH_UM / 2
        along_x = places(left + centre, right - centre)
        along_y = places(bottom + centre, top - centre)[1:-1]
        cut_x = along_x[len(along_x) // 2] + CONTACT_PITCH_UM / 2

        # Draw the tap, open if asked
        if gap:
            self.box("tap", left, bottom, cut_x, inner[1])
            self.box("tap", cut_x + 0.005, bottom, right, inner[1])
            self.box("tap", left, inner[3], right, top)
            self.box("tap", left, inner[1], inner[0], inner[3])
            self.box("tap", inner[2], inner[1], right, inner[3])
        else:
            self.frame("tap", outer, inner)
        if notch:
            self.box("tap", right, bottom, right + 0.5, bottom + RING_WIDTH_UM)
            self.box("psdm", right, bottom - 0.125, right + 0.625, bottom + RING_WIDTH_UM + 0.125)
        self.frame("psdm", (left - 0.125, bottom - 0.125, right + 0.125, top + 0.125),
                   (inner[0] + 0.125, inner[1] + 0.125, inner[2] - 0.125, inner[3] - 0.125))
        self.frame("li1", outer, inner)
        self.frame("met1", outer, inner)

        # Place side contacts
        for x in along_x:
            self.contact(x, bottom + centre)
            self.contact(x, top - centre)
        for index, y in enumerate(along_y):
            self.contact(right - centre, y)
            if not (skip_contact and index == len(along_y) // 2):
                self.contact(left + centre, y)
        return outer

    def via_stack(self, x, y):
        """Vias and pads from met2 up to met5 at one point."""
        for layer in ("met2", "met3", "met4"):
            self.box(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        for layer in ("via2", "via3", "via4"):
            self.box(layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def write(self, path):
        self.layout.write(str(path))
        return path


def places(first, last):
    """Points from first at the contact pitch, closed by one at last."""
    count = int((last - first) / CONTACT_PITCH_UM - 1e-6) + 1
    return [round(first + index * CONTACT_PITCH_UM, 3) for index in range(count)] + [last]


def draw_array(drawing, columns, rows, origin=(0.0, 0.0), dummies=True, missing=(), pmos=False, pitch_um=PITCH_UM,
               column_x=None, row_y=None, fingers=(0.0,), ring_fingers=None, loose=(), tie_layer="met2",
               stacks=False, dummy_width_um=WIDTH_UM, **ring_options):
    """Array of units at pitch_um (or at the given column and row places) with its ring.

    Each unit holds one device per finger offset, and the perimeter units are
    tied to the ring when dummies is set, except the (column, row, finger)
    places in loose. The ring is sized for ring_fingers if given. The tie
    lines run on met2, or on met5 through via stacks. Units may be series
    stacks instead of devices, and perimeter units may be drawn at another W.
    """
    x0, y0 = origin
    column_x = [x0 + place for place in column_x] if column_x else [x0 + column * pitch_um for column in range(columns)]
    row_y = [y0 + place for place in row_y] if row_y else [y0 + row * pitch_um for row in range(rows)]
    sized = ring_fingers or fingers
    first_x, last_x = column_x[0] + min(sized), column_x[-1] + max(sized)
    inner = (first_x - RING_MARGIN_UM, row_y[0] - RING_MARGIN_UM, last_x + RING_MARGIN_UM, row_y[-1] + RING_MARGIN_UM + 0.5)
    if pmos:
        drawing.box("nwell", inner[0] + 0.3, inner[1] + 0.3, inner[2] - 0.3, inner[3] - 0.3)
    outer = drawing.ring(inner, **ring_options)

    # Place and tie devices
    for column, x in enumerate(column_x):
        if dummies:
            for finger in fingers:
                line_x = x + finger + 0.575
                drawing.box(tie_layer, line_x - 0.1, outer[1], line_x + 0.1, outer[3])
                for rail_y in (outer[1] + RING_WIDTH_UM / 2, outer[3] - RING_WIDTH_UM / 2):
                    drawing.box("via", line_x - 0.075, rail_y - 0.075, line_x + 0.075, rail_y + 0.075)
                    if tie_layer == "met5":
                        drawing.via_stack(line_x, rail_y)
        for row, y in enumerate(row_y):
            if (column, row) in missing:
                continue
            for index, finger in enumerate(fingers):
                perimeter = column in (0, len(column_x) - 1) or row in (0, len(row_y) - 1)
                if stacks:
                    drawing.stack(x + finger, y)
                else:
                    drawing.device(x + finger, y, pmos=pmos, width_um=dummy_width_um if perimeter else WIDTH_UM)
                if dummies and perimeter and (column, row, index) not in loose:
                    drawing.tie(x + finger, y)
                    if stacks:
                        drawing.box("met1", x + finger - 0.7, y - 0.15, x + finger + 1.45, y + WIDTH_UM / 2 + 0.5)
                    if tie_layer == "met5":
                        drawing.via_stack(x + finger + 0.575, y)


def draw_bare(drawing, column_x, row_y, fingers=(0.0,)):
    """Devices at every place with neither ring nor dummies."""
    for x in column_x:
        for y in row_y:
            for finger in fingers:
                drawing.device(x + finger, y)


def check(path):
    result = rules.check_file(path)
    for line in rules.report(result):
        print(line)
    return result


def run_main(paths):
    """Exit code and output of main(), with the output kept in the test's log."""
    buffer = io.StringIO()
    with contextlib.redirect_stdout(buffer):
        code = rules.main([str(path) for path in paths])
    print(buffer.getvalue(), end="")
    return code, buffer.getvalue()


def one_array(result):
    assert len(result.arrays) == 1, [array.label for array in result.arrays]
    return result.arrays[0]


# Passing arrays

def test_closed_contacted_ring_with_tied_dummies_passes(tmp_path):
    print("checking a 5 x 5 array with a closed, contacted ring and tied perimeter dummies")
    drawing = Drawing("good")
    draw_array(drawing, 5, 5)
    result = check(drawing.write(tmp_path / "good.gds"))
    array = one_array(result)
    assert result.passed, result.failures
    assert (array.columns, array.rows, array.positions) == (5, 5, 25)
    assert (array.dummies, array.actives, array.empty) == (16, 9, 0)
    assert (array.width_um, array.length_um, array.polarity) == (WIDTH_UM, LENGTH_UM, "nfet")
    assert array.pitch_x_um == pytest.approx(PITCH_UM) and array.pitch_y_um == pytest.approx(PITCH_UM)
    assert array.ring.kind == "p+"
    assert array.ring.largest_gap_um <= rules.MAX_CONTACT_GAP_UM
    print(f"found {array.dummies} dummies, {array.actives} actives, ring with {array.ring.contacts} contacts")


def draw_vias(drawing):
    for column in range(2):
        for row in range(2):
            drawing.box("via", column * 0.5, row * 0.5, column * 0.5 + 0.15, row * 0.5 + 0.15)


def draw_row(drawing):
    for column in range(9):
        drawing.device(column * PITCH_UM, 0.0)


@pytest.mark.parametrize("draw, what", [(draw_vias, "four vias on a regular pitch"), (draw_row, "a row of 9 devices")],
                         ids=["vias", "row"])
def test_vias_and_one_row_are_not_arrays(tmp_path, draw, what):
    print(f"checking that {what} is no array")
    drawing = Drawing("plain")
    draw(drawing)
    result = check(drawing.write(tmp_path / "plain.gds"))
    assert result.passed and not result.arrays
    assert "  no arrays" in rules.report(result)


# Failing arrays

def test_actives_on_the_perimeter_fail(tmp_path):
    print("checking a 3 x 9 array of active devices without dummies")
    drawing = Drawing("actives")
    draw_array(drawing, 3, 9, dummies=False)
    result = check(drawing.write(tmp_path / "actives.gds"))
    array = one_array(result)
    assert (array.columns, array.rows, array.actives, array.dummies) == (3, 9, 27, 0)
    assert not result.passed
    assert f"{array.label} perimeter position (col 2, row 8) holds an active device, not a dummy" in result.failures
    assert len(result.failures) == 2 * 3 + 2 * 7


def test_ring_with_a_gap_fails(tmp_path):
    print("checking a ring open by one 5 nm grid step")
    drawing = Drawing("gap")
    draw_array(drawing, 5, 5, gap=True)
    result = check(drawing.write(tmp_path / "gap.gds"))
    array = one_array(result)
    assert array.ring is None
    assert f"{array.label} has no closed guard ring" in result.failures


def test_missing_ring_contact_fails(tmp_path):
    print("checking a ring with one contact missing in the middle of the left side")
    drawing = Drawing("sparse")
    draw_array(drawing, 5, 5, skip_contact=True)
    result = check(drawing.write(tmp_path / "sparse.gds"))
    array = one_array(result)
    assert result.failures == [f"{array.label} ring contacts are 0.68 um apart on the left side, more than 0.51 um"]
    assert array.ring.largest_gap_um == pytest.approx(0.68)


def test_ring_that_is_not_rectangular_fails(tmp_path):
    print("checking a ring with a tap tab on its outer edge")
    drawing = Drawing("tab")
    draw_array(drawing, 5, 5, notch=True)
    result = check(drawing.write(tmp_path / "tab.gds"))
    array = one_array(result)
    assert result.failures == [f"{array.label} has a guard ring that is not rectangular; the rule reads only rectangular rings"]
    assert array.dummies == 16


@pytest.mark.parametrize("missing", [(0, 2), (4, 4)], ids=["side", "corner"])
def test_missing_dummy_fails(tmp_path, missing):
    column, row = missing
    print(f"checking a 5 x 5 array without the dummy at (col {column}, row {row})")
    drawing = Drawing("holes")
    draw_array(drawing, 5, 5, missing={missing})
    result = check(drawing.write(tmp_path / "holes.gds"))
    array = one_array(result)
    assert (array.positions, array.dummies, array.empty) == (25, 15, 1)
    assert result.failures == [f"{array.label} perimeter position (col {column}, row {row}) holds no dummy"]


@pytest.mark.parametrize("failing_first", [True, False], ids=["failing first", "failing second"])
def test_two_arrays_report_the_failing_one(tmp_path, failing_first):
    print(f"checking two arrays in one cell, the failing one drawn {'first' if failing_first else 'second'}")
    drawing = Drawing("pair")
    origins = [(0.0, 0.0), (SECOND_ARRAY_X_UM, 0.0)]
    failing = origins[0] if failing_first else origins[1]
    for origin in origins if failing_first else reversed(origins):
        draw_array(drawing, 5, 5, origin=origin, missing={(2, 0)} if origin == failing else ())
    result = check(drawing.write(tmp_path / "pair.gds"))
    assert len(result.arrays) == 2
    assert not result.passed
    for array in result.arrays:
        is_failing = (array.origin.x, array.origin.y) == pytest.approx(failing)
        print(f"array at ({array.origin.x:g}, {array.origin.y:g}) um: {len(array.failures)} failures")
        assert array.failures == ([f"{array.label} perimeter position (col 2, row 0) holds no dummy"] if is_failing else [])


def test_pmos_array_in_a_p_ring_fails(tmp_path):
    print("checking a pfet array inside a p+ ring")
    drawing = Drawing("pfets")
    draw_array(drawing, 3, 3, pmos=True)
    result = check(drawing.write(tmp_path / "pfets.gds"))
    array = one_array(result)
    assert array.polarity == "pfet"
    assert result.failures == [f"{array.label} has a p+ guard ring, needs n+"]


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
    (write_two_tops, "2 top cells (first, second); the rule needs exactly one"),
    (write_empty, "no top cell"),
], ids=["missing", "garbled", "two top cells", "empty"])
def test_unreadable_input_is_an_error(tmp_path, write, message):
    path = tmp_path / "input.gds"
    if write:
        write(path)
    print(f"checking that {path.name} fails with '{message}'")
    with pytest.raises(rules.InputError, match="^" + re.escape(message)):
        rules.check_file(path)
    code, output = run_main([path])
    assert code == 2
    assert f"ERROR {path}: {message}" in output
    assert f"summary {path}: error" in output


def test_main_exit_codes(tmp_path):
    good, bad = Drawing("good"), Drawing("bad")
    draw_array(good, 3, 3)
    draw_array(bad, 3, 3, missing={(1, 0)})
    good_path, bad_path = good.write(tmp_path / "good.gds"), bad.write(tmp_path / "bad.gds")
    missing_path = tmp_path / "missing.gds"
    cases = [([good_path], 0), ([bad_path], 1), ([missing_path], 2), ([good_path, bad_path], 1),
             ([bad_path, missing_path, good_path], 2)]
    for paths, code in cases:
        print(f"checking main() on {', '.join(path.name for path in paths)} exits {code}")
        exit_code, output = run_main(paths)
        assert exit_code == code
        assert output.splitlines()[-len(paths):] == [line for line in output.splitlines() if line.startswith("summary")]
    print("checking the failure and summary lines of bad.gds")
    _, output = run_main([bad_path])
    assert "FAIL bad: array of 3 x 3 nfet W 1 L 0.5 perimeter position (col 1, row 0) holds no dummy" in output
    assert f"summary {bad_path}: fail, 1 failure, 1 array" in output


# Units of several fingers

TWO_FINGERS_UM = (-0.45, 0.45)
SPLIT_FINGERS_UM = (0.0, 2.0)
SPLIT_PITCH_UM = 7.0


def test_two_finger_units_without_a_ring_fail(tmp_path):
    print("checking a 4 x 4 array of two-finger units on shared diffusions with neither ring nor dummies")
    drawing = Drawing("fingers")
    draw_bare(drawing, [column * 2 * PITCH_UM for column in range(4)], [row * PITCH_UM for row in range(4)],
              fingers=TWO_FINGERS_UM)
    result = check(drawing.write(tmp_path / "fingers.gds"))
    array = one_array(result)
    assert (array.columns, array.rows, array.gates_per_unit) == (4, 4, 2)
    assert array.pitch_x_um == pytest.approx(2 * PITCH_UM) and array.pitch_y_um == pytest.approx(PITCH_UM)
    assert (array.origin.x, array.origin.y) == pytest.approx((-0.45, 0.0))
    assert result.failures == ["array of 4 x 4 units of 2 gates nfet W 1 L 0.5 has no closed guard ring"]


def test_two_finger_units_with_ring_and_dummies_pass(tmp_path):
    print("checking a 4 x 4 array of two-finger units with a ring and tied perimeter units")
    drawing = Drawing("fingers")
    draw_array(drawing, 4, 4, pitch_um=2 * PITCH_UM, fingers=TWO_FINGERS_UM)
    result = check(drawing.write(tmp_path / "fingers.gds"))
    array = one_array(result)
    assert result.passed, result.failures
    assert (array.columns, array.rows, array.gates_per_unit) == (4, 4, 2)
    assert (array.dummies, array.actives, array.empty) == (12, 4, 0)


def test_two_finger_units_with_an_active_perimeter_unit_fail(tmp_path):
    print("checking two-finger units whose perimeter unit (col 3, row 1) is missing")
    drawing = Drawing("fingers")
    draw_array(drawing, 4, 4, pitch_um=2 * PITCH_UM, fingers=TWO_FINGERS_UM, missing={(3, 1)})
    result = check(drawing.write(tmp_path / "fingers.gds"))
    array = one_array(result)
    assert result.failures == [f"{array.label} perimeter position (col 3, row 1) holds no dummy"]


def test_unit_with_one_finger_tied_is_active(tmp_path):
    print("checking two-finger units whose perimeter unit (col 0, row 2) has only its first finger tied")
    drawing = Drawing("fingers")
    draw_array(drawing, 4, 4, pitch_um=2 * PITCH_UM, fingers=TWO_FINGERS_UM, loose={(0, 2, 1)})
    result = check(drawing.write(tmp_path / "fingers.gds"))
    array = one_array(result)
    assert (array.dummies, array.actives) == (11, 5)
    assert result.failures == [f"{array.label} perimeter position (col 0, row 2) holds an active device, not a dummy"]


def test_staggered_fingers_on_one_diffusion_form_units(tmp_path):
    print("checking a 4 x 4 array of units whose two fingers share a diffusion but sit 0.3 um apart in height")
    drawing = Drawing("staggered")
    for x in [column * 2 * PITCH_UM for column in range(4)]:
        for y in [row * PITCH_UM for row in range(4)]:
            drawing.device(x, y)
            drawing.device(x + 1.4, y + 0.3)
    result = check(drawing.write(tmp_path / "staggered.gds"))
    array = one_array(result)
    assert (array.columns, array.rows, array.gates_per_unit) == (4, 4, 2)
    assert result.failures == [f"{array.label} has no closed guard ring"]


def test_three_finger_units_are_not_read_as_finger_arrays(tmp_path):
    print("checking a 4 x 4 array of three-finger units, whose fingers alone lie on a regular 3 x 4 grid in each unit")
    drawing = Drawing("three")
    draw_array(drawing, 4, 4, pitch_um=3 * PITCH_UM, fingers=(-0.9, 0.0, 0.9))
    result = check(drawing.write(tmp_path / "three.gds"))
    array = one_array(result)
    assert result.passed, result.failures
    assert (array.columns, array.rows, array.gates_per_unit, array.dummies) == (4, 4, 3, 12)


def test_fingers_on_separate_diffusions_form_units(tmp_path):
    print("checking a 4 x 4 array of units of two fingers 2 um apart on separate diffusions, unit pitch 7 um")
    drawing = Drawing("split")
    draw_bare(drawing, [column * SPLIT_PITCH_UM for column in range(4)], [row * PITCH_UM for row in range(4)],
              fingers=SPLIT_FINGERS_UM)
    result = check(drawing.write(tmp_path / "split.gds"))
    array = one_array(result)
    assert (array.columns, array.rows, array.gates_per_unit) == (4, 4, 2)
    assert array.pitch_x_um == pytest.approx(SPLIT_PITCH_UM)
    assert f"{array.label} has no closed guard ring" in result.failures


def test_fingers_on_separate_diffusions_with_ring_and_dummies_pass(tmp_path):
    print("checking the same split-finger units with a ring and tied perimeter units")
    drawing = Drawing("split")
    draw_array(drawing, 4, 4, pitch_um=SPLIT_PITCH_UM, fingers=SPLIT_FINGERS_UM)
    result = check(drawing.write(tmp_path / "split.gds"))
    array = one_array(result)
    assert result.passed, result.failures
    assert (array.dummies, array.actives, array.gates_per_unit) == (12, 4, 2)


def test_ring_around_first_fingers_only_fails(tmp_path):
    print("checking split-finger units whose ring leaves the second finger of the right-hand column outside")
    drawing = Drawing("split")
    draw_array(drawing, 4, 4, pitch_um=SPLIT_PITCH_UM, fingers=SPLIT_FINGERS_UM, ring_fingers=(0.0,))
    result = check(drawing.write(tmp_path / "split.gds"))
    array = one_array(result)
    assert f"{array.label} has no closed guard ring" in result.failures


# Routing channels

CHANNEL_PLACES_UM = (0.0, PITCH_UM, 2.5 * PITCH_UM, 3.5 * PITCH_UM)


def test_array_with_an_uneven_channel_without_a_ring_fails(tmp_path):
    print("checking a 4 x 4 array split by a 1.5-pitch channel between its two column pairs, with neither ring nor dummies")
    drawing = Drawing("channel")
    draw_bare(drawing, CHANNEL_PLACES_UM, [row * PITCH_UM for row in range(4)])
    result = check(drawing.write(tmp_path / "channel.gds"))
    array = one_array(result)
    assert (array.columns, array.rows, array.positions) == (4, 4, 16)
    assert array.channel_x_um == pytest.approx(1.5 * PITCH_UM) and array.channel_y_um is None
    assert result.failures == [f"{array.label} has no closed guard ring"]


@pytest.mark.parametrize("axis", ["columns", "rows"])
def test_array_with_a_channel_and_its_ring_passes(tmp_path, axis):
    print(f"checking a 4 x 4 array with a 1.5-pitch channel between its {axis}, a ring and tied dummies")
    drawing = Drawing("channel")
    places = {"column_x": CHANNEL_PLACES_UM} if axis == "columns" else {"row_y": CHANNEL_PLACES_UM}
    draw_array(drawing, 4, 4, **places)
    result = check(drawing.write(tmp_path / "channel.gds"))
    array = one_array(result)
    assert result.passed, result.failures
    assert (array.columns, array.rows, array.dummies, array.actives) == (4, 4, 12, 4)
    channel = array.channel_x_um if axis == "columns" else array.channel_y_um
    assert channel == pytest.approx(1.5 * PITCH_UM)
    assert f"pitch 2 x 2 um, a channel of 3 um between {axis}" in "\n".join(rules.report(result))


def test_channel_with_a_missing_dummy_fails(tmp_path):
    print("checking a channel array whose dummy beside the channel (col 2, row 0) is missing")
    drawing = Drawing("channel")
    draw_array(drawing, 4, 4, column_x=CHANNEL_PLACES_UM, missing={(2, 0)})
    result = check(drawing.write(tmp_path / "channel.gds"))
    array = one_array(result)
    assert result.failures == [f"{array.label} perimeter position (col 2, row 0) holds no dummy"]


def test_channel_just_under_two_pitches_is_crossed(tmp_path):
    print("checking a bare 4 x 4 array with a 1.95-pitch channel")
    drawing = Drawing("channel")
    draw_bare(drawing, (0.0, PITCH_UM, 2.95 * PITCH_UM, 3.95 * PITCH_UM), [row * PITCH_UM for row in range(4)])
    result = check(drawing.write(tmp_path / "channel.gds"))
    array = one_array(result)
    assert (array.columns, array.rows) == (4, 4)
    assert not result.passed


def test_two_bare_arrays_of_different_pitch_stay_apart(tmp_path):
    print("checking bare 3 x 3 arrays at 2 um and 3 um pitches whose facing columns are 4.5 um apart")
    drawing = Drawing("pitches")
    rows = [row * 3.0 for row in range(3)]
    draw_bare(drawing, (0.0, 2.0, 4.0), rows)
    draw_bare(drawing, (8.5, 11.5, 14.5), rows)
    result = check(drawing.write(tmp_path / "pitches.gds"))
    assert [(array.columns, array.rows, array.pitch_x_um) for array in result.arrays] == [(3, 3, 2.0), (3, 3, 3.0)]


@pytest.mark.parametrize("gap_pitches, shift_um, columns, channel_um", [
    (2, 0.0, 7, None), (2, 0.01, 7, None), (2.5, 0.0, 7, 5.0),
], ids=["empty column", "empty column two grid steps off", "channel of 2.5 pitches"])
def test_gap_bridged_by_a_sparse_row_is_counted(tmp_path, gap_pitches, shift_um, columns, channel_um):
    print(f"checking a bare grid with a gap of {gap_pitches:g} pitches (moved {shift_um * 1000:g} nm) after column 2, "
          "joined across it by a row holding only the two columns beside the gap")
    drawing = Drawing("sparse")
    left = [column * PITCH_UM for column in range(3)]
    right = [(2 + gap_pitches + column) * PITCH_UM + shift_um for column in range(3)]
    draw_bare(drawing, left + right, [row * PITCH_UM for row in range(3)])
    draw_bare(drawing, (left[-1], right[0]), [3 * PITCH_UM])
    result = check(drawing.write(tmp_path / "sparse.gds"))
    array = one_array(result)
    assert (array.columns, array.rows, array.positions, array.empty) == (columns, 4, 4 * columns, 4 * columns - 20)
    assert array.channel_x_um == (pytest.approx(channel_um) if channel_um else None)


def test_two_uneven_channels_are_named_in_the_output(tmp_path):
    print("checking a bare 5 x 4 array with channels of 1.5 and 1.25 pitches, which is on no regular grid")
    drawing = Drawing("channels")
    draw_bare(drawing, (0.0, PITCH_UM, 2.5 * PITCH_UM, 3.75 * PITCH_UM, 4.75 * PITCH_UM), [row * PITCH_UM for row in range(4)])
    result = check(drawing.write(tmp_path / "channels.gds"))
    assert not result.arrays
    assert result.notes == ["20 nfet W 1 L 0.5 gates between (0, 0) and (9.5, 6) um fill no regular grid of 3 x 3 or more, "
                            "so no ring or dummy is checked for them"]


# Mirrored cells and snapped pitches

MIRRORED_ROWS_UM = (0.0, 3.0, 4.8, 7.8, 9.6, 12.6, 14.4, 17.4)
MIRRORED_COLUMNS_UM = (0.0, 2.6, 4.6, 7.2, 9.2, 11.8, 13.8, 16.4)


@pytest.mark.parametrize("count, jitter_um", [(6, 0.0), (8, 0.0), (6, 0.005)])
def test_mirrored_rows_without_a_ring_fail(tmp_path, count, jitter_um):
    print(f"checking a bare array of 5 columns and {count} mirrored rows at alternating steps of 3 and 1.8 um, "
          f"the fourth row moved by {jitter_um * 1000:g} nm")
    drawing = Drawing("mirrored")
    rows = [y + (jitter_um if index == 3 else 0.0) for index, y in enumerate(MIRRORED_ROWS_UM[:count])]
    draw_bare(drawing, [column * PITCH_UM for column in range(5)], rows)
    result = check(drawing.write(tmp_path / "mirrored.gds"))
    array = one_array(result)
    assert (array.columns, array.rows, array.gates_per_unit) == (5, count, 1)
    assert array.repeat_y_um == pytest.approx((3.0, 1.8))
    assert result.failures == [f"{array.label} has no closed guard ring"]


def test_mirrored_rows_with_a_ring_and_no_dummies_fail(tmp_path):
    print("checking 5 columns and 6 mirrored rows in a ring, with no dummies")
    drawing = Drawing("mirrored")
    draw_array(drawing, 5, 6, row_y=MIRRORED_ROWS_UM[:6], dummies=False)
    result = check(drawing.write(tmp_path / "mirrored.gds"))
    array = one_array(result)
    assert (array.actives, array.dummies) == (30, 0)
    assert len(result.failures) == 2 * 5 + 2 * 4


@pytest.mark.parametrize("axis", ["rows", "columns"])
def test_mirrored_cells_with_ring_and_dummies_pass(tmp_path, axis):
    print(f"checking an array of 8 mirrored {axis} with its ring and tied dummies")
    drawing = Drawing("mirrored")
    if axis == "rows":
        draw_array(drawing, 5, 8, row_y=MIRRORED_ROWS_UM)
    else:
        draw_array(drawing, 8, 5, column_x=MIRRORED_COLUMNS_UM)
    result = check(drawing.write(tmp_path / "mirrored.gds"))
    array = one_array(result)
    assert result.passed, result.failures
    assert (array.positions, array.dummies, array.actives) == (40, 22, 18)
    report = "\n".join(rules.report(result))
    assert f"{axis} at repeating steps of {'3, 1.8' if axis == 'rows' else '2.6, 2'} um" in report


def test_mirrored_columns_without_a_ring_fail(tmp_path):
    print("checking a bare array of 6 mirrored columns at alternating steps of 2.6 and 2 um and 5 rows")
    drawing = Drawing("mirrored")
    draw_bare(drawing, MIRRORED_COLUMNS_UM[:6], [row * PITCH_UM for row in range(5)])
    result = check(drawing.write(tmp_path / "mirrored.gds"))
    array = one_array(result)
    assert (array.columns, array.rows) == (6, 5)
    assert not result.passed


def test_fingers_at_a_repeating_pitch_read_as_single_gates(tmp_path):
    print("checking two fingers 2 um apart at a unit pitch of 5 um, whose steps repeat 2, 3 um")
    drawing = Drawing("split")
    draw_array(drawing, 4, 4, pitch_um=5.0, fingers=SPLIT_FINGERS_UM)
    result = check(drawing.write(tmp_path / "split.gds"))
    array = one_array(result)
    assert result.passed, result.failures
    assert (array.columns, array.rows, array.gates_per_unit, array.dummies) == (8, 4, 1, 24)


def test_three_step_repeat_is_read(tmp_path):
    print("checking a bare array whose 9 columns repeat steps of 2, 2, 3 um, over 4 rows")
    drawing = Drawing("triple")
    draw_bare(drawing, (0.0, 2.0, 4.0, 7.0, 9.0, 11.0, 14.0, 16.0, 18.0), [row * PITCH_UM for row in range(4)])
    result = check(drawing.write(tmp_path / "triple.gds"))
    array = one_array(result)
    assert (array.columns, array.rows, array.repeat_x_um) == (9, 4, (2.0, 2.0, 3.0))


def test_repeat_needs_two_whole_patterns(tmp_path):
    print("checking that steps of 2, 3, 2 um over four columns are read as a channel, not as a repeat")
    drawing = Drawing("short")
    draw_bare(drawing, CHANNEL_PLACES_UM, [row * PITCH_UM for row in range(4)])
    result = check(drawing.write(tmp_path / "short.gds"))
    array = one_array(result)
    assert array.repeat_x_um is None and array.channel_x_um == pytest.approx(3.0)


SNAPPED_UM = (0.0, 2.0, 4.005, 6.01, 8.01)


def test_snapped_pitch_without_a_ring_fails(tmp_path):
    print("checking a bare 5 x 5 array whose 2.0025 um pitch is snapped to steps of 2.000 and 2.005 um")
    drawing = Drawing("snapped")
    draw_bare(drawing, SNAPPED_UM, SNAPPED_UM)
    result = check(drawing.write(tmp_path / "snapped.gds"))
    array = one_array(result)
    assert (array.columns, array.rows, array.channel_x_um, array.repeat_x_um) == (5, 5, None, None)
    assert result.failures == [f"{array.label} has no closed guard ring"]


def test_snapped_pitch_with_ring_and_dummies_passes(tmp_path):
    print("checking the snapped 5 x 5 array with its ring and tied dummies")
    drawing = Drawing("snapped")
    draw_array(drawing, 5, 5, column_x=SNAPPED_UM, row_y=SNAPPED_UM)
    result = check(drawing.write(tmp_path / "snapped.gds"))
    array = one_array(result)
    assert result.passed, result.failures
    assert (array.columns, array.rows, array.dummies) == (5, 5, 16)


def test_step_two_grid_steps_off_the_pitch_is_a_channel(tmp_path):
    print("checking a bare 5 x 5 array whose third column step is 2.010 um against a 2.000 um pitch")
    drawing = Drawing("offgrid")
    draw_bare(drawing, (0.0, 2.0, 4.01, 6.01, 8.01), (0.0, 2.0, 4.0, 6.0, 8.0))
    result = check(drawing.write(tmp_path / "offgrid.gds"))
    array = one_array(result)
    assert array.channel_x_um == pytest.approx(2.01)


# Wiring layers

def test_dummies_tied_on_met5_pass(tmp_path):
    print("checking a 5 x 5 array whose dummies reach the ring only through met5")
    drawing = Drawing("met5")
    draw_array(drawing, 5, 5, tie_layer="met5")
    result = check(drawing.write(tmp_path / "met5.gds"))
    array = one_array(result)
    assert result.passed, result.failures
    assert array.dummies == 16


def test_ring_between_two_close_arrays_keeps_them_apart(tmp_path):
    print("checking two ringed 5 x 5 arrays at a 3 um pitch whose facing columns are 4.5 um apart")
    drawing = Drawing("pair")
    pitch = 3.0
    draw_array(drawing, 5, 5, pitch_um=pitch)
    draw_array(drawing, 5, 5, pitch_um=pitch, origin=(4 * pitch + 1.5 * pitch, 0.0))
    result = check(drawing.write(tmp_path / "pair.gds"))
    assert len(result.arrays) == 2
    assert result.passed, result.failures
    assert [(array.columns, array.rows, array.dummies) for array in result.arrays] == [(5, 5, 16), (5, 5, 16)]


# Gates on no grid

@pytest.mark.parametrize("count, noted", [(8, False), (9, True)])
def test_unplaced_gates_are_named_from_nine(tmp_path, count, noted):
    print(f"checking that {count} gates in one row are {'named' if noted else 'not named'} in the output")
    drawing = Drawing("row")
    for column in range(count):
        drawing.device(column * PITCH_UM, 0.0)
    result = check(drawing.write(tmp_path / "row.gds"))
    assert result.passed and not result.arrays
    expected = [f"{count} nfet W 1 L 0.5 gates between (0, 0) and ({(count - 1) * PITCH_UM:g}, 0) um lie in one row, "
                "so no ring or dummy is checked for them"]
    assert result.notes == (expected if noted else [])


def test_unplaced_gates_in_one_column_are_named(tmp_path):
    print("checking that 9 gates in one column are named in the output")
    drawing = Drawing("column")
    for row in range(9):
        drawing.device(0.0, row * PITCH_UM)
    result = check(drawing.write(tmp_path / "column.gds"))
    assert result.notes == ["9 nfet W 1 L 0.5 gates between (0, 0) and (0, 16) um lie in one column, "
                            "so no ring or dummy is checked for them"]


# Listed misses

@pytest.mark.xfail(strict=True, reason="listed miss P5: a channel of two pitches or more splits an array into parts")
@pytest.mark.parametrize("channel_pitches", [2.0, 2.05])
def test_channel_of_two_pitches_or_more_without_a_ring_fails(tmp_path, channel_pitches):
    print(f"checking a bare 4 x 4 array with a {channel_pitches:g}-pitch channel")
    drawing = Drawing("channel")
    places = (0.0, PITCH_UM, (1 + channel_pitches) * PITCH_UM, (2 + channel_pitches) * PITCH_UM)
    draw_bare(drawing, places, [row * PITCH_UM for row in range(4)])
    result = check(drawing.write(tmp_path / "channel.gds"))
    assert not result.passed


@pytest.mark.xfail(strict=True, reason="listed miss P6: alternate rows offset by half a pitch fill no grid")
def test_brick_rows_without_a_ring_fail(tmp_path):
    print("checking a bare 4 x 4 array whose odd rows are offset by half a pitch")
    drawing = Drawing("brick")
    for row in range(4):
        for column in range(4):
            drawing.device(column * PITCH_UM + (PITCH_UM / 2 if row % 2 else 0.0), row * PITCH_UM)
    result = check(drawing.write(tmp_path / "brick.gds"))
    assert not result.passed


@pytest.mark.xfail(strict=True, reason="listed miss P7: dummies placed closer than the pitch of the units")
def test_close_dummies_without_a_ring_fail(tmp_path):
    print("checking a bare 3 x 3 array at 2.5 um with dummy rows and columns 2 um outside it")
    drawing = Drawing("close")
    places = (0.0, 2.0, 4.5, 7.0, 9.0)
    draw_bare(drawing, places, places)
    result = check(drawing.write(tmp_path / "close.gds"))
    assert not result.passed


# Listed false alarms

@pytest.mark.xfail(strict=True, reason="listed false alarm P8: dummies of another W are not part of the array")
def test_narrower_dummies_with_a_ring_pass(tmp_path):
    print("checking a 5 x 5 array whose tied perimeter dummies are 0.8 um wide against 1 um actives")
    drawing = Drawing("narrow")
    draw_array(drawing, 5, 5, dummy_width_um=0.8)
    result = check(drawing.write(tmp_path / "narrow.gds"))
    assert result.passed, result.failures


@pytest.mark.xfail(strict=True, reason="listed false alarm P9: the floating middle node of a dummy stack reads as active")
def test_series_stack_dummies_with_a_ring_pass(tmp_path):
    print("checking a 5 x 5 array of two-gate series stacks whose tied dummies leave their middle node floating")
    drawing = Drawing("stacks")
    draw_array(drawing, 5, 5, pitch_um=3.0, stacks=True, ring_fingers=(0.0, 0.75))
    result = check(drawing.write(tmp_path / "stacks.gds"))
    array = one_array(result)
    assert array.gates_per_unit == 2
    assert result.passed, result.failures


@pytest.mark.xfail(strict=True, reason="listed false alarm P10: a tap row joined to the ring gives the ring two holes")
def test_tap_row_joined_to_the_ring_passes(tmp_path):
    print("checking a 5 x 4 array whose ring is joined by a tap row between rows 1 and 2")
    drawing = Drawing("taprow")
    draw_array(drawing, 5, 4, pitch_um=3.0)
    drawing.box("tap", -1.5, 4.55, 13.5, 4.95)
    drawing.box("psdm", -1.5, 4.425, 13.5, 5.075)
    result = check(drawing.write(tmp_path / "taprow.gds"))
    assert result.passed, result.failures
