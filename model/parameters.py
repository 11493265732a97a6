#------------------------------------------------------------------------------
# parameters.py  model parameters from short block simulations
#------------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import measure
from model.phalf_model import CLOCK
from model.runner import ROOT, SimulationError, printed, run_ngspice

LEAVES = ["phalf_ota", "phalf_cmfb", "phalf_integrator1", "phalf_integrator2", "phalf_phases", "phalf_bias",
          "phalf_wires"]


def includes(netlist):
    """The signoff netlist, then the schematic of every leaf that it does not hold."""
    text = Path(netlist).read_text()
    lines = [f".include {netlist}"]
    for cell in LEAVES:
        if not re.search(rf"^\s*\.subckt\s+{cell}\b", text, re.M | re.I):
            lines.append(f".include {ROOT / 'spice' / (cell + '.sp')}")
    return "\n".join(lines)


#------------------------------------------------------------------------------
# Summing node and input branch of each integrator
#------------------------------------------------------------------------------
# The integrator alone with its phases held static. One pair of ports is driven
# by a 1 V AC source, +1 on the P side and -1 on the N side, so that any
# capacitance between the sides counts twice as it does in the differential
# half circuit. Every other port is at AC ground at its operating voltage, and
# the inputs reach theirs through the 1 kOhm source of the filter's benches.
# Driving the outputs with the summing nodes leaves out the integrating
# capacitor and the wiring in parallel with it. The fifth and sixth ports (FB
# of integrator 1, V1 of integrator 2) carry the plates that the other OTA drives.
SUMMING_DECK = """PHALF model, integrator {number} summing node, {state}
.include {header}
{includes}

.param vcmo='vdd/2' vcmi='vdd/4' on={{vdd}} off=0
VSUP  vdd   0     {{vdd}}
VCMO  vcmo  0     {{vcmo}}
VCMI  vcmi  0     {{vcmi}}
VINP  inps  0     dc 0.6 ac {ac_inp}
VINN  inns  0     dc 0.6 ac {ac_inn}
RINP  inps  inp   1k
RINN  inns  inn   1k
VSP   sp    vcmi  dc 0 ac {ac_sum}
VSN   sn    vcmi  dc 0 ac {ac_sum_n}
VOP   op    vcmo  dc 0 ac {ac_out}
VON   on    vcmo  dc 0 ac {ac_out_n}
VFP   fp    vcmo  dc 0 ac {ac_port}
VFN   fn    vcmo  dc 0 ac {ac_port_n}

* static phases
VP1   p1    0     {{{p1}}}
VP1B  p1b   0     {{{p1b}}}
VP1D  p1d   0     {{{p1}}}
VP1DB p1db  0     {{{p1b}}}
VP2   p2    0     {{{p2}}}
VP2B  p2b   0     {{{p2b}}}
VP2D  p2d   0     {{{p2}}}
VP2DB p2db  0     {{{p2b}}}

XINT vdd 0 inp inn fp fn sp sn op on vcmo vcmi p1 p1b p1d p1db p2 p2b p2d p2db {cell}

.control
op
ac lin 1 {frequency} {frequency}
let current_real = real(i({probe}))
let current_imag = imag(i({probe}))
print current_real current_imag
.endc
.end
"""

FREQUENCY = 1e6
CELLS     = {1: "phalf_integrator1", 2: "phalf_integrator2"}
TRANSFER  = {1: "p2", 2: "p1"}


DRIVES = {
    "sum":      ("vsp", dict(ac_sum=1, ac_sum_n=-1)),
    "both":     ("vsp", dict(ac_sum=1, ac_sum_n=-1, ac_out=1, ac_out_n=-1)),
    # K1 takes the opposite wire, so INN feeds the P-side branch
    "input":    ("vsp", dict(ac_inn=1)),
    "output":   ("vop", dict(ac_out=1, ac_out_n=-1)),
    "port":     ("vfp", dict(ac_port=1, ac_port_n=-1)),
}


