# Transistor-level stand-in and simulation budget

import argparse
import dataclasses
import datetime
import json
import math
import os
import re
import resource
import subprocess
import sys
import textwrap
import time
from collections import Counter
from pathlib import Path

from surfbaseband.block import network as network_block, ota as ota_block
from surfbaseband.layout.cell import CellError
from surfbaseband.sizing import design as sizing, fingers, ota as ota_sizing
from surfbaseband.sizing import block_cost
from surfbaseband.sizing.fingers import (INVERTER_N, INVERTER_P, ROW_DUMMIES, TRIM_HOLD,
                                         TRIM_SWITCH)
from surfbaseband.tech import sky130 as tech

DATA = Path(__file__).parent / "data"
COST_FILE = DATA / "standin_cost.json"
ROOT = Path(__file__).resolve().parents[3]
BUDGET_FILE = ROOT / "doc" / "budget.md"

FIELDS = (
    "switch_w", "switch_l", "switch_nf",
    "r_in_w", "r_in_l", "r_in_units",
    "rf_w", "rf_l", "rf_units",
    "cf_unit_w", "cf_fixed_units", "cf_trim_units", "cin_unit_w", "cin_extra_units", "cm_w",
    "rb_w", "rb_l", "rb_units",
    "vcm", "ota", "bias", "i_total_tt",
)

PORTS = ["VDD", "VSS", "EN", "RFP", "RFN", "LOIP", "LOIN", "LOQP", "LOQN",
         "TRIM0", "TRIM1", "TRIM2", "BBIP", "BBIN", "BBQP", "BBQN"]
SUPPLIES = {"VDD", "VSS"}
PATHS = {"i": ("LOIP", "LOIN"), "q": ("LOQP", "LOQN")}

# device roles that the stand-in checks before it hands the sizes to a generator
OTA_ROLES = {ota_sizing.TOPOLOGY: tuple(ota_block.TERMINALS)}
BIAS_COMMON = (
    "ref_pmos_diode", "ref_pmos_mirror", "ref_resistor", "start_native", "start_enable",
    "nmos_line_source", "nmos_line_diode", "vg_replica_source", "vg_replica", "vg_in", "vg_load",
    "vg_tail", "vcm_in", "vcm_load", "vcm_tail",
)
BIAS_ROLES = {
    "vgs_over_r": BIAS_COMMON + ("ref_nmos_sense", "ref_nmos_follower"),
    "constant_gm": BIAS_COMMON + ("ref_nmos_diode", "ref_nmos_degenerated"),
}
KINDS = {"nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt", "res_xhigh_po", "cap_mim_m3_1"}
MOSFET_MODELS = {model: kind for kind, (model, _, _) in tech.MODELS.items()}
RAIL = {"nfet_01v8_lvt": "VSS", "pfet_01v8_lvt": "VDD", "nfet_03v3_nvt": "VSS"}

# VCM reference, which the sizing does not give yet
VCM_STACK = {"w": 0.42, "l": 2.0, "nf": 1}

# wiring estimate from the primitives' extraction
WIRE_PER_MOS_TERMINAL = 2.0e-15  # switch_quad_w10, 4.8 to 9.9 fF on nets of four unit terminals
WIRE_PER_RESISTOR_HEAD = 1.0e-15  # res_array_4x8, 65 fF over 64 heads
WIRE_PER_MIM_PLATE = 0.4e-15  # MiM units, 0.20 to 0.55 fF each
WIRE_PER_ROUTE = 5.0e-15  # a block-level route of about 50 um between primitives

# testbench stimulus
LO_HZ = 915e6
SHORT_LO_HZ = 91.5e6
LO_SHARPNESS = 7.65  # tanh gain that gives 50 ps edges (10 to 90 %) at 915 MHz
LO_COUPLING = 2e-12
RF_HZ = 915.2e6
RF_EMF = 1e-3
RF_SOURCE = 50.0
RF_COUPLING = 10e-12
OUTPUT_LOAD = 0.5e-12
VDD = 1.2
TRIM_CODE = 3

# operating point that every timed run must start from
COMMON_MODE_LIMIT = 0.05  # V between each path's output common mode and VCM

# timing runs
FORMS = {
    "conv": {"lo_hz": LO_HZ, "step": 20e-12, "stop": 0.5e-6, "solver": "klu"},
    "short": {"lo_hz": SHORT_LO_HZ, "step": 200e-12, "stop": 0.5e-6, "solver": "klu"},
    "setup": {"lo_hz": LO_HZ, "step": 20e-12, "stop": 5e-9, "solver": "klu"},
    "conv_sparse": {"lo_hz": LO_HZ, "step": 20e-12, "stop": 0.5e-6, "solver": "sparse"},
    "setup_sparse": {"lo_hz": LO_HZ, "step": 20e-12, "stop": 5e-9, "solver": "sparse"},
}
SETUP_OF = {"conv": "setup", "short": "setup", "conv_sparse": "setup_sparse"}
TIMED = ("setup", "conv", "short", "setup_sparse", "conv_sparse")
RUN_MINUTES = 30
LONG_RUN_MINUTES = 10
SHORTENED_STOP = 0.2e-6

# ngspice start-up settings, as signoff writes them for sky130
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]
FAILURES = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                      r"Timestep too small|no such command|Unable to open|"
                      r"could not find a valid modelname|^Undefined parameter", re.M)
RUSAGE = {
    "timepoints": "Transient timepoints",
    "accepted": "Accepted timepoints",
    "rejected": "Rejected timepoints",
    "iterations": "Transient iterations",
    "analysis_s": "Transient analysis time",
    "elapsed_s": "Total elapsed time (seconds)",
}
LEVELS = ("idd", "vcm", "vg", "bb_cm_i", "bb_cm_q", "bb_cm_end")

# sources of the stand-in and its sizes, whose state a timing record names
SIZED = "surfbaseband.sizing.design.size()"
SOURCE_PATHS = ("src/surfbaseband/sizing", "src/surfbaseband/block", "src/surfbaseband/tech",
                "src/surfbaseband/primitives", "signoff/surfbaseband.limits.toml",
                ":(exclude)*.json")


class StandinError(ValueError):
    pass


class RunTimeout(StandinError):
    pass


def sized_design():
    return sizing.size(), SIZED


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def checked(design):
    """Every field the stand-in and its generators read, stopping on one out of form."""
    missing = [name for name in FIELDS if not hasattr(design, name)]
    if missing:
        raise StandinError(f"design lacks {', '.join(missing)}")
    for name in ("switch_nf", "r_in_units", "rf_units", "cf_fixed_units", "rb_units"):
        if not whole(getattr(design, name)) or getattr(design, name) < 1:
            raise StandinError(f"design.{name} must be a whole number of at least 1, "
                               f"got {getattr(design, name)!r}")
    if not whole(design.cin_extra_units) or design.cin_extra_units < 0:
        raise StandinError(f"design.cin_extra_units must be a whole number of at least 0, "
                           f"got {design.cin_extra_units!r}")
    for name in ("switch_w", "switch_l", "r_in_w", "r_in_l", "rf_w", "rf_l", "cf_unit_w",
                 "cin_unit_w", "cm_w", "rb_w", "rb_l", "vcm", "i_total_tt"):
        if not number(getattr(design, name)) or getattr(design, name) <= 0:
            raise StandinError(f"design.{name} must be a positive number, got "
                               f"{getattr(design, name)!r}")
    trim = design.cf_trim_units
    if (not isinstance(trim, (tuple, list)) or len(trim) != 3
            or not all(whole(units) and units >= 1 for units in trim)):
        raise StandinError(f"design.cf_trim_units must be three whole unit counts, got {trim!r}")
    return design


