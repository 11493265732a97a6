#------------------------------------------------------------------------------
# model_bench.py  block parameters, model figures and agreement
#------------------------------------------------------------------------------
import dataclasses
import math
import os
import sys
from pathlib import Path

import numpy as np

from model import measure
from model import parameters
from model import phalf_model as pm
from model.parameters import includes
from model.runner import ROOT, SimulationError, corner_units, run_ngspice, signoff_environment

TONE     = 200e3
WINDOW   = (5e-6, 15e-6)
DRAWS    = 4000
SEED     = 1
GROUP    = 16          # mismatch samples of the psrr bench
RESPONSE = np.logspace(3, math.log10(4e6), 241)

# The supply rejection is judged on the transistors by the psrr bench, which
# runs at tt alone, so the two whole-circuit supply-coupling runs (10.2 us
# each) are made there alone. Every corner prints the gains, the agreement
# with the transistors, the block parameters and the gain spread; tt adds
# the supply coupling and the rejection over the capacitor draws.
SUPPLY_CORNERS = ("tt",)


#------------------------------------------------------------------------------
# Whole-circuit transient
#------------------------------------------------------------------------------
TRAN_DECK = """PHALF model, whole-circuit gain at 200 kHz
.include {header}
{includes}
.include {top}

.param tramp=1u tclk=100n vtone=0 ftone=300k
.include {sources}

VINP1 inps  inp1  SIN(0 50m {tone})
VINP0 inp1  0     0.6
VINN1 inns  inn1  SIN(0 -50m {tone})
VINN0 inn1  0     0.6
RINP  inps  inp   1k
RINN  inns  inn   1k

XDUT vdd 0 inp inn outp outn clk ibias pd phalf
CLP  outp 0 1p
CLN  outn 0 1p

.save v(outp) v(outn) v(inps) v(inns) v(xdut.p2)

.control
set wr_singlescale
set wr_vecnames
tran 1n {stop} 0 4n
let p2 = v(xdut.p2)
let outd = v(outp) - v(outn)
let ind = v(inps) - v(inns)
wrdata wave.txt p2 outd ind
.endc
.end
"""


def transistor_gain(header, netlist, folder):
    deck = TRAN_DECK.format(header=header, includes=includes(netlist), top=ROOT / "spice" / "phalf.sp",
                            sources=ROOT / "bench" / "sources.inc", tone=f"{TONE:g}", stop=f"{WINDOW[1]:g}")
    run_ngspice(deck, folder, "tran")
    wave = measure.read_wave(Path(folder) / "wave.txt", ["p2", "outd", "ind"])
    return dict(measure.figures("response", wave, [TONE], *WINDOW))[f"gain_{measure.tone_name(TONE)}_db"]


#------------------------------------------------------------------------------
# Model from the block runs
#------------------------------------------------------------------------------
def block_model(header, netlist, capacitors, folder, supply=True):
    """The model with every parameter from the block runs, their figures, and the supply coupling.

    Without SUPPLY the two whole-circuit supply runs are left out, and the
    coupling is None.
    """
    around = parameters.surroundings(header, netlist, capacitors, folder)
    configurations = parameters.configurations(capacitors, around)
    ota = parameters.ota_parameters(header, netlist, parameters.transfer_loads(configurations), folder)
    widths = parameters.phase_widths(header, netlist, folder)
    coupling = parameters.supply_run(header, netlist, folder) if supply else None

    otas = [pm.Ota(10 ** (ota[f"ota{number}_dc_db"] / 20), ota[f"ota{number}_ugbw"], ota[f"ota{number}_input"],
                   ota[f"ota{number}_input_fast"]) for number in (1, 2)]
    model = pm.Model(capacitors=capacitors, ota1=otas[0], ota2=otas[1],
                     parasitic1=around.parasitic[1], parasitic2=around.parasitic[2],
                     plate1=around.plate[1], plate2=around.plate[2], wiring1=around.wiring[1],
                     wiring2=around.wiring[2], tau_switch=around.tau,
                     settle_time1=widths[parameters.TRANSFER[1][1]], settle_time2=widths[parameters.TRANSFER[2][1]])
    figures = dict(ota=ota, configurations=configurations, around=around, widths=widths)
    return model, figures, coupling


def drawn(model, capacitors, coupling):
    """MODEL with the capacitors of one mismatch draw and the supply charge that they leave."""
    if coupling is None:
        return dataclasses.replace(model, capacitors=capacitors)
    return dataclasses.replace(model, capacitors=capacitors,
                               supply1=parameters.supply_charge(coupling, capacitors, 1),
                               supply2=parameters.supply_charge(coupling, capacitors, 2))