def summing_deck(number, state, header, netlist, drive):
    """Deck of integrator NUMBER in STATE (hold or transfer), AC as DRIVES names it."""
    high = TRANSFER[number] if state == "transfer" else ({"p1", "p2"} - {TRANSFER[number]}).pop()
    levels = {phase: "on" if phase == high else "off" for phase in ("p1", "p2")}
    levels.update({phase + "b": "off" if phase == high else "on" for phase in ("p1", "p2")})
    probe, driven = DRIVES[drive]
    ac = dict(ac_inp=0, ac_inn=0, ac_sum=0, ac_sum_n=0, ac_out=0, ac_out_n=0, ac_port=0, ac_port_n=0)
    ac.update(driven)
    return SUMMING_DECK.format(number=number, state=state, header=header, includes=includes(netlist),
                               cell=CELLS[number], frequency=f"{FREQUENCY:g}", probe=probe, **levels, **ac)


def admittance(log):
    """Current drawn from the summing-node source, as ngspice printed it (A for 1 V)."""
    values = printed(log, ["current_real", "current_imag"])
    return complex(values["current_real"], values["current_imag"])


def node_capacitance(current, frequency=FREQUENCY):
    """Capacitance per side seen by the driven source; its current flows out of the circuit, hence the sign."""
    capacitance = -current.imag / (2 * math.pi * frequency)
    if not capacitance > 0:
        raise SimulationError(f"the driven node reads {capacitance:.3e} F, not a positive capacitance")
    return capacitance


def branch_time_constant(current, frequency=FREQUENCY):
    """Series resistance times capacitance of a branch from its transfer admittance.

    The branch current reaches the held summing node, so 1/Y = R + 1/(jwC) for a
    single pole, and R C is its first moment when the plates have parasitics.
    """
    if current == 0:
        raise SimulationError("no current through the input branch")
    impedance = 1 / current
    if not (impedance.real > 0 and impedance.imag < 0):
        raise SimulationError(f"input branch impedance {impedance:.4g} is not a resistor in series with a capacitor")
    capacitance = -1 / (2 * math.pi * frequency * impedance.imag)
    return impedance.real * capacitance, impedance.real, capacitance


@dataclass
class Summing:
    hold:      float    # summing node in the hold phase, all of it, F
    apart:     float    # the same with the output driven alike, so without C_A or C_B
    transfer:  float    # the hold phase's node with the switched branches joined
    tau:       float    # input branch, s (integrator 1 only)


def summing_runs(number, header, netlist, folder):
    def run(state, drive, name):
        log = run_ngspice(summing_deck(number, state, header, netlist, drive), folder, f"int{number}_{name}")
        return admittance(log)

    tau = 0.0
    if number == 1:
        tau, _, _ = branch_time_constant(run("transfer", "input", "branch"))
    return Summing(node_capacitance(run("hold", "sum", "hold")), node_capacitance(run("hold", "both", "apart")),
                   node_capacitance(run("transfer", "sum", "transfer")), tau)


def summing_parasitics(summing, capacitors, number):
    """Summing-node parasitic, wiring beside the integrating capacitor, and plates joined in transfer.

    The coefficient capacitors read from the same netlist are taken off the
    measured node, so what is left is wiring and switch junctions.
    """
    c = capacitors
    if number == 1:
        integrating, other, switched = c.mean("ca"), 0.0, c.mean("k1") + c.mean("k4")
    else:
        integrating, other, switched = c.mean("cb"), c.mean("k2"), c.mean("k5") + c.mean("k6")
    parasitic = summing.apart - other
    feedback = summing.hold - summing.apart - integrating
    plate = summing.transfer - summing.hold - switched
    for name, value, low in (("summing-node parasitic", parasitic, 0.0), ("output wiring", feedback, -5e-15),
                             ("plate parasitic", plate, -0.5e-12)):
        if not low <= value < 0.5e-12:
            raise SimulationError(f"integrator {number}: {name} of {value:.3e} F is outside {low:.1e} to 0.5 pF")
    return parasitic, feedback, plate


