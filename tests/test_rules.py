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

    def device(self, x, y, pmos=False):
        half_width, half_length = WIDTH_UM / 2, LENGTH_UM / 2
        self.box("diff", x - half_length - 0.6, y - half_width, x + half_length + 0.6, y + half_width)
        self.box("poly", x - half_length, y - half_width - 0.15, x + half_length, y + half_width + 0.5)
        self.box("psdm" if pmos else "nsdm", x - half_length - 0.725, y - half_width - 0.125,
                 x + half_length + 0.725, y + half_width + 0.125)
        for side in (-1, 1):
            self.contact(x + side * (half_length + 0.3), y)
        self.contact(x, y + half_width + 0.335)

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

    def write(self, path):
        self.layout.write(str(path))
        return path


def places(first, last):
    """Points from first at the contact pitch, closed by one at last."""
    count = int((last - first) / CONTACT_PITCH_UM - 1e-6) + 1
    return [round(first + index * CONTACT_PITCH_UM, 3) for index in range(count)] + [last]


def draw_array(drawing, columns, rows, origin=(0.0, 0.0), dummies=True, missing=(), pmos=False, **ring_options):
    """Array of devices at PITCH_UM with its ring; perimeter devices tied to the ring when dummies is set."""
    x0, y0 = origin
    last_x, last_y = x0 + (columns - 1) * PITCH_UM, y0 + (rows - 1) * PITCH_UM
    inner = (x0 - RING_MARGIN_UM, y0 - RING_MARGIN_UM, last_x + RING_MARGIN_UM, last_y + RING_MARGIN_UM + 0.5)
    if pmos:
        drawing.box("nwell", inner[0] + 0.3, inner[1] + 0.3, inner[2] - 0.3, inner[3] - 0.3)
    outer = drawing.ring(inner, **ring_options)

    # Place and tie devices
    for column in range(columns):
        x = x0 + column * PITCH_UM
        if dummies:
            line_x = x + 0.575
            drawing.box("met2", line_x - 0.1, outer[1], line_x + 0.1, outer[3])
            for rail_y in (outer[1] + RING_WIDTH_UM / 2, outer[3] - RING_WIDTH_UM / 2):
                drawing.box("via", line_x - 0.075, rail_y - 0.075, line_x + 0.075, rail_y + 0.075)
        for row in range(rows):
            if (column, row) in missing:
                continue
            y = y0 + row * PITCH_UM
            drawing.device(x, y, pmos=pmos)
            if dummies and (column in (0, columns - 1) or row in (0, rows - 1)):
                drawing.tie(x, y)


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


# Listed misses

@pytest.mark.xfail(strict=True, reason="listed miss P1: units of two fingers each do not form a regular grid of gates")
def test_two_finger_units_without_a_ring_fail(tmp_path):
    print("checking a 4 x 4 array of two-finger units with neither ring nor dummies")
    drawing = Drawing("fingers")
    for column in range(4):
        for row in range(4):
            for finger in (-0.45, 0.45):
                drawing.device(column * 2 * PITCH_UM + finger, row * PITCH_UM)
    result = check(drawing.write(tmp_path / "fingers.gds"))
    assert not result.passed


@pytest.mark.xfail(strict=True, reason="listed miss P4: a routing channel of uneven width breaks the regular grid")
def test_array_with_an_uneven_channel_without_a_ring_fails(tmp_path):
    print("checking a 4 x 4 array split by a 1.5-pitch channel between its two column pairs, with neither ring nor dummies")
    drawing = Drawing("channel")
    for x in (0.0, PITCH_UM, 2.5 * PITCH_UM, 3.5 * PITCH_UM):
        for row in range(4):
            drawing.device(x, row * PITCH_UM)
    result = check(drawing.write(tmp_path / "channel.gds"))
    assert not result.passed