def devices_of(group, name, roles):
    """The named devices of the ota or bias dict, with its topology's roles all present."""
    if not isinstance(group, dict):
        raise StandinError(f"design.{name} must be a dict, got {type(group).__name__}")
    topology = group.get("topology")
    if topology not in roles:
        raise StandinError(f"design.{name}: unknown topology {topology!r}; the stand-in wires "
                           f"{', '.join(roles)}")
    devices = group.get("devices",
                        {key: value for key, value in group.items() if key != "topology"})
    needed = roles[topology]
    missing = [role for role in needed if role not in devices]
    unknown = sorted(set(devices) - set(needed))
    if missing or unknown:
        raise StandinError(f"design.{name} ({topology}): missing {missing}, unknown {unknown}")
    for role in needed:
        entry = devices[role]
        keys = ("kind", "w", "l", "nf", "count")
        if not isinstance(entry, dict) or any(key not in entry for key in keys):
            raise StandinError(f"design.{name}.{role} needs {', '.join(keys)}, got {entry!r}")
        if entry["kind"] not in KINDS:
            raise StandinError(f"design.{name}.{role}: unknown kind {entry['kind']!r}")
        if not (whole(entry["nf"]) and entry["nf"] >= 1 and whole(entry["count"])
                and entry["count"] >= 1 and number(entry["w"]) and entry["w"] > 0
                and number(entry["l"]) and entry["l"] > 0):
            raise StandinError(f"design.{name}.{role}: sizes out of form, {entry!r}")
        row = entry.get("row")
        if row is not None and (not isinstance(row, str) or entry["kind"] not in RAIL):
            raise StandinError(f"design.{name}.{role}: row {row!r} must name a row of MOSFETs")
    return devices


def rows_of(devices):
    """Each matched row of a group with the kind, finger width and length of its first device."""
    rows = {}
    for entry in devices.values():
        row = entry.get("row")
        if row is not None and row not in rows:
            rows[row] = (entry["kind"], entry["w"] / entry["nf"], entry["l"])
    return rows


diffusion = tech.diffusion


class Netlist:
    """Devices of the block, every MOSFET finger its own instance, with the nets they touch."""

    def __init__(self):
        self.lines = []
        self.names = set()
        self.wire = Counter()
        self.groups = {}
        self.counts = Counter()

    def add(self, name, text, group, nets):
        if name in self.names:
            raise StandinError(f"instance {name} is written twice")
        self.names.add(name)
        self.lines.append(text)
        for net in nets:
            self.groups.setdefault(net, set()).add(group)

    def mos(self, name, kind, drain, gate, source, body, w, l, nf, group):
        """One unit of nf fingers, written as nf devices of one finger each as extraction gives
        them, with the unit's diffusion shared out evenly."""
        model, least_w, least_l = tech.model(kind)
        if w / nf < least_w - 1e-9 or l < least_l - 1e-9:
            raise StandinError(f"{name}: {kind} has no model at w={w:g} l={l:g} nf={nf}")
        (ad, pd), (as_, ps) = diffusion(w, nf)
        for finger in range(nf):
            label = name if nf == 1 else f"{name}_f{finger}"
            self.add(label, f"X{label} {drain} {gate} {source} {body} {model} w={w / nf:g} "
                     f"l={l:g} nf=1 ad={ad / nf:.6g} as={as_ / nf:.6g} pd={pd / nf:.6g} "
                     f"ps={ps / nf:.6g}", group, (drain, gate, source))
            self.counts[kind] += 1
            self.counts["mosfet"] += 1
        for net in (drain, gate, source):
            self.wire[net] += WIRE_PER_MOS_TERMINAL

    def res(self, name, w, l, first, second, group):
        model = next((model for width, model in tech.XHIGH_PO_MODELS.items()
                      if abs(width - w) < 1e-9), None)
        if model is None:
            raise StandinError(f"{name}: res_xhigh_po has no model at w = {w:g} um")
        if l < tech.XHIGH_PO_LEAST_LENGTH - 1e-9:
            raise StandinError(f"{name}: res_xhigh_po l = {l:g} um is below "
                               f"{tech.XHIGH_PO_LEAST_LENGTH} um")
        self.add(name, f"X{name} {first} {second} VSS {model} l={l:g}", group, (first, second))
        for net in (first, second):
            self.wire[net] += WIRE_PER_RESISTOR_HEAD
        self.counts["res_xhigh_po"] += 1

    def mim(self, name, w, l, top, bottom, group):
        if w < tech.CAPM_WIDTH - 1e-9 or l < tech.CAPM_WIDTH - 1e-9:
            raise StandinError(f"{name}: MiM unit {w:g} x {l:g} um is below capm.1")
        self.add(name, f"X{name} {top} {bottom} {tech.MIM_MODEL} w={w:g} l={l:g}", group,
                 (top, bottom))
        self.wire[top] += WIRE_PER_MIM_PLATE
        self.counts["cap_mim_m3_1"] += 1

    def ideal(self, name, text, group, nets):
        self.add(name, text, group, nets)
        self.counts["ideal_sources"] += 1

    def string(self, stem, count, first, last, w, l, group):
        """count series res_xhigh_po units from first to last."""
        nets = [first] + [f"{stem}_j{step}" for step in range(1, count)] + [last]
        for step in range(count):
            self.res(f"{stem}_u{step}", w, l, nets[step], nets[step + 1], group)

    def placed(self, role, entry, nets, stem, group):
        """Every unit of a named device: MOSFET and MiM units in parallel, resistor units in
        series. nets are (d, g, s, b), or (a, b) for a two-terminal kind."""
        kind = entry["kind"]
        two_terminal = kind in ("res_xhigh_po", "cap_mim_m3_1")
        if len(nets) != (2 if two_terminal else 4):
            raise StandinError(f"{stem}.{role}: a {kind} cannot take the place of this device")
        if kind == "res_xhigh_po":
            self.string(f"{stem}_{role}", entry["count"], *nets, entry["w"], entry["l"], group)
            return
        for index in range(entry["count"]):
            name = f"{stem}_{role}_u{index}"
            if kind == "cap_mim_m3_1":
                self.mim(name, entry["w"], entry["l"], *nets, group)
            else:
                self.mos(name, kind, *nets, entry["w"], entry["l"], entry["nf"], group)

    def dummies(self, rows, stem, group):
        """One single-finger dummy at each end of every matched row, tied to its rail."""
        for row, (kind, finger, l) in rows.items():
            rail = RAIL[kind]
            for index in range(ROW_DUMMIES):
                self.mos(f"{stem}_dummy_{row}{index}", kind, rail, rail, rail, rail, finger, l,
                         1, group)

    def generated(self, text, subckt, stem, connections, group):
        """A generator's .subckt written out flat: its ports on the given nets, its own nets and
        instances under the stem."""
        ports, devices = subckt_devices(text, subckt)
        if sorted(ports) != sorted(connections):
            raise StandinError(f"{subckt} has ports {ports}, the stand-in joins "
                               f"{sorted(connections)}")

        def net(name):
            return connections.get(name, f"{stem}_{name}")

        for name, nets, model, values in devices:
            label = f"{stem}_{name[1:]}"
            where = f"{subckt}/{name}"
            if model in MOSFET_MODELS:
                size = sizes(values, ("w", "l", "nf"), where)
                if len(nets) != 4 or not whole(size["nf"]) or size["nf"] < 1:
                    raise StandinError(f"{where}: a MOSFET needs four nets and whole fingers")
                self.mos(label, MOSFET_MODELS[model], *map(net, nets), size["w"], size["l"],
                         size["nf"], group)
            elif model in tech.XHIGH_PO_MODELS.values():
                width = next(w for w, name in tech.XHIGH_PO_MODELS.items() if name == model)
                if len(nets) != 3 or net(nets[2]) != "VSS":
                    raise StandinError(f"{where}: a res_xhigh_po needs two nets and its body "
                                       "on VSS")
                self.res(label, width, sizes(values, ("l",), where)["l"], net(nets[0]),
                         net(nets[1]), group)
            elif model == tech.MIM_MODEL:
                size = sizes(values, ("w", "l"), where)
                if len(nets) != 2:
                    raise StandinError(f"{where}: a MiM unit needs two nets")
                self.mim(label, size["w"], size["l"], *map(net, nets), group)
            else:
                raise StandinError(f"{where}: unknown model {model}")

    def wiring(self):
        """Estimated extracted capacitance, one grounded capacitor on every signal net."""
        lines = []
        for net in sorted(set(self.wire) | set(self.groups)):
            if net in SUPPLIES:
                continue
            value = self.wire[net]
            if len(self.groups.get(net, ())) > 1:
                value += WIRE_PER_ROUTE
            lines.append(f"Cw{len(lines)} {net} VSS {value:.4g}")
        self.counts["wiring_capacitors"] = len(lines)
        return lines