#------------------------------------------------------------------------------
# Output nets and the CMFB load
#------------------------------------------------------------------------------
PHASES      = ("1", "2")
OUTPUT_LOAD = 1e-12        # the filter's load, per side


def state_in(number, phase):
    """Hold or transfer, for integrator NUMBER in phase PHASE ('1' or '2')."""
    return "transfer" if TRANSFER[number] == f"p{phase}" else "hold"


def port_runs(number, header, netlist, folder):
    """Capacitance per side on the outputs and on the fifth and sixth ports of integrator NUMBER.

    Keyed by ('output' or 'port', phase). The summing nodes are held at AC
    ground, so a branch switched onto them reads as its capacitor.
    """
    result = {}
    for phase in PHASES:
        for drive in ("output", "port"):
            deck = summing_deck(number, state_in(number, phase), header, netlist, drive)
            result[(drive, phase)] = node_capacitance(admittance(
                run_ngspice(deck, folder, f"int{number}_{drive}_p{phase}")))
    return result


# The CMFB alone with its phases held static, its outputs driven as in the
# summing-node runs and CMC held at PB, where the loop sets it at tt.
CMFB_DECK = """PHALF model, CMFB load on the outputs, {state}
.include {header}
{includes}

.param on={{vdd}} off=0
VSUP  vdd   0     {{vdd}}
IBIAS vdd   ibias 10u
RBIAS vdd   ibias 1meg
VPD   pds   0     0
RPD   pds   pd    200
XBIAS vdd 0 ibias pb vcmo vcmi pd phalf_bias
VOP   outp  vcmo  dc 0 ac 1
VON   outn  vcmo  dc 0 ac -1
VCMC  cmc   pb    dc 0

* static refresh and transfer phases
VR    r     0     {{{r}}}
VRB   rb    0     {{{rb}}}
VT    t     0     {{{t}}}
VTB   tb    0     {{{tb}}}

XCMFB vdd 0 outp outn cmc vcmo pb r rb t tb pd phalf_cmfb

.control
op
ac lin 1 {frequency} {frequency}
let current_real = real(i(vop))
let current_imag = imag(i(vop))
print current_real current_imag
.endc
.end
"""


def cmfb_deck(state, header, netlist):
    levels = dict(r="on", rb="off", t="off", tb="on") if state == "refresh" else \
        dict(r="off", rb="on", t="on", tb="off")
    return CMFB_DECK.format(state=state, header=header, includes=includes(netlist),
                            frequency=f"{FREQUENCY:g}", **levels)


def cmfb_runs(header, netlist, folder):
    """Load per side that a CMFB puts on its OTA's outputs, refreshing and transferring."""
    return {state: node_capacitance(admittance(run_ngspice(cmfb_deck(state, header, netlist), folder,
                                                           f"cmfb_{state}")))
            for state in ("refresh", "transfer")}


@dataclass
class Surroundings:
    parasitic: dict     # integrator: summing-node parasitic, F
    wiring:    dict     # integrator: wiring beside C_A or C_B, F
    plate:     dict     # integrator: bottom plates joined in transfer, F
    ports:     dict     # (integrator, 'output' or 'port', phase): per side, F
    cmfb:      dict     # 'refresh' or 'transfer': per side, F
    tau:       float    # input branch of integrator 1, s


def surroundings(header, netlist, capacitors, folder):
    """Every capacitance around the OTAs that the runs read, at the header's corner."""
    summing = {number: summing_runs(number, header, netlist, folder) for number in (1, 2)}
    parasitic, wiring, plate, ports = {}, {}, {}, {}
    for number in (1, 2):
        parasitic[number], wiring[number], plate[number] = summing_parasitics(summing[number], capacitors, number)
        ports.update({(number, *key): value for key, value in port_runs(number, header, netlist, folder).items()})
    return Surroundings(parasitic, wiring, plate, ports, cmfb_runs(header, netlist, folder), summing[1].tau)


