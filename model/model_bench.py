#------------------------------------------------------------------------------
# model_bench.py  model gain at 200 kHz against transistors
#------------------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path

from model import measure
from model import phalf_model as pm
from model.noise import ROOT, SimulationError, corner_model, printed, run_ngspice, signoff_environment

LEAVES = ["phalf_ota", "phalf_cmfb", "phalf_integrator1", "phalf_integrator2", "phalf_phases", "phalf_bias"]

TONE   = 200e3
WINDOW = (5e-6, 15e-6)


def includes(netlist):
    """The signoff netlist, then the schematic of every leaf that it does not hold."""
    text = Path(netlist).read_text()
    lines = [f".include {netlist}"]
    for cell in LEAVES:
        if not re.search(rf"^\s*\.subckt\s+{cell}\b", text, re.M | re.I):
            lines.append(f".include {ROOT / 'spice' / (cell + '.sp')}")
    return "\n".join(lines)


#------------------------------------------------------------------------------
# OTA block simulation
#------------------------------------------------------------------------------
# Each OTA drives its transfer-phase load open loop: the feedback capacitor
# to its driven summing node, the CMFB and the wire, and for OTA2 K6 and the
# 1 pF output load. The inputs sit at VCMI and the outputs reach CMC through
# 100 MOhm, which stands in for the sampled CMFB at DC.
OTA_DECK = """PHALF model, open-loop OTA gain and unity-gain bandwidth
.include {header}
{includes}

VSUP  vdd   0     {{vdd}}
IBIAS vdd   ibias 10u
RBIAS vdd   ibias 1meg
XBIAS vdd 0 ibias pb vcmo vcmi phalf_bias

VDP   inp   vcmi  dc 0 ac 0.5
VDN   inn   vcmi  dc 0 ac -0.5

XOTA1 vdd 0 inp inn o1p o1n cmc1 pb phalf_ota
C1P   o1p   0     {load1}
C1N   o1n   0     {load1}
R1P   o1p   cmc1  100meg
R1N   o1n   cmc1  100meg

XOTA2 vdd 0 inp inn o2p o2n cmc2 pb phalf_ota
C2P   o2p   0     {load2}
C2N   o2n   0     {load2}
R2P   o2p   cmc2  100meg
R2N   o2n   cmc2  100meg

.control
op
let out1_cm = (v(o1p) + v(o1n)) / 2
let out2_cm = (v(o2p) + v(o2n)) / 2
print out1_cm out2_cm
ac dec 40 10 10g
let gain1 = db(v(o1p) - v(o1n))
let gain2 = db(v(o2p) - v(o2n))
meas ac ota1_dc_db find gain1 at=10
meas ac ota2_dc_db find gain2 at=10
meas ac ota1_ugbw when gain1=0
meas ac ota2_ugbw when gain2=0
.endc
.end
"""


def ota_parameters(header, netlist, capacitors, folder):
    c = {name: capacitors.mean(name) for name in ("ca", "cb", "k6")}
    deck = OTA_DECK.format(header=header, includes=includes(netlist),
                           load1=f"{c['ca'] + 0.2e-12 + 40e-15:.6e}",
                           load2=f"{c['cb'] + c['k6'] + 1e-12 + 0.2e-12 + 30e-15:.6e}")
    log = run_ngspice(deck, folder, "ota")
    if re.search(r"meas.*fail|failed", log, re.I):
        raise SimulationError("a measure of the OTA run found no crossing")
    values = printed(log, ["out1_cm", "out2_cm", "ota1_dc_db", "ota2_dc_db", "ota1_ugbw", "ota2_ugbw"])
    for name in ("out1_cm", "out2_cm"):
        if not 0.3 < values[name] < 0.9:
            raise SimulationError(f"OTA run railed: {name} = {values[name]:.3f} V")
    return values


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

XDUT vdd 0 inp inn outp outn clk ibias phalf
CLP  outp 0 1p
CLN  outn 0 1p

.save v(outp) v(outn) v(inps) v(inns) v(xdut.p2)

.control
set wr_singlescale
set wr_vecnames
tran 1n {stop}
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
# Bench
#------------------------------------------------------------------------------
def main():
    try:
        header, netlist, folder = signoff_environment()
    except SimulationError as error:
        print(f"model_bench: error: {error}", file=sys.stderr)
        return 1
    folder = Path(folder) / "model"

    try:
        capacitors, _ = corner_model(header, netlist)
        ota = ota_parameters(header, netlist, capacitors, folder)
        # summing-node wire loads of the integrators; the OTA's input capacitance is not counted
        model = pm.Model(capacitors=capacitors,
                         ota1=pm.Ota(10 ** (ota["ota1_dc_db"] / 20), ota["ota1_ugbw"]),
                         ota2=pm.Ota(10 ** (ota["ota2_dc_db"] / 20), ota["ota2_ugbw"]),
                         parasitic1=21e-15, parasitic2=23e-15, tau_switch=2.5e-9)
        gain = model.gain_db(TONE)
        transistors = transistor_gain(header, netlist, folder)
    except (pm.ModelError, SimulationError, measure.MeasureError, OSError) as error:
        print(f"model_bench: error: {error}", file=sys.stderr)
        return 1

    lines = [("gain_200k_db", gain), ("gain_200k_error_db", abs(gain - transistors)),
             ("transistor_gain_200k_db", transistors),
             ("ota1_dc_gain_db", ota["ota1_dc_db"]), ("ota1_ugbw_mhz", ota["ota1_ugbw"] * 1e-6),
             ("ota2_dc_gain_db", ota["ota2_dc_db"]), ("ota2_ugbw_mhz", ota["ota2_ugbw"] * 1e-6)]
    for name, value in lines:
        if not math.isfinite(value):
            print(f"model_bench: error: {name} is {value}", file=sys.stderr)
            return 1
    for name, value in lines:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
