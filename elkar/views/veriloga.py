# Verilog-A model against the extracted block

import argparse
import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
OSDI = ROOT / "build/osdi/dac8.osdi"
PORTS = "VDD VSS IREF D0 D1 D2 D3 D4 D5 D6 D7 OUTP OUTN"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# Figures compared on each bench, with the tolerance of each kind. A level may move by half the
# INL limit of 0.02 LSB (2 uA), the compliance change and the settling time by 15 %, the supply
# current by 5 %. Each is far inside a factor of 2 and a swap of OUTP and OUTN.
LEVELS = tuple(f"level{code}_ua" for code in range(9)) + tuple(f"outn_level{code}_ua" for code in range(9))
COMPARED = {
    "static": {"figures": LEVELS, "absolute": 0.02},
    "compliance": {"figures": ("outp_change_pct", "outn_change_pct"), "relative": 0.15},
    "settle": {"figures": ("outp_settle_0_8_ns", "outn_settle_0_8_ns"), "relative": 0.15},
    "supply": {"figures": ("supply_ua",), "relative": 0.05},
}


class ModelError(Exception):
    pass


def report(text):
    print(f"veriloga: {text}", flush=True)


def parse_figures(text, source):
    """Figures printed as name = number, the progress lines left out."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise ModelError(f"{source} printed a garbled figure: {line.strip()}") from None
        if not math.isfinite(number):
            raise ModelError(f"{source} printed a non-finite figure: {line.strip()}")
        figures[name] = number
    return figures


def deviation_ratio(bench, extracted, model):
    """Largest deviation of the model's figures over their tolerance, and the figure that sets it."""
    if bench not in COMPARED:
        raise ModelError(f"no comparison is defined for bench {bench}")
    rule = COMPARED[bench]
    worst = None
    for name in rule["figures"]:
        for side, figures in (("extracted", extracted), ("model", model)):
            if name not in figures:
                raise ModelError(f"the {side} run of {bench} printed no {name}")
        if "absolute" in rule:
            ratio = abs(model[name] - extracted[name]) / rule["absolute"]
        else:
            if extracted[name] == 0:
                raise ModelError(f"the extracted {name} is 0, so no relative deviation exists")
            ratio = abs(model[name] - extracted[name]) / (rule["relative"] * abs(extracted[name]))
        if worst is None or ratio > worst[0]:
            worst = (ratio, name)
    return worst


def model_netlist(osdi):
    """dac8 as one instance of the compiled model."""
    return "\n".join([
        "* dac8 as the Verilog-A model",
        f".subckt dac8 {PORTS}",
        f"Nmodel {PORTS} dac8_model",
        ".ends dac8",
        ".model dac8_model dac8",
        "",
    ])


def bench_deck(bench, header, dut, osdi=None):
    """A bench deck with the header and one form of dac8 in place of the cells signoff adds."""
    path = ROOT / "benches" / f"{bench}.sp"
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    lines = path.read_text().splitlines()
    title, body = lines[0], lines[1:]
    if not any(line.strip().lower() == ".end" for line in body):
        raise ModelError(f"{path} has no .end line")

    # resolve includes beside the bench, drop the inner-node start values that the model lacks
    deck = [title, f".include {header}", ".option klu", f".include {dut}"]
    for line in body:
        stripped = line.strip()
        if stripped.lower() == ".end":
            break
        if stripped.lower().startswith(".include"):
            target = stripped.split(None, 1)[1].strip("'\"")
            line = f".include {(path.parent / target).resolve()}"
        if osdi is not None and stripped.lower().startswith(".nodeset"):
            line = " ".join(word for word in line.split() if "xdac." not in word.lower())
            if line.strip().lower() == ".nodeset":
                continue
        deck.append(line)
        if osdi is not None and stripped.lower() == ".control":
            deck.append(f"pre_osdi {osdi}")
    deck.append(".end")
    return "\n".join(deck) + "\n"


def run_side(bench, folder, header, netlist, osdi=None):
    """Run the bench on one form of dac8 and return the figures of its post script."""
    folder.mkdir(parents=True, exist_ok=True)
    dut = netlist
    if osdi is not None:
        dut = folder / "dac8_model.spice"
        dut.write_text(model_netlist(osdi))
    deck = folder / "run.sp"
    deck.write_text(bench_deck(bench, header, dut, osdi))

    # simulate with one thread
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=environment)
    log_text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*(Error|error:)", log_text, re.MULTILINE):
        raise ModelError(f"ngspice failed on {deck} (exit {result.returncode}); see {folder / 'run.log'}")

    if bench == "static":
        return static_levels(folder)

    # read the figures with the bench's own post script
    environment["SIGNOFF_DIR"] = str(folder)
    post = subprocess.run([sys.executable, str(ROOT / "benches" / f"{bench}.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    (folder / "post.log").write_text(post.stdout + post.stderr)
    if post.returncode != 0:
        raise ModelError(f"benches/{bench}.py failed on {folder} (exit {post.returncode}): {post.stderr.strip()}")
    return parse_figures(post.stdout, f"benches/{bench}.py on {folder}")


def static_levels(folder):
    """The nine levels of each output as the static deck wrote them.

    The static post script refuses a full scale that is not positive, which would leave a model
    with swapped outputs without a figure, so the levels are read from the deck's file instead.
    """
    path = ROOT / "benches" / "static.py"
    specification = importlib.util.spec_from_file_location("static_bench", path)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    try:
        levels, complements, _ = module.read_levels(folder / module.DATA_FILE)
    except module.InputError as error:
        raise ModelError(str(error)) from None
    figures = {f"level{code}_ua": level * 1e6 for code, level in enumerate(levels)}
    figures.update({f"outn_level{code}_ua": level * 1e6 for code, level in enumerate(complements)})
    return figures


def compare(bench, header, netlist, osdi, folder):
    osdi = Path(osdi)
    if not osdi.is_file():
        raise ModelError(f"{osdi} is missing; make build compiles views/dac8.va with OpenVAF")
    for name, path in (("header", header), ("netlist", netlist)):
        if not Path(path).is_file():
            raise ModelError(f"the {name} {path} is missing")

    report(f"{bench}: extracted dac8")
    extracted = run_side(bench, folder / "extracted", header, netlist)
    report(f"{bench}: Verilog-A model")
    model = run_side(bench, folder / "model", header, netlist, osdi=osdi.resolve())
    for name in COMPARED[bench]["figures"]:
        report(f"{bench}: {name} extracted {extracted.get(name)} model {model.get(name)}")
    ratio, name = deviation_ratio(bench, extracted, model)
    report(f"{bench}: worst figure {name}")
    return ratio


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the Verilog-A model of dac8 with the extracted block")
    parser.add_argument("bench", choices=sorted(COMPARED))
    parser.add_argument("--osdi", default=str(OSDI))
    arguments = parser.parse_args(argv)
    try:
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
        if missing:
            raise ModelError(f"{', '.join(missing)} not set; signoff runs this as a command bench")
        ratio = compare(arguments.bench, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                        arguments.osdi, Path(os.environ["SIGNOFF_DIR"]))
    except ModelError as error:
        print(f"veriloga: FAIL {error}", file=sys.stderr, flush=True)
        return 1
    print(f"model_{arguments.bench}_ratio = {ratio:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
