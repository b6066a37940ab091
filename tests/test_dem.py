# DEM model tests

from collections import Counter
from pathlib import Path

import pytest

from elkar.dem import ELEMENTS, CountError, cla, der, dwa, ila_addition, ila_rotation
from elkar.dem import supply_stimulus
from elkar.dem.models import cla_position
from elkar.dem.paper_tables import read_table
from elkar.dem.sequences import PAPER_COUNTS, overrange_counts, random_counts

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests" / "fixtures"
ALL = list(range(ELEMENTS))

MODELS = {
    "der": lambda counts: der(counts, seed=1),
    "cla": cla,
    "ila_rotation": ila_rotation,
    "ila_addition": ila_addition,
    "dwa": dwa,
}

FIRST = (2, 5, 0, 2, 8, 5)
SECOND = (5, 8, 2, 0, 5, 2)

HAND = {
    ("dwa", FIRST): [[0, 1], [2, 3, 4, 5, 6], [], [0, 7], ALL, [1, 2, 3, 4, 5]],
    ("dwa", SECOND): [[0, 1, 2, 3, 4], ALL, [5, 6], [], [0, 1, 2, 3, 7], [4, 5]],
    ("ila_rotation", FIRST): [[0, 1], [0, 1, 2, 3, 4], [], [1, 2], ALL, [1, 2, 3, 4, 5]],
    ("ila_rotation", SECOND): [[0, 1, 2, 3, 4], ALL, [0, 1], [], [1, 2, 3, 4, 5], [1, 2]],
    ("ila_addition", FIRST): [[0, 1], [0, 1, 2, 3, 4], [], [2, 3], ALL, [0, 1, 5, 6, 7]],
    ("ila_addition", SECOND): [[0, 1, 2, 3, 4], ALL, [0, 1], [], [0, 1, 5, 6, 7], [2, 3]],
    ("cla", FIRST): [[0, 1], [0, 4, 5, 6, 7], [], [6, 7], ALL, [1, 4, 5, 6, 7]],
    ("cla", SECOND): [[0, 1, 2, 3, 4], ALL, [2, 3], [], [0, 1, 2, 3, 5], [4, 5]],
}


def report(text):
    print(f"test_dem: {text}", flush=True)


def paper_elements(text):
    return {int(element) - 1 for element in text.split()}


# Counts out of range

@pytest.mark.parametrize("name", MODELS)
@pytest.mark.parametrize("count", (9, -1))
def test_model_refuses_a_count_out_of_range(name, count):
    report(f"{name} refuses count {count} on the third cycle")
    with pytest.raises(CountError, match=rf"cycle 3: count {count} is outside 0 to 8"):
        MODELS[name]([1, 2, count, 3])


# Hand-worked selections

@pytest.mark.parametrize("counts", (FIRST, SECOND), ids=("first", "second"))
@pytest.mark.parametrize("name", ("dwa", "ila_rotation", "ila_addition", "cla"))
def test_model_against_hand_selections(name, counts):
    report(f"{name} on counts {' '.join(map(str, counts))}")
    assert MODELS[name](counts) == HAND[name, counts]


def test_cla_moves_element_0_as_figure_4_describes():
    report("CLA element 0 visits positions 0-4-2-6-1-5-3-7 and repeats")
    assert [cla_position(0, clock) for clock in range(16)] == [0, 4, 2, 6, 1, 5, 3, 7] * 2


@pytest.mark.parametrize("counts", (FIRST, SECOND), ids=("first", "second"))
def test_der_sizes_and_full_scale(counts):
    report(f"DER on counts {' '.join(map(str, counts))}: sizes, 0 and 8, same seed same draw")
    selections = der(counts, seed=7)
    assert [len(selection) for selection in selections] == list(counts)
    assert all(len(set(selection)) == len(selection) and set(selection) <= set(ALL) for selection in selections)
    assert all(selection == ALL for count, selection in zip(counts, selections) if count == 8)
    assert all(selection == [] for count, selection in zip(counts, selections) if count == 0)
    assert der(counts, seed=7) == selections


def test_der_uses_each_element_about_equally():
    clocks = 8000
    usage = Counter(element for selection in der([1] * clocks, seed=3) for element in selection)
    report(f"DER on {clocks} counts of 1 uses the elements {dict(sorted(usage.items()))} times")
    assert set(usage) == set(ALL)
    assert all(850 < used < 1150 for used in usage.values())


# Count sequences