def configurations(capacitors, around):
    """Per-side capacitors around each OTA in each phase, keyed by ('1' or '2', phase).

    feedback joins the output to the summing node, input joins the summing node
    to AC ground through the switched plates, summing is the node's parasitic,
    and load is the output's capacitance to AC ground: the integrator's own
    output net less its feedback (wire), the plates of the other integrator on
    that net (other) and the CMFB.
    """
    c = {name: capacitors.mean(name) for name in ("ca", "k1", "k4", "cb", "k5", "k6", "k2")}
    result = {}
    for phase in PHASES:
        for number, other in ((1, 2), (2, 1)):
            transfer = state_in(number, phase) == "transfer"
            if number == 1:
                feedback = c["ca"] + around.wiring[1]
                switched = c["k1"] + c["k4"] + around.plate[1] if transfer else 0.0
                fixed = 0.0
            else:
                feedback = c["cb"] + around.wiring[2] + (c["k6"] if transfer else 0.0)
                switched = c["k2"] + (c["k5"] + around.plate[2] if transfer else 0.0)
                fixed = OUTPUT_LOAD
            wire = around.ports[(number, "output", phase)] - feedback
            if not -5e-15 <= wire < 0.5e-12:
                raise SimulationError(f"integrator {number}: output wire of {wire:.3e} F in P{phase} is outside "
                                      f"-5 fF to 0.5 pF")
            plates = around.ports[(other, "port", phase)]
            cmfb = around.cmfb["transfer" if transfer else "refresh"]
            result[(str(number), phase)] = dict(feedback=feedback, input=switched, summing=around.parasitic[number],
                                                wire=wire, other=plates, cmfb=cmfb,
                                                load=fixed + wire + plates + cmfb)
    return result


def transfer_loads(configurations):
    """Each OTA's open-loop load in its transfer phase, feedback capacitor to ground, per side."""
    return {number: configurations[(str(number), TRANSFER[number][1])]["feedback"]
            + configurations[(str(number), TRANSFER[number][1])]["load"] for number in (1, 2)}


#------------------------------------------------------------------------------
# Closed time of the transfer phases
#------------------------------------------------------------------------------
# The phase generator drives every switch of both integrators and both CMFBs,
# whose analog ports are held at their operating levels, from the benches'
# clock source. The pulses from the second clock period on are read.
PHASES_DECK = """PHALF model, closed time of each transfer phase
.include {header}
{includes}

.param tramp=100n tclk=100n vtone=0 ftone=300k
.include {sources}

XBIAS   vdd 0 ibias pb vcmo vcmi pd phalf_bias
XPHASES vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db pd phalf_phases

* every switch on the phases
VINP   inp   0     0.6
VINN   inn   0     0.6
XINT1  vdd 0 inp inn vcmo vcmo vcmi vcmi vcmo vcmo vcmo vcmi p1 p1b p1d p1db p2 p2b p2d p2db phalf_integrator1
XINT2  vdd 0 inp inn vcmo vcmo vcmi vcmi vcmo vcmo vcmo vcmi p1 p1b p1d p1db p2 p2b p2d p2db phalf_integrator2
XCMFB1 vdd 0 vcmo vcmo pb vcmo pb p1 p1b p2 p2b pd phalf_cmfb
XCMFB2 vdd 0 vcmo vcmo pb vcmo pb p2 p2b p1 p1b pd phalf_cmfb

.save v(vdd) v(p1) v(p1d) v(p1db) v(p2) v(p2d) v(p2db)

.control
set wr_singlescale
set wr_vecnames
tran 0.2n {stop}
let vdd = v(vdd)
let p1 = v(p1)
let p1d = v(p1d)
let p1db = v(p1db)
let p2 = v(p2)
let p2d = v(p2d)
let p2db = v(p2db)
wrdata phases.txt vdd p1 p1d p1db p2 p2d p2db
.endc
.end
"""

PHASE_WINDOW  = (225e-9, 425e-9)
PHASE_COLUMNS = ["vdd", "p1", "p1d", "p1db", "p2", "p2d", "p2db"]