def sizes(values, keys, where):
    """Named sizes of a generated line as numbers, stopping on one missing or garbled."""
    found = {}
    for key in keys:
        try:
            value = float(values[key])
        except KeyError:
            raise StandinError(f"{where} lacks {key}=") from None
        except ValueError:
            raise StandinError(f"{where} has {key}={values[key]}") from None
        if not math.isfinite(value) or value <= 0:
            raise StandinError(f"{where} has {key}={values[key]}")
        found[key] = int(value) if key == "nf" and value == int(value) else value
    return found


def subckt_devices(text, subckt):
    """Ports and device lines (name, nets, model, sizes) of one .subckt in a generator's text."""
    lines = [line.strip() for line in text.splitlines()]
    heads = [index for index, line in enumerate(lines)
             if line.lower().startswith(".subckt ") and line.split()[1] == subckt]
    if len(heads) != 1:
        raise StandinError(f"the generated text holds {len(heads)} .subckt {subckt}")
    ports = lines[heads[0]].split()[2:]
    devices = []
    for line in lines[heads[0] + 1:]:
        if line.lower().startswith(".ends"):
            return ports, devices
        if not line or line.startswith("*"):
            continue
        words = line.split()
        models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
        if not words[0].upper().startswith("X") or len(models) != 1:
            raise StandinError(f"{subckt}: cannot read '{line}'")
        values = dict(word.split("=", 1) for word in words[models[0] + 1:] if "=" in word)
        devices.append((words[0], words[1:models[0]], words[models[0]], values))
    raise StandinError(f".subckt {subckt} has no .ends")


def switch_quad(netlist, design, path, lo_p, lo_n, out_p, out_n):
    """Four switches of two units each, with a dummy at each end of both rows."""
    half = design.switch_w / 2
    switches = {"a": ("RFP", lo_p, out_p), "b": ("RFN", lo_p, out_n),
                "c": ("RFP", lo_n, out_n), "d": ("RFN", lo_n, out_p)}
    group = f"quad_{path}"
    for switch, (drain, gate, source) in switches.items():
        for index in range(2):
            netlist.mos(f"sw{path}_{switch}{index}", "nfet_01v8_lvt", drain, gate, source, "VSS",
                        half, design.switch_l, design.switch_nf, group)
    for index in range(4):
        netlist.mos(f"sw{path}_dummy{index}", "nfet_01v8_lvt", "VSS", "VSS", "VSS", "VSS", half,
                    design.switch_l, design.switch_nf, group)


def bias(netlist, devices, topology, switch_l, vcm):
    """The reference with its native start-up, the NMOS bias line, the VG replica and the two
    unity-gain buffers that drive VG and VCM, and a PMOS diode stack as the VCM reference."""
    if abs(devices["vg_replica"]["l"] - switch_l) > 1e-9:
        raise StandinError(f"bias.vg_replica must have the switches' length {switch_l:g} um, "
                           f"got {devices['vg_replica']['l']:g}")
    if topology == "vgs_over_r":
        wiring = {
            "ref_nmos_sense": ("RA", "RS", "VSS", "VSS"),
            "ref_nmos_follower": ("PB", "RA", "RS", "VSS"),
            "start_native": ("SU", "VSS", "RA", "VSS"),
        }
    else:
        wiring = {
            "ref_nmos_diode": ("RA", "RA", "VSS", "VSS"),
            "ref_nmos_degenerated": ("PB", "RA", "RS", "VSS"),
            "start_native": ("SU", "VSS", "RA", "VSS"),
        }
    wiring.update({
        "ref_pmos_diode": ("PB", "PB", "VDD", "VDD"),
        "ref_pmos_mirror": ("RA", "PB", "VDD", "VDD"),
        "ref_resistor": ("RS", "VSS"),
        "start_enable": ("PB", "EN", "SU", "VSS"),
        "nmos_line_source": ("NB", "PB", "VDD", "VDD"),
        "nmos_line_diode": ("NB", "NB", "VSS", "VSS"),
        "vg_replica_source": ("VGR", "PB", "VDD", "VDD"),
        "vg_replica": ("VGR", "VGR", "VCM", "VSS"),
        "vg_tail": ("VGT", "NB", "VSS", "VSS"),
        "vcm_tail": ("VCT", "PB", "VDD", "VDD"),
    })
    for role in BIAS_ROLES[topology]:
        if role in wiring:
            netlist.placed(role, devices[role], wiring[role], "bias", "bias")

    # buffers, each side of a pair and of a mirror one entry, output fed back to its own side
    sides = {
        "vg_in": [("VGA", "VGR", "VGT", "VSS"), ("VG", "VG", "VGT", "VSS")],
        "vg_load": [("VGA", "VGA", "VDD", "VDD"), ("VG", "VGA", "VDD", "VDD")],
        "vcm_in": [("VCA", "VCMREF", "VCT", "VCT"), ("VCM", "VCM", "VCT", "VCT")],
        "vcm_load": [("VCA", "VCA", "VSS", "VSS"), ("VCM", "VCA", "VSS", "VSS")],
    }
    for role, nets in sides.items():
        for side, terminals in zip("ab", nets):
            netlist.placed(f"{role}_{side}", devices[role], terminals, "bias", "bias")
    netlist.dummies(rows_of(devices), "bias", "bias")

    # VCM reference, VDD over n equal diodes with their wells on their sources
    stack = max(2, round(VDD / vcm))
    levels = ["VDD"] + [f"VCMSTACK{step}" for step in range(1, stack - 1)] + ["VCMREF", "VSS"]
    for step in range(stack):
        netlist.mos(f"bias_vcm_stack_u{step}", "pfet_01v8_lvt", levels[step + 1], levels[step + 1],
                    levels[step], levels[step], **VCM_STACK, group="bias")
    netlist.counts["reference_stack"] = stack * VCM_STACK["nf"]


def generator_text(make, *args):
    """A generator's netlist, its own errors turned into the stand-in's."""
    try:
        return make(*args)
    except (ota_block.NetlistError, network_block.NetworkError, CellError, tech.TechError,
            AttributeError, KeyError, TypeError) as error:
        raise StandinError(f"{make.__module__}: {error}") from None


