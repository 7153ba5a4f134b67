import argparse
import pathlib
import re
import sys
import tomllib

from ..library import SIZING, build, sized_cells
from ..netlist import fmt, junction_words
from ..row import diffusion
from . import comparator as comparator_cell
from . import gm, logic

PORTS = ["VDD", "VSS", "VH", "VL", "EN", "LOOPEN", "RAMP", "DCH", "CMPH_OUT", "CMPH_IN", "CMPL_OUT", "CMPL_IN"]
DEVICE = {"n": "nfet_01v8", "p": "pfet_01v8"}
MODEL = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}


class Block:
    """One subcircuit; every multi-finger device is written finger by finger."""

    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.lines = []
        self.count = 0

    def mos(self, kind, d, g, s, b, size, fingers=None):
        """The fingers of one device, with the junctions of a row of their own."""
        count = fingers or size.get("fingers", 1)
        junctions = junction_words(diffusion(DEVICE[kind], size["w"], size["l"], count))
        for _ in range(count):
            self.count += 1
            self.lines.append(f"XM{self.count} {d} {g} {s} {b} {MODEL[kind]} "
                              f"L={fmt(size['l'])} W={fmt(size['w'])} nf=1 {junctions}")

    def inst(self, cell, *nets):
        self.count += 1
        self.lines.append(f"X{self.count} {' '.join(nets)} {cell}")

    def text(self):
        return "\n".join([f".subckt {self.name} {' '.join(self.ports)}"] + self.lines + [f".ends {self.name}", ""])


# LOGIC
class Text:
    def __init__(self, text):
        self.body = text

    def text(self):
        return self.body


def gates(sizes):
    """The logic subcircuits as their cells draw them, junctions included."""
    return [Text(text) for text in logic.netlists(sizes).values()]


# ANALOG
def comparator(sizes):
    """Two stages and a buffer; the trip edge is the one the second stage's PMOS drives.

    Its devices, dummies and junctions are those that clampedramp.ramp.comparator draws.
    """
    return Text(comparator_cell.netlist(sizes))


def transconductor(sizes):
    """Folded cascode with an NMOS pair, so that the output keeps its gain up to 1.2 V at a low supply.

    Its devices, dummies and junctions are those that clampedramp.ramp.gm draws.
    """
    return Text(gm.netlist(sizes))


def bias(sizes):
    """The OTA holds R_B's top at VL through a PMOS pass device, whose gate is PBIAS."""
    size = sizes["bias"]
    block = Block("ramp_bias", ["VL", "PBIAS", "NBIAS", "PSOURCE", "PCAS", "NCAS", "STARTING", "VDD", "VSS"])

    # V/R LOOP
    # An NMOS follower under a pfet_01v8 diode leaves no headroom at VL = 0.9 V,
    # so the pass device is a PMOS and the loop is Miller compensated across it.
    block.mos("n", "d1", "rb", "tail", "VSS", size["ota_pair"])
    block.mos("n", "PBIAS", "VL", "tail", "VSS", size["ota_pair"])
    block.mos("n", "tail", "NBIAS", "VSS", "VSS", size["unit"])
    block.mos("p", "d1", "d1", "VDD", "VDD", size["ota_load"])
    block.mos("p", "PBIAS", "d1", "VDD", "VDD", size["ota_load"])
    block.mos("p", "rb", "PBIAS", "VDD", "VDD", size["punit"])
    block.inst("res_rb", "rb", "VSS", "VSS")
    miller, nulling = size["miller"], size["nulling"]
    for _ in range(miller["units"]):
        block.count += 1
        block.lines.append(f"XC{block.count} PBIAS zero sky130_fd_pr__cap_mim_m3_1 W={fmt(miller['w'])} L={fmt(miller['l'])} MF=1")
    block.count += 1
    block.lines.append(f"XR{block.count} zero rb VSS sky130_fd_pr__res_xhigh_po_0p69 L={fmt(nulling['l'])} mult=1")

    # NBIAS FROM PBIAS
    block.mos("p", "NBIAS", "PBIAS", "VDD", "VDD", size["punit"])
    block.mos("n", "NBIAS", "NBIAS", "VSS", "VSS", size["unit"])

    # GM SOURCES
    block.mos("p", "PSOURCE", "PSOURCE", "VDD", "VDD", sizes["gm"]["diode"])
    block.mos("n", "PSOURCE", "NBIAS", "VSS", "VSS", size["unit"], sizes["gm"]["tail_fingers"])

    # CASCODE GATES
    # Each diode runs at a current density far above its cascode's, so the
    # devices under the cascodes keep about 0.15 V across them.
    block.mos("p", "PCAS", "PCAS", "VDD", "VDD", size["pcas_diode"])
    block.mos("n", "PCAS", "NBIAS", "VSS", "VSS", size["unit"], size["cascode_fingers"])
    block.mos("p", "NCAS", "PBIAS", "VDD", "VDD", size["punit"], size["cascode_fingers"] * 2)
    block.mos("n", "NCAS", "NCAS", "VSS", "VSS", size["ncas_diode"])

    # START-UP
    # The zero-current state is stable, so a weak pull-up holds STARTING high and
    # pulls PBIAS down until NBIAS current arrives and overrides it.
    block.mos("p", "STARTING", "VSS", "VDD", "VDD", size["startup_pull"])
    block.mos("n", "STARTING", "NBIAS", "VSS", "VSS", size["unit"])
    block.mos("n", "PBIAS", "STARTING", "VSS", "VSS", size["startup_kick"])
    return block