def test_random_sequence_holds_zero_and_full_scale():
    counts = random_counts()
    report(f"random sequence: {len(counts)} counts, {counts.count(0)} of 0, {counts.count(8)} of 8")
    assert len(counts) == 10_000
    assert counts.count(0) > 0 and counts.count(8) > 0
    assert set(counts) == set(range(ELEMENTS + 1))
    assert random_counts() == counts


def test_supply_sequence_holds_the_busiest_pattern():
    counts = supply_stimulus.count_sequence()
    measured = counts[supply_stimulus.SETTLE_PERIODS:]
    selections = dwa(counts)
    toggles = [len(set(first) ^ set(second)) for first, second in zip(selections, selections[1:])]
    busy = sum(count == ELEMENTS for count in toggles[supply_stimulus.SETTLE_PERIODS - 1:])
    report(f"supply sequence: {sum(toggles)} toggles in {len(counts)} clocks, {busy} measured clocks toggle all eight")

    # eight clocks at count 4 swap the halves at each of their seven inner edges
    assert measured[4:12] == [4] * 8
    assert busy == 7
    assert 0 in measured and ELEMENTS in measured


def test_supply_sequence_too_short_for_the_stretch_is_refused():
    with pytest.raises(supply_stimulus.StimulusError, match="no room"):
        supply_stimulus.count_sequence(cycles=supply_stimulus.SETTLE_PERIODS + 11)

    # exactly enough room, refused only because the short draw holds no 0
    with pytest.raises(supply_stimulus.StimulusError, match="no count of 0 or 8"):
        supply_stimulus.count_sequence(cycles=supply_stimulus.SETTLE_PERIODS + 12)


def test_overrange_sequence_reaches_15():
    counts = overrange_counts()
    report(f"overrange sequence: {sum(count > 8 for count in counts)} of {len(counts)} counts above 8")
    assert set(counts) == set(range(16))


# Paper tables

TABLE1 = {row["row"]: [row[f"sequence {n}"] for n in range(1, 9)]
          for row in read_table(FIXTURES / "dem_table1_cla.csv")}
TABLE2 = read_table(FIXTURES / "dem_table2_ila.csv")
TABLE3 = read_table(FIXTURES / "dem_table3_dwa.csv")


@pytest.mark.parametrize("element", range(ELEMENTS))
def test_table1_element_row(element):
    cells = TABLE1[f"element no. {element}"]
    report(f"Table 1 element no. {element}: {' '.join(cells)}")
    assert [int(cell) for cell in cells] == [cla_position(element, clock) for clock in range(8)]


def test_table1_position_of_element_0():
    cells = TABLE1["position of In0"]
    report(f"Table 1 position of In0: {' '.join(cells)}")
    assert [int(cell) for cell in cells] == [cla_position(0, clock) for clock in range(8)]


def test_table1_selected_elements():
    counts = [int(cell) for cell in TABLE1["DAC input value"]]
    cells = TABLE1["selected elements"]
    report(f"Table 1 selected elements for inputs {' '.join(map(str, counts))}")
    assert [set(selection) for selection in cla(counts)] == [{int(e) for e in cell.split()} for cell in cells]


@pytest.mark.parametrize("row", TABLE2, ids=lambda row: f"sample{row['sample no.']}")
@pytest.mark.parametrize("method,model", (("rotation", ila_rotation), ("addition", ila_addition)))
def test_table2_row(row, method, model):
    sample = int(row["sample no."])
    counts = [int(earlier["input value"]) for earlier in TABLE2[:sample]]
    selected = row[f"selected elements {method}"]
    report(f"Table 2 sample {sample}, {method}: input {row['input value']} selects {selected}")
    assert set(model(counts)[-1]) == paper_elements(selected)


@pytest.mark.parametrize("row", TABLE3, ids=lambda row: f"sample{row['sample no.']}")
def test_table3_row(row):
    sample = int(row["sample no."])
    counts = [int(earlier["input value"]) for earlier in TABLE3[:sample]]
    report(f"Table 3 sample {sample}: input {row['input value']} selects {row['selected elements']}")
    assert set(dwa(counts)[-1]) == paper_elements(row["selected elements"])


def test_rtl_paper_sequence_is_table3():
    report(f"the RTL check drives Table 3's inputs {' '.join(map(str, PAPER_COUNTS))}")
    assert list(PAPER_COUNTS) == [int(row["input value"]) for row in TABLE3]