def high_intervals(time, signal, level):
    """Intervals where SIGNAL is above LEVEL, from a rising to the next falling crossing."""
    rises = measure.falling_crossings(time, -signal, -level)
    falls = measure.falling_crossings(time, signal, level)
    intervals = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            intervals.append((rise, later[0]))
    return intervals


def closed_times(wave, group, window=PHASE_WINDOW):
    """Time that the switches of GROUP ('p1' or 'p2') are all closed, each pulse inside WINDOW.

    A transfer needs the summing-side NMOS (P1 or P2) and the signal-side
    transmission gate (the delayed phase high and its complement low) at once.
    Levels are read at half the supply.
    """
    missing = [name for name in ["time"] + PHASE_COLUMNS if name not in wave]
    if missing:
        raise measure.MeasureError(f"the phase run has no column {missing[0]}")
    time = wave["time"]
    inside = (time >= window[0]) & (time <= window[1])
    if not np.any(inside) or time[-1] < window[1]:
        raise measure.MeasureError(f"the phase run ends at {time[-1]:g} s, before {window[1]:g} s")
    level = 0.5 * float(np.median(wave["vdd"][inside]))

    closed = [high_intervals(time, wave[group], level), high_intervals(time, wave[group + "d"], level),
              high_intervals(time, -wave[group + "db"], -level)]
    widths = []
    for start, end in closed[0]:
        for other in closed[1:]:
            overlap = [(max(start, first), min(end, last)) for first, last in other
                       if min(end, last) > max(start, first)]
            if len(overlap) != 1:
                break
            start, end = overlap[0]
        else:
            if start >= window[0] and end <= window[1]:
                widths.append(end - start)
    if not widths:
        raise measure.MeasureError(f"no whole {group.upper()} pulse with its switches closed in the phase run")
    return np.array(widths)


def phase_widths(header, netlist, folder):
    """Shortest closed time of the P1 and P2 switches, keyed '1' and '2', s."""
    deck = PHASES_DECK.format(header=header, includes=includes(netlist), sources=ROOT / "bench" / "sources.inc",
                              stop=f"{PHASE_WINDOW[1] + 5e-9:g}")
    run_ngspice(deck, folder, "phases")
    wave = measure.read_wave(Path(folder) / "phases.txt", PHASE_COLUMNS)
    # The generator gives P1 a longer share of the period than P2, so each
    # phase may exceed half a period while both together stay within one
    widths, longest = {}, {}
    for phase in PHASES:
        times = closed_times(wave, f"p{phase}")
        if not 20e-9 < times.min() <= times.max() < 1 / CLOCK:
            raise SimulationError(f"P{phase} switches are closed for {times.min() * 1e9:.2f} to "
                                  f"{times.max() * 1e9:.2f} ns, outside 20 ns to a period")
        widths[phase], longest[phase] = float(times.min()), float(times.max())
    if sum(longest.values()) >= 1 / CLOCK:
        raise SimulationError(f"P1 and P2 switches are closed for {sum(longest.values()) * 1e9:.2f} ns together, "
                              f"a whole period or more")
    return widths