def bootstrap(sizes, name, switch, trim=None):
    """Bootstrapped NMOS sampler: its gate is held VDD above IN while PHI is high."""
    size = sizes["bootstrap"]
    block = Block(name, ["IN", "OUT", "PHI", "PHIB", "VDD", "VSS"])
    block.inst(switch, "IN", "OUT", "gate", "PHIB", "VSS")

    # OFF: BOOST CAPACITOR TO VDD, GATE TO VSS
    # The bottom plate is grounded by a weak device, so that the gate falls
    # before the bottom plate lets go of IN.
    block.mos("n", "VSS", "PHIB", "bot", "VSS", size["weak"])
    block.mos("p", "top", "gate", "VDD", "top", size["switch"])
    block.mos("n", "gate", "VDD", "mid", "VSS", size["pull"])
    block.mos("n", "mid", "late", "VSS", "VSS", size["pull"])
    block.mos("p", "x", "PHI", "VDD", "VDD", size["lift"])

    # The gate is discharged a little after PHIB rises, once x has turned the
    # PMOS from the boost capacitor off; otherwise the capacitor follows the
    # gate down and pulls IN with it.
    block.inst("ramp_inv_fast", "PHIB", "early", "VDD", "VSS")
    block.inst("ramp_inv_fast", "early", "late", "VDD", "VSS")

    # ON: BOOST CAPACITOR BETWEEN IN AND GATE
    block.mos("p", "gate", "x", "top", "top", size["pull"])
    block.mos("n", "x", "PHI", "bot", "VSS", size["kick"], 2)
    block.mos("n", "bot", "gate", "IN", "VSS", size["pull"])
    block.mos("n", "bot", "top", "bot", "VSS", size["boost"])

    # CHARGE RETURN
    # The switch leaves its channel's electrons on OUT as it opens, and its
    # dummies, driven from PHIB, form no channel at the peak. A PMOS on OUT,
    # on while the switch is and off once its gate has fallen, gives the
    # charge back.
    if trim:
        block.inst("ramp_inv", "late", "lateb", "VDD", "VSS")
        block.inst("ramp_inv", "lateb", "later", "VDD", "VSS")
        block.mos("p", "OUT", "later", "OUT", "VDD", trim)
    return block


