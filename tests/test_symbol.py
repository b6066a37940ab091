# dac8 symbol tests

import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from elkar import schematic
from elkar.views import symbol_check
from elkar.views.symbol_check import SymbolError

ROOT = Path(__file__).resolve().parents[1]
SYMBOL = ROOT / "views" / "dac8.sym"
TESTBENCH = ROOT / "views" / "dac8_tb.sch"
CELL = ROOT / "cells" / "dac8.spice"


def report(text):
    print(f"test_symbol: {text}", flush=True)


def pin_line(text, name):
    lines = [line for line in text.splitlines() if line.startswith("B 5 ") and f"name={name} " in line]
    assert len(lines) == 1, name
    return lines[0]


def copy_views(folder, edit=None):
    """The testbench and a copy of the symbol, changed by edit, in a folder of their own."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(TESTBENCH, folder / TESTBENCH.name)
    text = SYMBOL.read_text()
    (folder / SYMBOL.name).write_text(edit(text) if edit else text)
    return folder / SYMBOL.name, folder / TESTBENCH.name


def netlist_and_check(folder, edit=None):
    symbol, testbench = copy_views(folder / "views", edit)
    target = symbol_check.netlist(testbench, folder / "work")
    return symbol_check.check(symbol, target, CELL)


def swap_lines(text, first, second):
    one, two = pin_line(text, first), pin_line(text, second)
    return text.replace(one, "\0").replace(two, one).replace("\0", two)


@pytest.fixture(scope="module")
def netlisted(tmp_path_factory):
    return symbol_check.netlist(TESTBENCH, tmp_path_factory.mktemp("symbol"))


def test_testbench_netlists_in_port_order(netlisted):
    ports = schematic.read(CELL)["dac8"][0]
    instance = symbol_check.read_instance(netlisted, "dac8")
    report(f"instance line: {instance.name} {' '.join(instance.nodes)} dac8")
    assert instance.nodes == ports
    assert symbol_check.check(SYMBOL, netlisted, CELL) == []


def test_directions_follow_the_table():
    pins = symbol_check.read_pins(SYMBOL)
    report(" ".join(f"{pin.name}:{pin.direction}" for pin in pins))
    assert {pin.name: pin.direction for pin in pins} == symbol_check.DIRECTIONS


def test_main_passes_on_the_views(tmp_path):
    assert symbol_check.main(["--work", str(tmp_path)]) == 0


def test_swapped_output_order_fails(tmp_path):
    problems = netlist_and_check(tmp_path, lambda text: swap_lines(text, "OUTP", "OUTN"))
    report(f"OUTP and OUTN boxes in swapped order: {problems}")
    assert problems == ["position 12: the symbol has pin OUTN where .subckt dac8 has port OUTP",
                        "position 13: the symbol has pin OUTP where .subckt dac8 has port OUTN"]


def test_swapped_output_places_fail(tmp_path):
    top, bottom = "B 5 117.5 -22.5 122.5 -17.5 {", "B 5 117.5 17.5 122.5 22.5 {"
    problems = netlist_and_check(tmp_path, lambda text: text.replace(top, "\0").replace(bottom, top).replace("\0", bottom))
    report(f"OUTP and OUTN boxes in each other's places under their drawn names: {problems}")
    assert problems == ["position 12: pin OUTP carries net OUTN, which the testbench drew to pin OUTN",
                        "position 13: pin OUTN carries net OUTP, which the testbench drew to pin OUTP"]


def test_main_fails_on_swapped_outputs(tmp_path):
    symbol, testbench = copy_views(tmp_path / "views", lambda text: swap_lines(text, "OUTP", "OUTN"))
    assert symbol_check.main(["--symbol", str(symbol), "--testbench", str(testbench)]) == 1


def test_swapped_inputs_fail(tmp_path):
    problems = netlist_and_check(tmp_path, lambda text: swap_lines(text, "D0", "D7"))
    report(f"D0 and D7 boxes in swapped order: {problems}")
    assert problems == ["position 4: the symbol has pin D7 where .subckt dac8 has port D0",
                        "position 11: the symbol has pin D0 where .subckt dac8 has port D7"]


def test_missing_pin_fails(tmp_path):
    problems = netlist_and_check(tmp_path, lambda text: text.replace(pin_line(text, "OUTN") + "\n", ""))
    report(f"OUTN removed: {problems}")
    assert "13 ports, 12 pins and 12 nodes on x1" in problems
    assert "the symbol has no pin OUTN" in problems


def test_renamed_pin_fails(tmp_path):
    problems = netlist_and_check(tmp_path, lambda text: text.replace("name=D7 dir=in", "name=D8 dir=in"))
    report(f"D7 renamed D8: {problems}")
    assert problems == ["position 11: the symbol has pin D8 where .subckt dac8 has port D7",
                        "position 11: pin D8 carries net D7, which the testbench drew to pin D7",
                        "pin D8 has no intended direction",
                        "the symbol has no pin D7"]


def test_repeated_pin_fails(netlisted, tmp_path):
    symbol, testbench = copy_views(tmp_path / "views", lambda text: text.replace("name=D6 dir=in", "name=D5 dir=in"))
    with pytest.raises(SymbolError, match="Instance pin shorted: D5 - D6"):
        symbol_check.netlist(testbench, tmp_path / "work")
    problems = symbol_check.check(symbol, netlisted, CELL)
    report(f"D6 renamed D5: {problems}")
    assert problems[1:] == ["pin D5 appears 2 times in the symbol",
                            "position 10: the symbol has pin D5 where .subckt dac8 has port D6",
                            "position 10: pin D5 carries net D6, which the testbench drew to pin D6",
                            "the symbol has no pin D6"]


def test_wrong_direction_fails(tmp_path):
    problems = netlist_and_check(tmp_path, lambda text: text.replace("name=OUTP dir=out", "name=OUTP dir=inout"))
    report(f"OUTP as inout: {problems}")
    assert problems == ["pin OUTP has dir=inout where out is intended"]


def test_missing_direction_fails(netlisted, tmp_path):
    symbol, testbench = copy_views(tmp_path / "views", lambda text: text.replace("name=IREF dir=in", "name=IREF"))
    with pytest.raises(SymbolError, match="missing all or name or dir attributes on pin"):
        symbol_check.netlist(testbench, tmp_path / "work")
    problems = symbol_check.check(symbol, netlisted, CELL)
    report(f"IREF without dir: {problems}")
    assert problems[1:] == ["pin IREF has dir=None where in is intended"]


def test_supply_as_input_fails(tmp_path):
    problems = netlist_and_check(tmp_path, lambda text: text.replace("name=VSS dir=inout", "name=VSS dir=in"))
    report(f"VSS as in: {problems}")
    assert problems == ["pin VSS has dir=in where inout is intended"]


def test_symbol_without_definition_text_fails(tmp_path):
    problems = netlist_and_check(tmp_path, lambda text: "".join(
        line for line in text.splitlines(keepends=True) if not line.startswith("spice_sym_def=")))
    report(f"no spice_sym_def: {problems}")
    assert problems == ["the netlist defines .subckt dac8, which would shadow the cell's own netlist"]


def test_netlist_of_another_symbol_fails(tmp_path):
    symbol, testbench = copy_views(tmp_path / "views")
    target = symbol_check.netlist(testbench, tmp_path / "work")
    problems = symbol_check.check(SYMBOL, target, CELL)
    report(f"netlist of a copy checked against views/dac8.sym: {problems}")
    assert problems == [f"the netlist was made with {symbol.resolve()}, not {SYMBOL}"]


def test_missing_symbol_file_fails(netlisted, tmp_path):
    with pytest.raises(SymbolError, match="no symbol at"):
        symbol_check.check(tmp_path / "dac8.sym", netlisted, CELL)


def test_testbench_without_its_symbol_fails(tmp_path):
    symbol, testbench = copy_views(tmp_path / "views")
    symbol.unlink()
    with pytest.raises(SymbolError, match="did not find every symbol") as error:
        symbol_check.netlist(testbench, tmp_path / "work")
    report(f"testbench without dac8.sym: {str(error.value).splitlines()[0]}")


def test_netlist_without_instance_fails(netlisted, tmp_path):
    target = tmp_path / "dac8_tb.spice"
    target.write_text("".join(line for line in netlisted.read_text().splitlines(keepends=True)
                              if not line.startswith("x1 ")))
    with pytest.raises(SymbolError, match="no instance line of dac8"):
        symbol_check.check(SYMBOL, target, CELL)


def test_netlist_with_two_instances_fails(netlisted, tmp_path):
    text = netlisted.read_text()
    line = next(line for line in text.splitlines() if line.startswith("x1 "))
    target = tmp_path / "dac8_tb.spice"
    target.write_text(text.replace(line, f"{line}\nx2{line[2:]}"))
    with pytest.raises(SymbolError, match="2 instance lines of dac8"):
        symbol_check.check(SYMBOL, target, CELL)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SymbolError, match="no netlist at"):
        symbol_check.check(SYMBOL, tmp_path / "dac8_tb.spice", CELL)


def test_pin_without_name_fails(tmp_path):
    symbol = tmp_path / "dac8.sym"
    symbol.write_text(SYMBOL.read_text().replace("name=D3 dir=in", "dir=in"))
    with pytest.raises(SymbolError, match="pin box 7 has no name"):
        symbol_check.read_pins(symbol)


def test_garbled_pin_line_fails(tmp_path):
    symbol = tmp_path / "dac8.sym"
    symbol.write_text(SYMBOL.read_text().replace("B 5 117.5 -22.5 122.5 -17.5 {", "B 5 117.5 -22.5 122.5 -17.5 ("))
    with pytest.raises(SymbolError, match="cannot read every pin box"):
        symbol_check.read_pins(symbol)


def test_cell_without_subckt_fails(netlisted, tmp_path):
    cell = tmp_path / "dac8.spice"
    cell.write_text(CELL.read_text().replace(".subckt dac8 ", ".subckt nodac8 "))
    with pytest.raises(SymbolError, match="no .subckt dac8"):
        symbol_check.check(SYMBOL, netlisted, cell)


def test_xschem_missing_from_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SymbolError, match="xschem is not on PATH"):
        symbol_check.netlist(TESTBENCH, tmp_path / "work")
    assert symbol_check.main(["--work", str(tmp_path / "work")]) == 2


def test_runs_started_together_agree(tmp_path):
    with ThreadPoolExecutor(max_workers=4) as pool:
        targets = list(pool.map(lambda k: symbol_check.netlist(TESTBENCH, tmp_path / f"run{k}"), range(4)))
    lines = {next(line for line in target.read_text().splitlines() if line.startswith("x1 ")) for target in targets}
    report(f"four runs at once gave {lines}")
    assert len(lines) == 1
