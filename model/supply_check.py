#------------------------------------------------------------------------------
# supply_check.py  model supply rejection against planted capacitor imbalances
#------------------------------------------------------------------------------
import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from model import measure
from model import model_bench
from model import parameters
from model import phalf_model as pm
from model.runner import ROOT, SimulationError, corner_model, run_ngspice

# One piece of one side grown by 40 um2, about 60 fF whatever its size
ADDED_AREA = 40.0
CASES = {
    "k4_p":  ("phalf_integrator1", ("BP", "A4P")),
    "ca_p":  ("phalf_integrator1", ("SP", "OUTP")),
    "cb_p":  ("phalf_integrator2", ("SP", "OUTP")),
}

def widened(text, cell, nets):
    """TEXT with the first square piece of CELL between NETS (either order) grown by ADDED_AREA."""
    block = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not block:
        schematic = ROOT / "spice" / f"{cell}.sp"
        if not schematic.is_file():
            raise SimulationError(f"no subcircuit {cell} in the netlist and no schematic of it")
        text += "\n" + schematic.read_text()
        block = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", text, re.M | re.S | re.I)
        if not block:
            raise SimulationError(f"no subcircuit {cell} in the netlist or its schematic")
    lines = block.group(0).splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) > 3 and fields[3].lower() == "cap_cmim" and {fields[1].upper(), fields[2].upper()} == set(nets):
            side = re.search(r"\bw=([\d.]+)u\b", line)
            if not side or not re.search(rf"\bl={side.group(1)}u\b", line):
                raise SimulationError(f"{cell}: {fields[0]} is no square piece in um")
            grown = math.sqrt(float(side.group(1)) ** 2 + ADDED_AREA)
            lines[index] = re.sub(r"\b([wl])=\S+", rf"\1={grown:.4f}u", line)
            return text[:block.start()] + "\n".join(lines) + text[block.end():]
    raise SimulationError(f"{cell}: no cap_cmim between {nets[0]} and {nets[1]}")


def transistor_rejection(case, header, text, folder):
    folder = Path(folder) / case
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(text)
    deck = parameters.held_input_deck(
        f"PHALF supply check, {case}", header, netlist, "20m", "14u",
        ["v(outp)", "v(outn)", "v(vdd)", "v(xdut.p2)"],
        ["let p2 = v(xdut.p2)", "let outd = v(outp) - v(outn)", "let outcm = (v(outp) + v(outn)) / 2",
         "let vdd = v(vdd)"], "wave", ["p2", "outd", "outcm", "vdd"])
    run_ngspice(deck, folder, "psrr")
    wave = measure.read_wave(folder / "wave.txt", measure.COLUMNS["psrr"])
    start, stop = measure.DEFAULTS["psrr"][1:]
    return dict(measure.figures("psrr", wave, [parameters.SUPPLY_TONE], start, stop))["psrr_db"]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.supply_check",
                                     description="Model and transistor supply rejection with one unit widened.")
    parser.add_argument("run", help="a model bench run folder, holding header.spice and cells.spice")
    parser.add_argument("--out", default="build/supply_check", help="work folder")
    parser.add_argument("--jobs", type=int, default=3)
    options = parser.parse_args(arguments)
    options.out = str(Path(options.out).resolve())

    run = Path(options.run).resolve()
    header, netlist = run / "header.spice", run / "cells.spice"
    try:
        text = netlist.read_text()
        capacitors, _ = corner_model(header, netlist)
        model, _, coupling = model_bench.block_model(header, netlist, capacitors, Path(options.out) / "model")
        texts = {case: widened(text, cell, nets) for case, (cell, nets) in CASES.items()}
        with ThreadPoolExecutor(options.jobs) as pool:
            futures = {case: pool.submit(transistor_rejection, case, header, texts[case], options.out)
                       for case in CASES}
            transistors = {case: future.result() for case, future in futures.items()}

        predicted = {}
        for case in CASES:
            widened_capacitors, _ = corner_model(header, Path(options.out) / case / "cells.spice")
            sample = model_bench.drawn(model, widened_capacitors, coupling)
            predicted[case] = sample.supply_rejection_db(parameters.SUPPLY_TONE)
    except (pm.ModelError, SimulationError, measure.MeasureError, OSError) as error:
        print(f"supply_check: error: {error}", file=sys.stderr)
        return 1

    for case in CASES:
        if not (math.isfinite(predicted[case]) and math.isfinite(transistors[case])):
            print(f"supply_check: error: {case} gave no figure", file=sys.stderr)
            return 1
        print(f"{case}_model_db = {predicted[case]:.2f}")
        print(f"{case}_transistor_db = {transistors[case]:.2f}")
        print(f"{case}_apart_db = {predicted[case] - transistors[case]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