# CONTROL
def control(sizes):
    """Latch, start of sampling, phase generator and presets."""
    block = Block("ramp_control", ["S", "R", "EN", "READY", "LOOPEN", "DCH", "SINK",
                                   "HS", "HSB", "LS", "LSB", "HH", "HHB", "LH", "LHB",
                                   "PRE", "PREB", "PREV", "PREVB", "PREL", "PRELB", "CONN", "CONNB",
                                   "VDD", "VSS"])
    rails = ("VDD", "VSS")

    # ENABLE
    # The block counts as enabled only once the bias has come up, so that RUN
    # cannot power up set when EN is tied high.
    block.inst("ramp_and2", "EN", "READY", "enabled", *rails)
    block.inst("ramp_inv", "enabled", "enb", *rails)

    # RESET-DOMINANT LATCH
    # EN low forces the set side and blocks reset, so DCH stays high.
    block.inst("ramp_inv", "S", "sn", *rails)
    block.inst("ramp_nand2", "sn", "enabled", "set", *rails)
    # The reset path takes fast gates. With 2 ns of extra delay at the ff
    # corners V_L' sits about 0.23 V above VL, and CMP_L lets go of R some
    # 15 ns after RAMP rises through it. Each 0.1 ns on this path lifts V_L'
    # by about 7 mV, and once R outlasts S the latch holds the discharge off.
    block.inst("ramp_and2_fast", "R", "enabled", "reset", *rails)
    block.inst("ramp_nor2", "reset", "qb", "q", *rails)
    block.inst("ramp_nor2", "set", "q", "qb", *rails)
    block.inst("ramp_inv", "q", "qi", *rails)
    block.inst("ramp_inv", "qi", "DCH", *rails)

    # RUN FROM THE FIRST PEAK
    # Sampling starts only at the first peak after EN rises, so that no
    # capacitor samples the ramp at ground on the way up.
    block.inst("ramp_and2", "S", "enabled", "start", *rails)
    block.inst("ramp_nor2", "enb", "runb", "run", *rails)
    block.inst("ramp_nor2", "start", "run", "runb", *rails)

    # DELAY TAPS
    node = "q"
    for k in range(1, 6):
        block.inst("ramp_delay", node, f"t{k}", *rails)
        node = f"t{k}"

    # ORDERED PHASES
    # The first tap turns the sink on, and S_HS opens through gates that
    # match the sink's, so that it lets go as RAMP turns down. C_HS shares
    # its sample with C_HH from the second tap to the fourth and rejoins RAMP
    # at the fifth, while the sink is still on, so that neither sampling
    # capacitor steps RAMP in the charge phase. S_LS opens from the latch
    # output, through one gate more than the sink's turn-off, as RAMP turns over.
    block.inst("ramp_and2_fast", "q", "t1", "SINK", *rails)
    block.inst("ramp_and2_fast", "t5", "q", "ls_raw", *rails)
    block.inst("ramp_inv", "t2", "t2b", *rails)
    block.inst("ramp_nor2", "t2b", "t4", "hh_raw", *rails)
    block.inst("ramp_nor2", "t2", "t3", "lh_raw", *rails)
    block.inst("ramp_inv_fast", "t5", "t5b", *rails)
    block.inst("ramp_nand2_fast", "t1", "t5b", "hs_raw", *rails)
    for name in ("HS", "LS", "HH", "LH"):
        raw = name.lower() + "_raw"
        speed = "_fast" if name in ("HS", "LS") else ""
        block.inst(f"ramp_nand2{speed}", raw, "run", f"{name}B", *rails)
        block.inst(f"ramp_inv{speed}", f"{name}B", name, *rails)

    # PRESETS AND LOOP SWITCHES
    block.inst("ramp_inv", "run", "PRE", *rails)
    block.inst("ramp_inv", "PRE", "PREB", *rails)
    block.inst("ramp_nand2", "run", "LOOPEN", "PREV", *rails)
    block.inst("ramp_inv", "PREV", "PREVB", *rails)
    block.inst("ramp_inv", "PREV", "CONN", *rails)
    block.inst("ramp_inv", "CONN", "CONNB", *rails)

    # THRESHOLD GUARD
    # RAMP above V_H' and below V_L' while charging means that V_L' has
    # crossed V_H'. The reset-dominant latch would then hold the discharge
    # off. These gates are meant to pull V_L' back to VL through its preset
    # switch, but they never fire: the latch holds qb low whenever S and R
    # are both high, so crossedb stays high and PREL follows PREVB alone.
    block.inst("ramp_and2", "S", "R", "both", *rails)
    block.inst("ramp_nand2", "both", "qb", "crossedb", *rails)
    block.inst("ramp_nand2", "PREVB", "crossedb", "PREL", *rails)
    block.inst("ramp_inv", "PREL", "PRELB", *rails)
    return block