def amplifier(netlist, design, devices, path, mix_p, mix_n, out_p, out_n):
    """The generated amplifier and feedback network of one path, with its trim switches."""
    stem = path.upper()
    summing_p, summing_n = f"SUM{stem}P", f"SUM{stem}N"
    ibias = f"IBIAS{stem}"
    plates = {f"T{bit}{side}": f"T{bit}{stem}{side}" for bit in range(3) for side in "PN"}

    # amplifier, CMFB sensing its own outputs
    netlist.generated(generator_text(ota_block.netlist, design.ota), "ota", f"ota{path}",
                      {"VDD": "VDD", "VSS": "VSS", "VCM": "VCM", "IBIAS": ibias,
                       "INP": summing_p, "INN": summing_n, "OUTP": out_p, "OUTN": out_n,
                       "SENSEP": out_p, "SENSEN": out_n}, f"ota_{path}")
    netlist.dummies(rows_of(devices), f"ota{path}", f"ota_{path}")

    # The bias that the stand-in keeps has no branch for the amplifiers' unit current, so an
    # ideal sink draws it. The stand-in is for timing only and is never signed off.
    netlist.ideal(f"I{ibias.lower()}", f"I{ibias.lower()} {ibias} VSS "
                  f"{ota_sizing.UNIT_CURRENT:g}", "bias", (ibias,))

    # feedback network
    netlist.generated(generator_text(network_block.netlist, design), "tia_network", f"net{path}",
                      {"MP": mix_p, "MN": mix_n, "INP": summing_p, "INN": summing_n,
                       "OUTP": out_p, "OUTN": out_n, "VSS": "VSS", **plates}, f"network_{path}")

    # trim banks on their own side's output when selected, else held at VCM
    for side, output in (("P", out_p), ("N", out_n)):
        for bit in range(3):
            plate = plates[f"T{bit}{side}"]
            name = f"trim{path}{side.lower()}"
            netlist.mos(f"{name}_s{bit}", "nfet_01v8_lvt", plate, f"TRIM{bit}", output, "VSS",
                        **TRIM_SWITCH, group="trim")
            netlist.mos(f"{name}_h{bit}", "nfet_01v8_lvt", plate, f"TRIMB{bit}", "VCM", "VSS",
                        **TRIM_HOLD, group="trim")


def block_netlist(design):
    """The stand-in block as one .subckt, and the counts of what it holds."""
    checked(design)
    ota_devices = devices_of(design.ota, "ota", OTA_ROLES)
    bias_devices = devices_of(design.standin_bias, "bias", BIAS_ROLES)
    netlist = Netlist()

    # mixer, with R_b from every LO gate to VG
    for path, (lo_p, lo_n) in PATHS.items():
        switch_quad(netlist, design, path, lo_p, lo_n, f"MIX{path.upper()}P",
                    f"MIX{path.upper()}N")
    for pin in ("LOIP", "LOIN", "LOQP", "LOQN"):
        netlist.string(f"rb{pin.lower()}", design.rb_units, pin, "VG", design.rb_w, design.rb_l,
                       "rb_array")

    # baseband amplifiers
    for path in PATHS:
        stem = path.upper()
        amplifier(netlist, design, ota_devices, path, f"MIX{stem}P", f"MIX{stem}N",
                  f"BB{stem}P", f"BB{stem}N")

    # trim inverters and bias
    for bit in range(3):
        netlist.mos(f"trim_inv{bit}n", "nfet_01v8_lvt", f"TRIMB{bit}", f"TRIM{bit}", "VSS", "VSS",
                    **INVERTER_N, group="trim")
        netlist.mos(f"trim_inv{bit}p", "pfet_01v8_lvt", f"TRIMB{bit}", f"TRIM{bit}", "VDD", "VDD",
                    **INVERTER_P, group="trim")
    bias(netlist, bias_devices, design.standin_bias.get("topology"), design.switch_l,
         design.vcm)

    wiring = netlist.wiring()
    lines = [f".subckt iq_mixer_tia {' '.join(PORTS)}", *netlist.lines,
             "* estimated wiring capacitance", *wiring, ".ends iq_mixer_tia"]
    counts = dict(netlist.counts)
    counts["nets"] = counts["wiring_capacitors"]
    return "\n".join(lines) + "\n", counts


def library():
    root = tech.pdk_root()
    path = Path(root, tech.KIT, "libs.tech/combined/sky130.lib.spice")
    if not path.is_file():
        raise StandinError(f"kit library {path} is missing")
    return path


def lo_source(pin, hz, delay):
    """The smooth LO of the testbenches on one pin, VDD/2 (1 + tanh(k sin(w (t - t0))))."""
    omega = 2 * math.pi * hz
    return (f"b{pin} {pin}_drive 0 v={VDD / 2:g} * (1 + tanh({LO_SHARPNESS:g} * "
            f"sin({omega:.10g} * (time - {delay:.6g}))))")