#------------------------------------------------------------------------------
# OTA open-loop gain, bandwidth and input capacitance
#------------------------------------------------------------------------------
# Each OTA drives its transfer-phase load open loop, as the surroundings runs
# read it: the feedback capacitor to its driven summing node, the wire, the
# other integrator's plates and the CMFB, and for OTA2 K6 and the 1 pF output
# load. The inputs sit at VCMI and the outputs reach CMC through
# 100 MOhm, which stands in for the sampled CMFB at DC. The input capacitance
# is read at 100 Hz, where the first stage has its full gain as it has once the
# filter's slow signal has settled, so the pair's Miller part counts, and at
# 3 MHz, above the dominant pole, where the OTA settles each phase.
OTA_DECK = """PHALF model, open-loop OTA gain and unity-gain bandwidth
.include {header}
{includes}

VSUP  vdd   0     {{vdd}}
IBIAS vdd   ibias 10u
RBIAS vdd   ibias 1meg
VPD   pds   0     0
RPD   pds   pd    200
XBIAS vdd 0 ibias pb vcmo vcmi pd phalf_bias

VD1P  i1p   vcmi  dc 0 ac 0.5
VD1N  i1n   vcmi  dc 0 ac -0.5
XOTA1 vdd 0 i1p i1n o1p o1n cmc1 pb phalf_ota
C1P   o1p   0     {load1}
C1N   o1n   0     {load1}
R1P   o1p   cmc1  100meg
R1N   o1n   cmc1  100meg

VD2P  i2p   vcmi  dc 0 ac 0.5
VD2N  i2n   vcmi  dc 0 ac -0.5
XOTA2 vdd 0 i2p i2n o2p o2n cmc2 pb phalf_ota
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
let input1 = -imag(i(vd1p)) / (2 * pi * frequency * 0.5)
let input2 = -imag(i(vd2p)) / (2 * pi * frequency * 0.5)
meas ac ota1_dc_db find gain1 at=10
meas ac ota2_dc_db find gain2 at=10
meas ac ota1_ugbw when gain1=0
meas ac ota2_ugbw when gain2=0
meas ac ota1_input find input1 at=100
meas ac ota2_input find input2 at=100
meas ac ota1_input_fast find input1 at=3meg
meas ac ota2_input_fast find input2 at=3meg
.endc
.end
"""


def ota_parameters(header, netlist, loads, folder):
    """Gain, bandwidth and input capacitance of both OTAs, LOADS keyed 1 and 2 (per side, F)."""
    deck = OTA_DECK.format(header=header, includes=includes(netlist), load1=f"{loads[1]:.6e}",
                           load2=f"{loads[2]:.6e}")
    log = run_ngspice(deck, folder, "ota")
    if re.search(r"meas.*fail|failed", log, re.I):
        raise SimulationError("a measure of the OTA run found no crossing")
    values = printed(log, ["out1_cm", "out2_cm", "ota1_dc_db", "ota2_dc_db", "ota1_ugbw", "ota2_ugbw",
                           "ota1_input", "ota2_input", "ota1_input_fast", "ota2_input_fast"])
    for name in ("out1_cm", "out2_cm"):
        if not 0.3 < values[name] < 0.9:
            raise SimulationError(f"OTA run railed: {name} = {values[name]:.3f} V")
    for name in ("ota1_input", "ota2_input", "ota1_input_fast", "ota2_input_fast"):
        if not 1e-15 < values[name] < 10e-12:
            raise SimulationError(f"{name} capacitance of {values[name]:.3e} F is outside 1 fF to 10 pF")
    return values


#------------------------------------------------------------------------------
# Supply coupling of each integrator
#------------------------------------------------------------------------------
# Each integrator's plates are driven by its neighbours (K4 by the filter
# output, K5 by V1), so the coupling is read from the whole circuit, nominal,
# with the psrr bench's tone on the supply and the input held, and once more
# without the tone.
HELD_INPUT_DECK = """{title}
.include {header}
{includes}
.include {top}

.param tramp=1u tclk=100n vtone={amplitude} ftone={tone}
.include {sources}

VINP  inps  0     0.6
VINN  inns  0     0.6
RINP  inps  inp   1k
RINN  inns  inn   1k

XDUT vdd 0 inp inn outp outn clk ibias pd phalf
CLP  outp 0 1p
CLN  outn 0 1p

.save {saves}

.control
set wr_singlescale
set wr_vecnames
tran 1n {stop} 0 4n
{lets}
wrdata {name}.txt {columns}
.endc
.end
"""

SUPPLY_TONE   = 300e3
SUPPLY_WINDOW = (3e-6, 10e-6)