# TOP
def top(sizes):
    sink = sizes["sink"]
    block = Block("ramp", PORTS)
    rails = ("VDD", "VSS")

    block.inst("ramp_bias", "VL", "pbias", "nbias", "psource", "pcas", "ncas", "starting", *rails)
    charge = sizes["bias"]["punit"]
    block.mos("p", "RAMP", "pbias", "VDD", "VDD", charge, charge["fingers"] * sizes["charge"]["units"])
    # The sink has a reference leg of its own, so the kick of its output
    # coming out of triode at turn-on stays off NBIAS and the tails.
    punit = sizes["bias"]["punit"]
    block.mos("p", "nsink", "pbias", "VDD", "VDD", punit, sink["reference_fingers"])
    block.inst("mirror_nfet_sink", "nsink", "sinkd", "VSS", "VSS")
    block.mos("n", "VSS", "nsink", "VSS", "VSS", sink["decap"], sink["decap"]["fingers"])
    block.mos("n", "RAMP", "sink", "sinkd", "VSS", sink["switch"])
    block.inst("mim_ct", "RAMP", "VSS", "VSS")

    # COMPARATORS AND CONTROL
    block.inst("ramp_comparator", "RAMP", "vhp", "CMPH_OUT", "nbias", *rails)
    block.inst("ramp_comparator", "vlp", "RAMP", "CMPL_OUT", "nbias", *rails)

    # POWER-ON
    # READY needs the bias running (STARTING low) and PSOURCE at its level: a
    # copy of the PSOURCE diode must carry more than two NBIAS fingers in
    # series, about half its own current. Until then a boost leg pulls PSOURCE
    # down, since its long gates (about 1.5 pF) settled only about 0.8 us after
    # a supply ramp on half a bias unit.
    power_on, unit = sizes["power_on"], sizes["bias"]["unit"]
    block.mos("p", "psok", "psource", "VDD", "VDD", sizes["gm"]["diode"])
    block.mos("n", "psok", "nbias", "psokm", "VSS", unit, 1)
    block.mos("n", "psokm", "nbias", "VSS", "VSS", unit, 1)
    block.inst("ramp_inv", "psok", "psokb", *rails)
    block.mos("n", "psource", "nbias", "boost", "VSS", unit, power_on["boost_fingers"])
    block.mos("n", "boost", "psokb", "VSS", "VSS", power_on["boost_switch"])
    block.inst("ramp_nor2", "starting", "psokb", "ready", *rails)
    block.inst("ramp_control", "CMPH_IN", "CMPL_IN", "EN", "ready", "LOOPEN", "DCH", "sink",
               "hs", "hsb", "ls", "lsb", "hh", "hhb", "lh", "lhb",
               "pre", "preb", "prev", "prevb", "prel", "prelb", "conn", "connb", *rails)

    # PEAK LOOP
    loop = sizes["loop"]
    block.inst("ramp_bootstrap_peak", "RAMP", "chs", "hs", "hsb", *rails)
    block.inst(loop["sample"], "chs", "VSS", "VSS")
    block.inst("switch_tg_hold", "chs", "chh", "hh", "hhb", *rails)
    if loop["hold"]:
        block.inst(loop["hold"], "chh", "VSS", "VSS")
    block.inst("ramp_gm", "VH", "chh", "gmh", "nbias", "psource", "pcas", "ncas", "ready", *rails)
    block.inst("switch_tg_hold", "gmh", "vhp", "conn", "connb", *rails)
    block.inst(loop["threshold"], "vhp", "VSS")

    # VALLEY LOOP
    block.inst("ramp_bootstrap_valley", "RAMP", "cls", "ls", "lsb", *rails)
    block.inst(loop["sample"], "cls", "VSS", "VSS")
    block.inst("switch_tg_hold", "cls", "clh", "lh", "lhb", *rails)
    if loop["hold"]:
        block.inst(loop["hold"], "clh", "VSS", "VSS")
    block.inst("ramp_gm", "VL", "clh", "gml", "nbias", "psource", "pcas", "ncas", "ready", *rails)
    block.inst("switch_tg_hold", "gml", "vlp", "conn", "connb", *rails)
    block.inst(loop["threshold"], "vlp", "VSS")

    # PRESETS
    for node, reference, on, off in (("vhp", "VH", "prev", "prevb"), ("vlp", "VL", "prel", "prelb"),
                                     ("chs", "VH", "pre", "preb"), ("chh", "VH", "pre", "preb"),
                                     ("cls", "VL", "pre", "preb"), ("clh", "VL", "pre", "preb")):
        block.inst("switch_tg_hold", reference, node, on, off, *rails)
    return block