def conv_deck(design, form, stop=None):
    """The conv stimulus around the stand-in, as a whole ngspice deck."""
    if form not in FORMS:
        raise StandinError(f"unknown form {form!r}; the forms are {', '.join(FORMS)}")
    settings = FORMS[form]
    block, counts = block_netlist(design)
    period = 1.0 / settings["lo_hz"]
    stop = stop or settings["stop"]
    lo = {"loip": 0.0, "loqp": period / 4, "loin": period / 2, "loqn": 3 * period / 4}
    trim = [(TRIM_CODE >> bit) & 1 for bit in range(3)]
    options = [".options klu"] if settings["solver"] == "klu" else []
    lines = [
        f"iq_mixer_tia stand-in, {form} form, LO {settings['lo_hz'] / 1e6:g} MHz, "
        f"{settings['solver']} solver",
        f".lib {library()} tt",
        ".temp 27",
        f".param vdd={VDD}",
        *options,
        "",
        block,
        "* supply, enable and trim code",
        "vvdd vdd 0 {vdd}",
        "ven en 0 {vdd}",
        *[f"vtrim{bit} trim{bit} 0 {'{vdd}' if level else 0}" for bit, level in enumerate(trim)],
        "",
        "* smooth LO, I leading Q by 90 degrees, AC-coupled",
    ]
    for pin, delay in lo.items():
        lines.append(lo_source(pin, settings["lo_hz"], delay))
        lines.append(f"c{pin} {pin}_drive {pin} {LO_COUPLING:g}")
    lines += [
        "",
        "* RF tone from a 100 ohm differential source, AC-coupled",
        f"vrfp rfp_emf 0 sin(0 {RF_EMF / 2:g} {RF_HZ:g})",
        f"vrfn rfn_emf 0 sin(0 {-RF_EMF / 2:g} {RF_HZ:g})",
        f"rrfp rfp_emf rfp_src {RF_SOURCE:g}",
        f"rrfn rfn_emf rfn_src {RF_SOURCE:g}",
        f"crfp rfp_src rfp {RF_COUPLING:g}",
        f"crfn rfn_src rfn {RF_COUPLING:g}",
        "",
        "* output loads",
        *[f"c{pin} {pin} 0 {OUTPUT_LOAD:g}" for pin in ("bbip", "bbin", "bbqp", "bbqn")],
        "",
        "xdut vdd 0 en rfp rfn loip loin loqp loqn trim0 trim1 trim2 bbip bbin bbqp bbqn "
        "iq_mixer_tia",
        "",
        ".control",
        f"tran {settings['step'] / 4:g} {stop:g} 0 {settings['step']:g}",
        "rusage all",
        "let idd = -i(vvdd)[0]",
        "let vcm = v(xdut.vcm)[0]",
        "let vg = v(xdut.vg)[0]",
        "let cmi = (v(bbip)[0] + v(bbin)[0]) / 2",
        "let cmq = (v(bbqp)[0] + v(bbqn)[0]) / 2",
        "let last = length(time) - 1",
        "let bbend = (v(bbip)[last] + v(bbin)[last] + v(bbqp)[last] + v(bbqn)[last]) / 4",
        'echo "idd = $&idd"',
        'echo "vcm = $&vcm"',
        'echo "vg = $&vg"',
        'echo "bb_cm_i = $&cmi"',
        'echo "bb_cm_q = $&cmq"',
        'echo "bb_cm_end = $&bbend"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", counts


def logged_number(text, pattern, label):
    """The number that a log line matching the pattern gives, or a StandinError."""
    found = re.search(pattern, text, re.M)
    if not found:
        raise StandinError(f"ngspice log lacks '{label}'")
    try:
        return float(found[1])
    except ValueError:
        raise StandinError(f"ngspice log has '{label} = {found[1]}'") from None


def bias_misses(figures):
    """How the operating point at the start of a run misses, as text, or nothing."""
    missed = []
    for path in ("i", "q"):
        error = figures[f"bb_cm_{path}"] - figures["vcm"]
        if not abs(error) <= COMMON_MODE_LIMIT:
            missed.append(f"the {path.upper()} outputs' common mode sits {error * 1e3:+.0f} mV "
                          f"from VCM ({figures['vcm']:.3f} V), beyond "
                          f"{COMMON_MODE_LIMIT * 1e3:.0f} mV")
    if not figures["vg"] < VDD:
        missed.append(f"VG is {figures['vg']:.3f} V, not below VDD ({VDD} V)")
    return missed


def read_run(text):
    """Timing and operating figures of one ngspice log; a failed, unparsed or unbiased run
    stops."""
    failures = [line.strip() for line in text.splitlines() if FAILURES.search(line)]
    if failures:
        raise StandinError(f"ngspice failed: {failures[0][:200]}")
    figures = {}
    for key, label in RUSAGE.items():
        pattern = rf"^{re.escape(label)}\s*(?:\(seconds\))?\s*=\s*(\S+)"
        figures[key] = logged_number(text, pattern, label)
    for key in LEVELS:
        figures[key] = logged_number(text, rf"^{key} = (\S+)$", key)
    if figures["timepoints"] < 1:
        raise StandinError("ngspice ran no transient time point")
    missed = bias_misses(figures)
    if missed:
        raise StandinError(f"the stand-in does not bias at tt: {'; '.join(missed)}")
    return figures


def run_deck(deck, folder, minutes=RUN_MINUTES):
    """Run one deck on one thread; return the log's figures with wall and CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    path = folder / "standin.sp"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise RunTimeout(f"ngspice ran past {minutes:g} minutes on {path}") from None
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "standin.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise StandinError(f"ngspice exited with {done.returncode}; see {folder / 'standin.out'}")
    figures = read_run(done.stdout + done.stderr)
    figures["wall_s"] = wall
    figures["cpu_s"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return figures


def time_form(design, form, folder, stop=None, minutes=RUN_MINUTES):
    stop = stop or FORMS[form]["stop"]
    deck, counts = conv_deck(design, form, stop)
    print(f"standin: {form} form, {stop * 1e6:g} us, {FORMS[form]['solver']} solver", flush=True)
    figures = run_deck(deck, Path(folder) / form, minutes)
    figures["stop_us"] = stop * 1e6
    figures["lo_mhz"] = FORMS[form]["lo_hz"] / 1e6
    figures["max_step_ps"] = FORMS[form]["step"] * 1e12
    figures["solver"] = FORMS[form]["solver"]
    print(f"standin: {form} took {figures['wall_s']:.1f} s wall, {figures['cpu_s']:.1f} s CPU, "
          f"{figures['timepoints']:.0f} time points", flush=True)
    return figures, counts


def ngspice_version():
    done = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
    found = re.search(r"ngspice-(\S+)", done.stdout)
    return found[1] if found else "unknown"


def source_state():
    """The commit that the stand-in's sources are at, and whether they differ from it."""
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)

    head = git("rev-parse", "--short", "HEAD")
    if head.returncode != 0:
        raise StandinError(f"git cannot name the commit: {head.stderr.strip()}")
    changed = git("status", "--porcelain", "--", *SOURCE_PATHS)
    return head.stdout.strip(), not changed.stdout.strip()


def budget_counts(design, counts):
    """Fingers and res_xhigh_po units that the device budget counts, which the stand-in must
    hold beside its VCM reference stack."""
    try:
        total = fingers.count(dataclasses.replace(design, bias=design.standin_bias))["total"]
    except fingers.BudgetError as error:
        raise StandinError(f"the device budget cannot count the sizes: {error}") from None
    held = (counts["mosfet"] - counts["reference_stack"], counts["res_xhigh_po"])
    if held != tuple(total):
        raise StandinError(f"the stand-in holds {held[0]} fingers and {held[1]} res_xhigh_po "
                           f"units beside its VCM reference stack, the device budget counts "
                           f"{total.fingers} and {total.units}")
    return total


def rate(run, setup):
    """Core-seconds per simulated microsecond beyond the fixed set-up of a run."""
    span = run["stop_us"] - setup["stop_us"]
    if span <= 0:
        raise StandinError("a timed run must be longer than the set-up run")
    return max(run["cpu_s"] - setup["cpu_s"], 0.0) / span


def measure(folder, command):
    """Time every form and return the record that standin_cost.json keeps."""
    design, source = sized_design()
    commit, clean = source_state()
    print(f"standin: sizes from {source} at commit {commit}"
          f"{'' if clean else ' with uncommitted changes'}", flush=True)
    _, counts = block_netlist(design)
    total = budget_counts(design, counts)
    print(f"standin: {counts['mosfet']} fingers, {counts['res_xhigh_po']} res_xhigh_po units, "
          f"{counts['cap_mim_m3_1']} MiM units", flush=True)
    runs = {}
    for form in TIMED:
        try:
            figures, counts = time_form(design, form, folder, minutes=LONG_RUN_MINUTES)
        except RunTimeout:
            if form in SETUP_OF.values():
                raise
            print(f"standin: {form} ran past {LONG_RUN_MINUTES} minutes, rerun at "
                  f"{SHORTENED_STOP * 1e6:g} us and scaled", flush=True)
            figures, counts = time_form(design, form, folder, SHORTENED_STOP)
            figures["shortened"] = True
        runs[form] = figures
    for form, setup in SETUP_OF.items():
        run = runs[form]
        run["core_s_per_us"] = run["cpu_s"] / run["stop_us"]
        run["marginal_core_s_per_us"] = rate(run, runs[setup])
        run["points_per_ns"] = run["timepoints"] / (run["stop_us"] * 1e3)
    return {
        "design": source,
        "i_total_tt_ua": design.i_total_tt * 1e6,
        "command": command,
        "commit": commit,
        "clean": clean,
        "date": datetime.date.today().isoformat(),
        "ngspice": ngspice_version(),
        "corner": "tt",
        "threads": 1,
        "cores": os.cpu_count(),
        "load_average": round(os.getloadavg()[0], 2),
        "block": counts,
        "fingers": total.fingers,
        "resistor_units": total.units,
        "runs": runs,
    }