def mismatch_figures(model, units, sigma, coupling, draws=DRAWS, seed=SEED, shaped=None):
    """Gain at 50 and 200 kHz over capacitor draws, and supply rejection at 300 kHz with a COUPLING.

    SHAPED, if given, takes each draw's capacitors and returns them changed
    alike (a gradient across the arrays).
    """
    generator = np.random.default_rng(seed)
    gains, rejections = [], []
    for _ in range(draws):
        capacitors = pm.with_mismatch(units, sigma, generator)
        sample = drawn(model, shaped(capacitors) if shaped else capacitors, coupling)
        gains.append(20 * np.log10(np.abs(sample.response([50e3, TONE]))))
        if coupling is not None:
            rejections.append(sample.supply_rejection_db(parameters.SUPPLY_TONE))
    gains = np.array(gains)
    nominal = np.array([model.gain_db(50e3), model.gain_db(TONE)])
    worst = np.argmax(np.abs(gains - nominal), axis=0)
    result = dict(gain_50k_sigma_db=float(np.std(gains[:, 0])), gain_200k_sigma_db=float(np.std(gains[:, 1])),
                  gain_50k_worst_db=float(gains[worst[0], 0]), gain_200k_worst_db=float(gains[worst[1], 1]))
    if coupling is not None:
        rejections = np.array(rejections)
        groups = rejections[:len(rejections) // GROUP * GROUP].reshape(-1, GROUP)
        result.update(psrr_worst_db=float(np.min(rejections)), psrr_median_db=float(np.median(rejections)),
                      psrr_worst_of_16_db=float(np.median(np.min(groups, axis=1))))
    return result


def write_response(model, path, frequencies=RESPONSE):
    response = model.response(frequencies)
    with open(path, "w") as handle:
        handle.write("frequency_hz gain_db phase_deg\n")
        for frequency, value in zip(frequencies, response):
            handle.write(f"{frequency:.6e} {20 * np.log10(abs(value)):.6f} {np.degrees(np.angle(value)):.4f}\n")


#------------------------------------------------------------------------------
# Bench
#------------------------------------------------------------------------------
def main():
    try:
        header, netlist, folder = signoff_environment()
        corner = os.environ.get("SIGNOFF_CORNER", "")
        if not corner:
            raise SimulationError("SIGNOFF_CORNER is not set")
    except SimulationError as error:
        print(f"model_bench: error: {error}", file=sys.stderr)
        return 1
    run_folder = Path(folder)
    folder = run_folder / "model"
    supply = corner in SUPPLY_CORNERS

    try:
        units, temp = corner_units(header, netlist)
        capacitors = pm.summed(units)
        model, figures, coupling = block_model(header, netlist, capacitors, folder, supply)
        spread = mismatch_figures(model, units, pm.mismatch_sigma(), coupling)
        gain = model.gain_db(TONE)
        write_response(model, run_folder / "model_response.txt")
        transistors = transistor_gain(header, netlist, folder)
    except (pm.ModelError, SimulationError, measure.MeasureError, OSError) as error:
        print(f"model_bench: error: {error}", file=sys.stderr)
        return 1

    # Gains and agreement
    ota = figures["ota"]
    lines = [("gain_200k_db", gain), ("gain_200k_error_db", abs(gain - transistors)),
             ("transistor_gain_200k_db", transistors), ("gain_50k_db", model.gain_db(50e3))]

    # Parameters from the block runs
    lines += [("ota1_dc_gain_db", ota["ota1_dc_db"]), ("ota1_ugbw_mhz", ota["ota1_ugbw"] * 1e-6),
              ("ota2_dc_gain_db", ota["ota2_dc_db"]), ("ota2_ugbw_mhz", ota["ota2_ugbw"] * 1e-6),
              ("ota1_input_ff", ota["ota1_input"] * 1e15), ("ota1_input_fast_ff", ota["ota1_input_fast"] * 1e15),
              ("ota2_input_ff", ota["ota2_input"] * 1e15), ("ota2_input_fast_ff", ota["ota2_input_fast"] * 1e15),
              ("int1_parasitic_ff", model.parasitic1 * 1e15), ("int1_plate_ff", model.plate1 * 1e15),
              ("int1_wiring_ff", model.wiring1 * 1e15),
              ("int2_parasitic_ff", model.parasitic2 * 1e15), ("int2_plate_ff", model.plate2 * 1e15),
              ("int2_wiring_ff", model.wiring2 * 1e15),
              ("switch_tau_ns", model.tau_switch * 1e9),
              ("settle_time1_ns", model.settle_time1 * 1e9), ("settle_time2_ns", model.settle_time2 * 1e9),
              ("cmfb_refresh_ff", figures["around"].cmfb["refresh"] * 1e15),
              ("cmfb_transfer_ff", figures["around"].cmfb["transfer"] * 1e15)]
    for (number, phase), values in sorted(figures["configurations"].items()):
        lines += [(f"ota{number}_p{phase}_wire_ff", values["wire"] * 1e15),
                  (f"ota{number}_p{phase}_load_ff", values["load"] * 1e15)]

    # Supply coupling at the supply corners alone
    if coupling is not None:
        for number in (1, 2):
            lines += [(f"int{number}_side_charge_ff", abs(parameters.side_charge(coupling, capacitors, number)) * 1e15),
                      (f"int{number}_held_side_gain_db", 20 * math.log10(abs(coupling.held[number])))]
            for (owner, name), change in sorted(coupling.plates.items()):
                if owner == number:
                    lines.append((f"int{number}_{name}_plate_mv_per_v", abs(change) * 1e3))
    lines += [(f"mismatch_{name}", value) for name, value in spread.items()]
    lines += [("ktc_uvrms", math.sqrt(model.ktc_variance(temp)) * 1e6)]
    for name, value in lines:
        if not math.isfinite(value):
            print(f"model_bench: error: {name} is {value}", file=sys.stderr)
            return 1
    for name, value in lines:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