# PARALLEL DEVICES
FET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")


def parallel(text):
    """Kit transistors of a subcircuit that share terminals, model and sizes, written as one.

    The kit scales each transistor's mismatch by 1/sqrt(l w mult), so one instance with
    mult=N and m=N carries the current and the mismatch of N units. Subcircuits of our
    own are never multiplied.
    """
    lines, groups, inside = [], {}, False

    def flush():
        for (nets, model, sizes), names in groups.items():
            count = f" mult={len(names)} m={len(names)}" if len(names) > 1 else ""
            lines.append(f"{names[0]} {' '.join(nets)} {model} {' '.join(sizes)}{count}".rstrip())
        groups.clear()

    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = True
        elif words and words[0].lower() == ".ends":
            flush()
            inside = False
        elif inside and len(words) > 5 and words[0][0] in "xX" and FET.match(words[5]):
            if any(word.lower().startswith(("m=", "mult=")) for word in words[6:]):
                raise ValueError(f"a transistor is already multiplied: {line}")
            groups.setdefault((tuple(words[1:5]), words[5], tuple(words[6:])), []).append(words[0])
            continue
        lines.append(line)
    if inside:
        raise ValueError("a subcircuit has no .ends")
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


def units(sizing=SIZING):
    """The schematic with every finger written as a transistor of its own."""
    with open(sizing, "rb") as stream:
        sizes = tomllib.load(stream)
    parts = ["* ramp, written by python3 -m clampedramp.ramp.schematic from ramp/sizing.toml", ""]
    cells = sized_cells(sizing)
    parts += [build(name, cells)[1] for name in cells]
    loop = sizes["loop"]
    samplers = [bootstrap(sizes, f"ramp_bootstrap_{edge}", loop[f"{edge}_switch"], loop.get(f"{edge}_trim"))
                for edge in ("peak", "valley")]
    blocks = gates(sizes) + [comparator(sizes), transconductor(sizes), bias(sizes)] + samplers + [
        control(sizes), top(sizes)]
    parts += [block.text() for block in blocks]
    return "\n".join(parts)


def schematic(sizing=SIZING):
    # Merged parallel units take a third off the CPU time of a transient run.
    return parallel(units(sizing))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="clampedramp.ramp.schematic")
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("--sizing", type=pathlib.Path, default=SIZING)
    args = parser.parse_args(argv)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(schematic(args.sizing))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