# CI budget

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
CONV_US = 2.5
SHORT_CONV_US = 2.0
IIP3_US = 4.2
STARTUP_US = 5.5
REFERENCE_US = 2.0
TRANSIENT_CORE_MIN = 66
CI_MINUTES = 60
CI_CORES = 2
DOC_WIDTH = 99

# minutes on 2 cores that the architecture allows for the parts without a LO-running transient
ALLOWANCES = [
    ("build and pytest", 3),
    ("primitives (signoff/primitives.toml)", 4),
    ("DRC, LVS and extraction of the block", 6),
    ("static benches and 40 mismatch samples", 4),
    ("faults", 5),
]
DEVICE_KINDS = [
    ("nfet_01v8_lvt", "nfet_01v8_lvt fingers"),
    ("pfet_01v8_lvt", "pfet_01v8_lvt fingers"),
    ("nfet_03v3_nvt", "nfet_03v3_nvt fingers"),
    ("res_xhigh_po", "res_xhigh_po units"),
    ("cap_mim_m3_1", "cap_mim_m3_1 units"),
    ("ideal_sources", "ideal current sinks (IBIAS)"),
    ("wiring_capacitors", "wiring capacitors"),
]


def transient_rows():
    """Each LO-running bench of the CI run: its name, form, corners and simulated length."""
    return [
        {"key": "conv", "name": "conv (gain, iq_mismatch, iq_phase)", "form": "conv",
         "corners": list(CORNERS), "us": CONV_US},
        {"key": "conv_tempco", "name": "conv_tempco (gain_tempco)", "form": "conv",
         "corners": ["ss_hot"], "us": CONV_US},
        {"key": "iip3", "name": "iip3", "form": "conv", "corners": ["tt"], "us": IIP3_US},
        {"key": "startup", "name": "startup, short form and reference (startup, startup_short)",
         "form": "short", "corners": list(CORNERS), "us": STARTUP_US + REFERENCE_US,
         "runs_per_corner": 2},
        {"key": "startup_tempco", "name": "startup_tempco, short form and reference",
         "form": "short", "corners": ["ss_cold", "ff_cold"], "us": STARTUP_US + REFERENCE_US,
         "runs_per_corner": 2},
    ]


def runs_of(row):
    return len(row["corners"]) * row.get("runs_per_corner", 1)


def setup_core_s(cost, row):
    return runs_of(row) * cost["runs"]["setup"]["cpu_s"]


def length_core_s(cost, row):
    return len(row["corners"]) * row["us"] * cost["runs"][row["form"]]["marginal_core_s_per_us"]


def row_core_min(cost, row):
    """Core-minutes of a bench: one set-up for each run, and its length at the form's rate."""
    return (setup_core_s(cost, row) + length_core_s(cost, row)) / 60


def budget(cost, rows=None):
    """Core-minutes of the LO-running transients against their limit, and of the whole CI run
    on 2 cores."""
    for form in ("setup", "conv", "short"):
        if form not in cost.get("runs", {}):
            raise StandinError(f"cost record lacks the {form} run")
    rows = transient_rows() if rows is None else rows
    rows = [dict(row, core_min=row_core_min(cost, row)) for row in rows]
    transient = sum(row["core_min"] for row in rows)
    others = [{"name": name, "core_min": minutes * CI_CORES, "wall_min": minutes}
              for name, minutes in ALLOWANCES]
    wall = transient / CI_CORES + sum(row["wall_min"] for row in others)
    return {"transient": rows, "transient_core_min": transient,
            "transient_margin": TRANSIENT_CORE_MIN - transient, "others": others,
            "wall_min": wall, "margin_min": CI_MINUTES - wall}


def conv_length(us):
    def cut(rows):
        return [dict(row, us=us) if row["key"] in ("conv", "conv_tempco") else row
                for row in rows]
    return cut


def cuts(cost):
    """The cuts of the architecture in order while the transients stay over their limit: each
    with the core-minutes after it and those above it."""
    found = []
    rows = transient_rows()
    total = budget(cost, rows)["transient_core_min"]
    if total <= TRANSIENT_CORE_MIN:
        return found

    # a conv record of 2.0 us
    rows = conv_length(SHORT_CONV_US)(rows)
    total = budget(cost, rows)["transient_core_min"]
    found.append({"name": f"conv records of {SHORT_CONV_US:.1f} us, fitted from 0.8 us",
                  "core_min": total})
    if total <= TRANSIENT_CORE_MIN:
        return found

    # Fewer fingers lower both forms' cost per time point alike; the factor is what the rates
    # must fall to, because a rate at another finger count must be measured, not fitted.
    setups = sum(setup_core_s(cost, row) for row in rows)
    lengths = sum(length_core_s(cost, row) for row in rows)
    factor = (TRANSIENT_CORE_MIN * 60 - setups) / lengths
    found.append({"name": "fewer fingers", "core_min": TRANSIENT_CORE_MIN, "factor": factor,
                  "conv_rate": factor * cost["runs"]["conv"]["marginal_core_s_per_us"]})
    return found


def fmt(value, digits=1):
    return f"{value:.{digits}f}"


def offset(volts):
    return f"{fmt(abs(volts) * 1e3, 0)} mV {'below' if volts < 0 else 'above'}"


def run_name(cost):
    state = "" if cost["clean"] else " with uncommitted changes to the stand-in's sources"
    return f"`{cost['command']}` at commit {cost['commit']}{state} on {cost['date']}"


def block_lines(record):
    """The block's own measured cost, from src/surfbaseband/sizing/data/block_cost.json."""
    rates = block_cost.rates(record)
    total = block_cost.ci_core_minutes(record)
    lines = [
        "## The block's measured cost",
        "",
        f"Measured on the schematic of iq_mixer_tia itself in {record['run']}: each corner's run "
        "of each LO-running bench, its transient time read from ngspice's rusage. The rate is "
        "the mean over the corners. `make cost` reruns the benches with `signoff sim` and "
        "rewrites the record, src/surfbaseband/sizing/data/block_cost.json.",
        "",
        "| bench | corners measured | mean core-s per run | core-s per simulated us | "
        "corners in CI | core-min in CI |",
        "|---|---|---|---|---|---|",
    ]
    for bench, by_corner in record["runs"].items():
        mean = sum(by_corner.values()) / len(by_corner)
        lines.append(f"| {bench} | {len(by_corner)} | {fmt(mean)} | {fmt(rates[bench])} | "
                     f"{block_cost.CI_CORNERS[bench]} | "
                     f"{fmt(block_cost.CI_CORNERS[bench] * mean / 60)} |")
    lines += [
        f"| total | | | | | {fmt(total)} |",
        "",
        f"The LO-running benches take {fmt(total)} core-minutes against {TRANSIENT_CORE_MIN}, "
        f"{fmt(total / CI_CORES)} minutes on 2 cores"
        + (", so no cut is needed." if total <= TRANSIENT_CORE_MIN else
           ", over the limit, so the cuts above are to be tried in order."),
    ]
    attempts = record.get("convergence", [])
    if attempts:
        lines += ["", "### Convergence run", "",
                  "conv at tt at the bench's largest step beside the same run at 10 ps, each attempt "
                  f"held to {block_cost.CONVERGENCE_DB} dB and {block_cost.CONVERGENCE_DEG} "
                  "degrees.", "",
                  "| steps (ps) | gain I (dB) | gain Q (dB) | Q lead (deg) | gain difference (dB) | "
                  "phase difference (deg) | result | run |",
                  "|---|---|---|---|---|---|---|---|"]
        for attempt in attempts:
            coarse, fine = attempt["figures"]["coarse"], attempt["figures"]["fine"]
            steps = " and ".join(f"{step:g}" for step in attempt["steps_ps"])
            lines.append(
                f"| {steps} | {coarse['gain_i_db']:.4f} and {fine['gain_i_db']:.4f} | "
                f"{coarse['gain_q_db']:.4f} and {fine['gain_q_db']:.4f} | "
                f"{coarse['q_lead_deg']:.3f} and {fine['q_lead_deg']:.3f} | "
                f"{attempt['gain_db']:.4f} | {attempt['phase_deg']:.3f} | "
                f"{'holds' if attempt['agree'] else 'does not hold'} | {attempt['run']} |")
        last = attempts[-1]
        lines += ["", f"The bench runs at the {last['steps_ps'][0]:g} ps step of the last attempt, "
                      + ("which holds." if last["agree"] else "which does not hold.")]
    return lines + [""]