# Each side's nets of an integrator: summing node, output, bottom plates and
# the signal plates of every coefficient, as the top level names them.
NODES = {
    1: dict(sum=("xdut.s1p", "xdut.s1n"), out=("xdut.v1p", "xdut.v1n"), bottom=("xdut.xint1.bp", "xdut.xint1.bn"),
            k1=("xdut.xint1.a1p", "xdut.xint1.a1n"), k4=("xdut.xint1.a4p", "xdut.xint1.a4n")),
    2: dict(sum=("xdut.s2p", "xdut.s2n"), out=("outp", "outn"), bottom=("xdut.xint2.bp", "xdut.xint2.bn"),
            k5=("xdut.xint2.a5p", "xdut.xint2.a5n"), k6=("xdut.xint2.a6p", "xdut.xint2.a6n"),
            k2=("inn", "inp")),
}


def column(number, role):
    return f"i{number}_{role}"


def held_input_deck(title, header, netlist, amplitude, stop, saves, lets, name, columns):
    """Whole circuit with its input held and a supply tone of AMPLITUDE, writing COLUMNS to NAME.txt."""
    return HELD_INPUT_DECK.format(title=title, header=header, includes=includes(netlist),
                                  top=ROOT / "spice" / "phalf.sp", sources=ROOT / "bench" / "sources.inc",
                                  amplitude=amplitude, tone=f"{SUPPLY_TONE:g}", stop=stop,
                                  saves=" ".join(saves), lets="\n".join(lets), name=name,
                                  columns=" ".join(columns))


def supply_deck(header, netlist, amplitude="20m", name="supply"):
    saves, lets, columns = ["v(vdd)", "v(xdut.p1)", "v(xdut.p2)"], [], ["vdd", "p1", "p2"]
    for number, roles in NODES.items():
        for role, (side_p, side_n) in roles.items():
            saves += [f"v({side_p})", f"v({side_n})"]
            lets.append(f"let {column(number, role)} = (v({side_p}) + v({side_n})) / 2")
            columns.append(column(number, role))
    lets += ["let vdd = v(vdd)", "let p1 = v(xdut.p1)", "let p2 = v(xdut.p2)"]
    return held_input_deck("PHALF model, supply coupling of each integrator", header, netlist, amplitude,
                           f"{SUPPLY_WINDOW[1] + 0.2e-6:g}", sorted(set(saves)), lets, name, columns)


def phase_ends(wave, start, stop):
    """Ends of P2 in the window (the output samples) and the end of P1 just before each."""
    end_p2 = measure.sample_times(wave["time"], wave["p2"], start, stop)
    end_p1 = measure.sample_times(wave["time"], wave["p1"], start - 125e-9, stop)
    if len(end_p2) < 16 or len(end_p1) < 2:
        raise measure.MeasureError("too few phase ends in the supply window")
    index = np.searchsorted(end_p1, end_p2) - 1
    period = np.median(np.diff(end_p2))
    if np.any(index < 0) or np.any(np.diff(index) != 1):
        raise measure.MeasureError("the ends of P1 and P2 do not alternate in the supply window")
    before = end_p1[index]
    if np.any(end_p2 - before <= 0) or np.any(end_p2 - before >= period):
        raise measure.MeasureError("the ends of P1 and P2 do not alternate in the supply window")
    return end_p2, before


def plate_voltage_changes(wave, start, stop):
    """Change of each capacitor's voltage (summing side less the other) over its charge step.

    Returned per integrator and coefficient as a sequence indexed by the output
    sample (the end of P2), with those instants. A capacitor that stays on the
    summing node (C_A, C_B, K2) changes over a whole period, a switched one from
    the end of its reset phase to the end of its transfer phase.
    """
    end_p2, end_p1 = phase_ends(wave, start, stop)

    def across(number, plate, other, instants):
        return measure.sample(wave["time"], wave[column(number, plate)], instants) \
            - measure.sample(wave["time"], wave[column(number, other)], instants)

    changes = {}
    # integrator 1 transfers in P2: step k runs from the end of P1 (or of the
    # last P2, for C_A) to end_p2[k]
    changes[(1, "ca")] = np.diff(across(1, "sum", "out", end_p2))
    for name in ("k1", "k4"):
        changes[(1, name)] = (across(1, "bottom", name, end_p2) - across(1, "bottom", name, end_p1))[1:]

    # integrator 2 transfers in P1: step k ends at end_p1[k], just before output sample k
    changes[(2, "cb")] = np.diff(across(2, "sum", "out", end_p1))
    changes[(2, "k2")] = np.diff(across(2, "sum", "k2", end_p1))
    for name in ("k5", "k6"):
        changes[(2, name)] = across(2, "bottom", name, end_p1[1:]) - across(2, "bottom", name, end_p2[:-1])
    return changes, end_p2[1:], end_p1[1:]