def budget_text(cost):
    """doc/budget.md from the recorded timing."""
    plan = budget(cost)
    runs = cost["runs"]
    conv, short, setup = runs["conv"], runs["short"], runs["setup"]
    sparse = runs["conv_sparse"]
    block = cost["block"]
    transient = plan["transient_core_min"]
    margin = plan["transient_margin"]
    verdict = (f"fit with {fmt(margin)} core-minutes to spare" if margin >= 0
               else f"exceed it by {fmt(-margin)} core-minutes")
    change = sparse["marginal_core_s_per_us"] / conv["marginal_core_s_per_us"] - 1
    lines = [
        "# CI budget",
        "",
        f"The LO-running transients of the CI run must fit {TRANSIENT_CORE_MIN} core-minutes, "
        f"which is {TRANSIENT_CORE_MIN // CI_CORES} minutes on the 2 cores of the CI machine. "
        "Their cost is measured on a transistor-level stand-in of the block. At the measured "
        f"rate they take {fmt(transient)} core-minutes ({fmt(transient / CI_CORES)} minutes on "
        f"2 cores), so they {verdict}.",
        "",
        f"Every measured figure here comes from one timing run, {run_name(cost)}, whose runs took "
        f"{fmt(sum(run['wall_s'] for run in runs.values()) / 60)} minutes on one core. This "
        "file is generated from its record, src/surfbaseband/sizing/data/standin_cost.json, by "
        "`python3 -m surfbaseband.sizing.standin budget`. You rerun both with `make standin`.",
        "",
        "## Stand-in",
        "",
        "The stand-in is built from the sizes of surfbaseband.sizing.design.size(). The "
        "amplifier and the feedback network of each path are written by the block's own "
        "generators (surfbaseband.block.ota and surfbaseband.block.network) and placed flat, so "
        "the stand-in's amplifiers are the block's. The switch quads with their dummies, R_b, "
        "the trim switches and their inverters, and the bias with its VG and VCM buffers are the "
        "stand-in's own. Every MOSFET finger is a device of its own, as Magic extraction will "
        "give it, and every matched row of the amplifier has a single-finger dummy at each end.",
        "",
        "| device | count |",
        "|---|---|",
    ]
    for key, label in DEVICE_KINDS:
        lines.append(f"| {label} | {block.get(key, 0)} |")
    lines += [
        f"| MOSFET fingers in all | {block['mosfet']} |",
        "",
        f"The device budget counts {cost['fingers']} of these fingers and "
        f"{cost['resistor_units']} res_xhigh_po units (surfbaseband.sizing.fingers). The "
        f"remaining {block['reference_stack']} fingers are the diode stack that stands in for "
        "the VCM reference, which the sizing does not give yet.",
        "",
        "The bias that the stand-in keeps has no branch for the amplifiers' unit current, so "
        "each amplifier's IBIAS is drawn by an ideal sink of 10 uA. VCM and VG come from the "
        "bias's own buffers. The stand-in is a timing model only and is never signed off.",
        "",
        "Each finger carries its share of the drain and source areas that the extraction gives "
        "its unit. The wiring is estimated as one grounded capacitor on each of the "
        f"{block['nets']} signal nets, from the extraction of the primitives: 2 fF for each "
        "MOSFET unit's terminal, 1 fF for each resistor head and 0.4 fF for each MiM unit, and "
        "5 fF more on every net that runs between primitives. Coupling between nets is left "
        "out.",
        "",
        "## Timing",
        "",
        f"Every run uses one ngspice {cost['ngspice']} thread at tt and 27 C, with the stimulus "
        "of the conv testbench. Each LO pin is driven through 2 pF by the smooth LO, VDD/2 (1 + "
        "tanh(7.65 sin(2 pi f (t - t0)))), the RF tone is 915.2 MHz of 1 mV EMF through 2 x 50 "
        "ohm and 10 pF on each pin, and each output carries 0.5 pF. The trim code is 3. The "
        "short form has the same stimulus with the LO at 91.5 MHz. The CPU time is that of the "
        "ngspice process.",
        "",
        "| run | LO | largest step | solver | simulated | time points | wall | CPU | "
        "core-s per us |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    names = {"setup": "set-up", "conv": "conv", "short": "start-up short form",
             "setup_sparse": "set-up", "conv_sparse": "conv"}
    for form in TIMED:
        run = runs[form]
        per_us = fmt(run["core_s_per_us"]) if form in SETUP_OF else ""
        solver = "KLU" if run["solver"] == "klu" else "Sparse"
        lines.append(f"| {names[form]} | {run['lo_mhz']:g} MHz | {run['max_step_ps']:g} ps | "
                     f"{solver} | {run['stop_us']:g} us | {run['timepoints']:.0f} | "
                     f"{fmt(run['wall_s'])} s | {fmt(run['cpu_s'])} s | {per_us} |")
    lines += [
        "",
        "The set-up run of 5 ns gives what every run pays once, for reading the kit's models and "
        f"finding the operating point ({fmt(setup['cpu_s'])} core-seconds). Beyond it the conv "
        f"form costs {fmt(conv['marginal_core_s_per_us'])} core-seconds per simulated "
        f"microsecond at {fmt(conv['points_per_ns'])} time points per nanosecond, and the short "
        f"form {fmt(short['marginal_core_s_per_us'])} at {fmt(short['points_per_ns'])}. "
        f"Without `.options klu` the conv form costs {fmt(sparse['marginal_core_s_per_us'])} "
        f"core-seconds per microsecond, {fmt(abs(change) * 100, 0)} % "
        f"{'more' if change >= 0 else 'less'} than with it, from one run of each on a shared "
        "machine. Each run below is costed as one set-up and its length at its form's rate "
        "with KLU.",
        "",
        f"At its operating point the stand-in drew {fmt(conv['idd'] * 1e6, 0)} uA, against "
        f"{fmt(cost['i_total_tt_ua'], 0)} uA in the sizes, with VCM at {fmt(conv['vcm'], 3)} V "
        f"and VG at {fmt(conv['vg'], 3)} V. The outputs' common mode sat "
        f"{offset(conv['bb_cm_i'] - conv['vcm'])} VCM in the I path and "
        f"{offset(conv['bb_cm_q'] - conv['vcm'])} it in the Q path. Every run stops where either "
        f"is more than {COMMON_MODE_LIMIT * 1e3:.0f} mV from VCM or VG is not below VDD. The "
        f"timing was recorded on a shared machine of {cost['cores']} cores under a load "
        f"average of {cost['load_average']}.",
    ]
    shortened = [name for name, run in runs.items() if run.get("shortened")]
    if shortened:
        lines += ["", f"The {', '.join(shortened)} run took more than 10 minutes at 0.5 us, so "
                  "it was shortened to 0.2 us and its rate taken from there."]
    lines += [
        "",
        "## LO-running transients",
        "",
        "Each `_tempco` row has a command bench of its own and adds runs at the corners it "
        f"names. Each start-up row runs the short form ({STARTUP_US:g} us) and its reference "
        f"({REFERENCE_US:g} us) at every corner it names.",
        "",
        "| bench | form | corners | runs | simulated | core-minutes |",
        "|---|---|---|---|---|---|",
    ]
    for row in plan["transient"]:
        simulated = len(row["corners"]) * row["us"]
        lines.append(f"| {row['name']} | {row['form']} | {', '.join(row['corners'])} | "
                     f"{runs_of(row)} | {simulated:g} us | {fmt(row['core_min'])} |")
    lines += [
        f"| total | | | | | {fmt(transient)} |",
    ]
    found = cuts(cost)
    if found:
        conv_cut, *rest = found
        lines += [
            "",
            "## Cuts",
            "",
            "The architecture tries two cuts in order while the transients are over their "
            "limit, and drops no corner of a locked row. The first is a conv record of "
            f"{SHORT_CONV_US:.1f} us fitted from 0.8 us, which needs the fit-against-DFT test to "
            "pass at that window first. It brings the transients to "
            f"{fmt(conv_cut['core_min'])} core-minutes.",
        ]
        if rest:
            fewer = rest[0]
            lines += [
                "",
                "The second is fewer fingers. For the transients to fit after the first cut, "
                "the cost of every time point must fall to "
                f"{fmt(fewer['factor'] * 100, 0)} % of the measured one, which puts the conv "
                f"form at {fmt(fewer['conv_rate'])} core-seconds per microsecond or less. The "
                "rate at a lower finger count must be measured on a stand-in at that count.",
            ]
        else:
            lines += ["", "The first cut is enough."]
    lines += [
        "",
        "## Whole CI run",
        "",
        f"The CI run must end within {CI_MINUTES} minutes on 2 cores. The transients spread over "
        "both cores, because signoff runs the corners of a bench side by side. The other parts "
        "keep the allowances of the architecture.",
        "",
        "| part | minutes on 2 cores |",
        "|---|---|",
        f"| LO-running transients | {fmt(transient / CI_CORES)} |",
    ]
    for row in plan["others"]:
        lines.append(f"| {row['name']} | {fmt(row['wall_min'])} |")
    lines += [
        f"| total | {fmt(plan['wall_min'])} |",
        "",
        f"At the measured rate the CI run takes {fmt(plan['wall_min'])} minutes on 2 cores, "
        + (f"{fmt(plan['margin_min'])} minutes inside the hour." if plan["margin_min"] >= 0
           else f"{fmt(-plan['margin_min'])} minutes over the hour."),
        "",
        "## Limits of this estimate",
        "",
        "The extracted block adds the real wiring and the coupling between nets to what the "
        "stand-in holds, and its bias block will replace the ideal IBIAS sinks and the diode "
        "stack by devices of its own. Its cost per microsecond will therefore lie somewhat above "
        "the stand-in's. The CPU time of a run on a shared machine also grows with the load "
        "beside it. The closing note of each issue records the CI time, which replaces this "
        "estimate once the block is extracted.",
        "",
    ]
    lines += block_lines(block_cost.load())
    return "\n".join(line if line.startswith(("|", "#"))
                     else textwrap.fill(line, DOC_WIDTH, break_on_hyphens=False) for line in lines)


def load_cost(path=COST_FILE):
    try:
        cost = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise StandinError(f"no timing at {path}; run `python3 -m surfbaseband.sizing.standin "
                           "time` first") from None
    except json.JSONDecodeError as error:
        raise StandinError(f"timing at {path} is garbled: {error}") from None
    if not isinstance(cost, dict):
        raise StandinError(f"timing at {path} is garbled: not an object")
    for form in TIMED:
        run = cost.get("runs", {}).get(form)
        if not isinstance(run, dict):
            raise StandinError(f"timing at {path} lacks the {form} run")
        for key in ("cpu_s", "wall_s", "stop_us", "timepoints", "lo_mhz", "max_step_ps"):
            if not number(run.get(key)):
                raise StandinError(f"timing at {path}: {form} run lacks {key}")
    for form in SETUP_OF:
        for key in ("marginal_core_s_per_us", "core_s_per_us", "points_per_ns"):
            if not number(cost["runs"][form].get(key)):
                raise StandinError(f"timing at {path}: {form} run lacks {key}")
    for key in LEVELS:
        if not number(cost["runs"]["conv"].get(key)):
            raise StandinError(f"timing at {path}: conv run lacks {key}")
    for key in ("i_total_tt_ua", "fingers", "resistor_units"):
        if not number(cost.get(key)):
            raise StandinError(f"timing at {path} lacks {key}")
    for key in ("command", "commit", "date"):
        if not isinstance(cost.get(key), str) or not cost[key]:
            raise StandinError(f"timing at {path} lacks {key}")
    if not isinstance(cost.get("clean"), bool):
        raise StandinError(f"timing at {path} lacks clean")
    block = cost.get("block")
    if not isinstance(block, dict) or not all(whole(block.get(key)) for key in
                                              ("mosfet", "res_xhigh_po", "cap_mim_m3_1", "nets")):
        raise StandinError(f"timing at {path} lacks the device counts")
    return cost


def write_budget(path=BUDGET_FILE, cost_path=COST_FILE):
    text = budget_text(load_cost(cost_path))
    Path(path).write_text(text)
    print(f"standin: wrote {path}", flush=True)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="transistor-level stand-in of iq_mixer_tia")
    commands = parser.add_subparsers(dest="command", required=True)
    netlist = commands.add_parser("netlist", help="write the stand-in decks")
    netlist.add_argument("--out", default="build/standin")
    operating = commands.add_parser("op", help="check that the stand-in biases at tt")
    operating.add_argument("--out", default="build/standin")
    timing = commands.add_parser("time", help="time the stand-in and record the cost")
    timing.add_argument("--out", default="build/standin")
    timing.add_argument("--record", default=str(COST_FILE))
    report = commands.add_parser("budget", help="write doc/budget.md from the recorded cost")
    report.add_argument("--record", default=str(COST_FILE))
    report.add_argument("--doc", default=str(BUDGET_FILE))
    args = parser.parse_args(argv)
    try:
        if args.command == "netlist":
            design, source = sized_design()
            print(f"standin: sizes from {source}", flush=True)
            for form in FORMS:
                deck, counts = conv_deck(design, form)
                folder = Path(args.out, form)
                folder.mkdir(parents=True, exist_ok=True)
                (folder / "standin.sp").write_text(deck)
                print(f"standin: wrote {folder / 'standin.sp'}", flush=True)
            print(f"standin: {counts}", flush=True)
        elif args.command == "op":
            design, source = sized_design()
            print(f"standin: sizes from {source}", flush=True)
            figures, _ = time_form(design, "setup", Path(args.out, "op"))
            print("standin: biased, " + ", ".join(f"{key} = {figures[key]:.4g}"
                                                  for key in LEVELS), flush=True)
        elif args.command == "time":
            record = measure(args.out, "python3 -m surfbaseband.sizing.standin time")
            Path(args.record).parent.mkdir(parents=True, exist_ok=True)
            Path(args.record).write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
            print(f"standin: wrote {args.record}", flush=True)
        else:
            write_budget(args.doc, args.record)
    except (StandinError, tech.TechError) as error:
        print(f"standin: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