@dataclass
class Coupling:
    plates:  dict     # (integrator, coefficient): plate-voltage change per volt of supply, complex
    held:    dict     # integrator: its held output per volt of supply, one side, complex


def supply_columns():
    return ["vdd", "p1", "p2"] + [column(number, role) for number, roles in NODES.items() for role in roles]


def sampled(wave, window):
    """Plate-voltage changes, supply and held outputs at the phase ends of one run."""
    missing = [name for name in ["time"] + supply_columns() if name not in wave]
    if missing:
        raise measure.MeasureError(f"the supply run has no column {missing[0]}")
    changes, end_p2, end_p1 = plate_voltage_changes(wave, *window)
    values = {("supply",): measure.sample(wave["time"], wave["vdd"], end_p2)}
    values.update(changes)

    # integrator 1 holds V1 through P1 and integrator 2 its output through P2
    for number, instants in ((1, end_p1), (2, end_p2)):
        values[("held", number)] = measure.sample(wave["time"], wave[column(number, "out")], instants)
    return values, end_p2


def supply_coupling(wave, quiet, frequency=SUPPLY_TONE, window=SUPPLY_WINDOW):
    """Coupling per volt of supply, from a run with the tone less the same run without it.

    The difference takes out the start-up of the common mode, which a drift fit
    over a few microseconds does not.
    """
    toned, instants = sampled(wave, window)
    still, still_instants = sampled(quiet, window)
    if len(instants) != len(still_instants) or np.max(np.abs(instants - still_instants)) > 1e-9:
        raise measure.MeasureError("the runs with and without the tone are not sampled at the same instants")
    tone = {key: toned[key] - still[key] for key in toned}

    supply = measure.fitted_phasor(instants, tone[("supply",)], frequency, "vdd")
    if not abs(supply) > 1e-4:
        raise SimulationError(f"the supply carries no tone at {frequency:g} Hz")
    plates = {key: measure.fitted_phasor(instants, values, frequency, f"{key[1]} of integrator {key[0]}")
              / supply for key, values in tone.items() if len(key) == 2 and key[0] in (1, 2)}
    held = {number: measure.fitted_phasor(instants, tone[("held", number)], frequency,
                                  f"output of integrator {number}") / supply for number in (1, 2)}
    return Coupling(plates, held)


def supply_run(header, netlist, folder):
    waves = []
    for name, amplitude in (("supply", "20m"), ("quiet", "0")):
        run_ngspice(supply_deck(header, netlist, amplitude, name), folder, name)
        waves.append(measure.read_wave(Path(folder) / f"{name}.txt", supply_columns()))
    return supply_coupling(*waves)


def supply_charge(coupling, capacitors, number):
    """Differential charge per transfer and volt of supply, from the P-N imbalance of each coefficient.

    A charge step on one side moves that side's summing island by C dv; with
    equal plate voltages on both sides only the imbalance of C is left over.
    """
    total = 0j
    for (owner, name), change in coupling.plates.items():
        if owner == number:
            total += capacitors.imbalance(name) * change
    return total


def side_charge(coupling, capacitors, number):
    """Charge per transfer and volt of supply on one side, from the nominal capacitors."""
    return sum(capacitors.mean(name) * change for (owner, name), change in coupling.plates.items()
               if owner == number)
