# Transistor-level stand-in and simulation budget

import argparse
import datetime
import importlib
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
from dataclasses import dataclass, field
from pathlib import Path

from surfbaseband.sizing.fingers import INVERTER_N, INVERTER_P, TRIM_HOLD, TRIM_SWITCH
from surfbaseband.tech import sky130 as tech

DATA = Path(__file__).parent / "data"
COST_FILE = DATA / "standin_cost.json"
ROOT = Path(__file__).resolve().parents[3]
BUDGET_FILE = ROOT / "doc" / "budget.md"

FIELDS = (
    "switch_w", "switch_l", "switch_nf",
    "r_in_w", "r_in_l", "r_in_units",
    "rf_w", "rf_l", "rf_units",
    "cf_unit_w", "cf_fixed_units", "cf_trim_units", "cm_f", "cin_extra_f",
    "rb_w", "rb_l", "rb_units",
    "vcm", "vg", "ota", "bias", "i_total_tt",
)

PORTS = ["VDD", "VSS", "EN", "RFP", "RFN", "LOIP", "LOIN", "LOQP", "LOQN",
         "TRIM0", "TRIM1", "TRIM2", "BBIP", "BBIN", "BBQP", "BBQN"]
SUPPLIES = {"VDD", "VSS"}

# device roles of each topology that the stand-in knows how to wire
OTA_ROLES = {
    "two_stage_miller": (
        "tail", "in_p", "in_n", "load_p", "load_n", "out_p", "out_n", "src_p", "src_n",
        "cc_p", "cc_n", "cm_tail_p", "cm_tail_n", "cm_sense_p", "cm_sense_n", "cm_ref_p",
        "cm_ref_n", "cm_diode_sense", "cm_diode_ref",
    ),
}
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

# VCM reference, which the sizing does not give yet
VCM_STACK = {"w": 0.42, "l": 2.0, "nf": 1}

# MiM card at tt: C = ca (w + dw) (l + dw)
MIM_CA = 2.00e-15  # F per um2
MIM_DW = 0.15  # um

# diffusion beyond the gate, as extracted from switch_quad_w10
DIFFUSION_END = 0.285
DIFFUSION_INNER = 0.28

# wiring estimate from the primitives' extraction
WIRE_PER_MOS_TERMINAL = 2.0e-15  # switch_quad_w10, 4.8 to 9.9 fF on nets of four unit terminals
WIRE_PER_RESISTOR_HEAD = 1.0e-15  # res_array_4x8, 65 fF over 64 heads
WIRE_PER_MIM_PLATE = 0.4e-15  # MiM units, 0.20 to 0.55 fF each
WIRE_PER_ROUTE = 5.0e-15  # a block-level route of about 50 um between primitives

# testbench stimulus
LO_HZ = 915e6
SHORT_LO_HZ = 91.5e6
LO_EDGE = 50e-12
LO_COUPLING = 2e-12
RF_HZ = 915.2e6
RF_EMF = 1e-3
RF_SOURCE = 50.0
RF_COUPLING = 10e-12
OUTPUT_LOAD = 0.5e-12
VDD = 1.2
TRIM_CODE = 3

# timing runs
FORMS = {
    "conv": {"lo_hz": LO_HZ, "step": 40e-12, "stop": 0.5e-6},
    "short": {"lo_hz": SHORT_LO_HZ, "step": 400e-12, "stop": 0.5e-6},
    "setup": {"lo_hz": LO_HZ, "step": 40e-12, "stop": 5e-9},
}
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

# where the sizes come from
PLACEHOLDER = "plan placeholder"
SIZED = "surfbaseband.sizing.design.size()"


class StandinError(ValueError):
    pass


class RunTimeout(StandinError):
    pass


def unit(kind, w, l, nf=1, count=1):
    return {"kind": kind, "w": w, "l": l, "nf": nf, "count": count}


@dataclass(frozen=True)
class PlanPlaceholder:
    """Sizes from the plan's figures, to be replaced by surfbaseband.sizing.design.size().

    R_in and Rf are the resistors that the primitive library draws (9.93 and 400 kohm), because
    the plan's 5 kohm R_in against Rf of 400 kohm would put Rf/R_in far above 35 to 45.
    """
    switch_w: float = 10.0
    switch_l: float = 0.15
    switch_nf: int = 2
    r_in_w: float = 5.73
    r_in_l: float = 14.0
    r_in_units: int = 2
    rf_w: float = 0.69
    rf_l: float = 15.85
    rf_units: int = 8
    cf_unit_w: float = 2.6
    cf_fixed_units: int = 20
    cf_trim_units: tuple = (2, 4, 8)
    cm_f: float = 200e-15
    cin_extra_f: float = 150e-15
    rb_w: float = 0.69
    rb_l: float = 12.7
    rb_units: int = 1
    vcm: float = 0.25
    vg: float = 0.85
    ota: dict = field(default_factory=lambda: {
        "topology": "two_stage_miller",
        "tail": unit("pfet_01v8_lvt", 8.0, 1.0, 2, 4),
        "in_p": unit("pfet_01v8_lvt", 25.0, 1.0, 5, 4),
        "in_n": unit("pfet_01v8_lvt", 25.0, 1.0, 5, 4),
        "load_p": unit("nfet_01v8_lvt", 2.0, 1.0, 1, 4),
        "load_n": unit("nfet_01v8_lvt", 2.0, 1.0, 1, 4),
        "out_p": unit("nfet_01v8_lvt", 10.0, 0.15, 4, 6),
        "out_n": unit("nfet_01v8_lvt", 10.0, 0.15, 4, 6),
        "src_p": unit("pfet_01v8_lvt", 8.0, 1.0, 2, 5),
        "src_n": unit("pfet_01v8_lvt", 8.0, 1.0, 2, 5),
        "cc_p": unit("cap_mim_m3_1", 2.6, 2.6, 1, 18),
        "cc_n": unit("cap_mim_m3_1", 2.6, 2.6, 1, 18),
        "cm_tail_p": unit("pfet_01v8_lvt", 4.0, 1.0, 1, 1),
        "cm_tail_n": unit("pfet_01v8_lvt", 4.0, 1.0, 1, 1),
        "cm_sense_p": unit("pfet_01v8_lvt", 4.0, 0.5, 1, 1),
        "cm_sense_n": unit("pfet_01v8_lvt", 4.0, 0.5, 1, 1),
        "cm_ref_p": unit("pfet_01v8_lvt", 4.0, 0.5, 1, 1),
        "cm_ref_n": unit("pfet_01v8_lvt", 4.0, 0.5, 1, 1),
        "cm_diode_sense": unit("nfet_01v8_lvt", 2.0, 1.0, 1, 1),
        "cm_diode_ref": unit("nfet_01v8_lvt", 2.0, 1.0, 1, 1),
    })
    bias: dict = field(default_factory=lambda: {
        "topology": "constant_gm",
        "ref_pmos_diode": unit("pfet_01v8_lvt", 8.0, 1.0, 2, 1),
        "ref_pmos_mirror": unit("pfet_01v8_lvt", 8.0, 1.0, 2, 1),
        "ref_nmos_diode": unit("nfet_01v8_lvt", 4.0, 1.0, 1, 1),
        "ref_nmos_degenerated": unit("nfet_01v8_lvt", 4.0, 1.0, 1, 4),
        "ref_resistor": unit("res_xhigh_po", 2.85, 9.5, 1, 1),
        "start_native": unit("nfet_03v3_nvt", 1.0, 0.5, 1, 1),
        "start_enable": unit("nfet_01v8_lvt", 1.0, 0.15, 1, 1),
        "nmos_line_source": unit("pfet_01v8_lvt", 8.0, 1.0, 2, 1),
        "nmos_line_diode": unit("nfet_01v8_lvt", 4.0, 1.0, 1, 1),
        "vg_replica_source": unit("pfet_01v8_lvt", 1.6, 1.0, 1, 1),
        "vg_replica": unit("nfet_01v8_lvt", 2.0, 0.15, 1, 1),
        "vg_in": unit("nfet_01v8_lvt", 4.0, 0.5, 1, 1),
        "vg_load": unit("pfet_01v8_lvt", 4.0, 1.0, 1, 1),
        "vg_tail": unit("nfet_01v8_lvt", 4.0, 1.0, 1, 1),
        "vcm_in": unit("pfet_01v8_lvt", 8.0, 1.0, 2, 2),
        "vcm_load": unit("nfet_01v8_lvt", 4.0, 1.0, 1, 2),
        "vcm_tail": unit("pfet_01v8_lvt", 8.0, 1.0, 2, 2),
    })
    i_total_tt: float = 390e-6


def sized_design():
    """The sizing's Design where surfbaseband.sizing.design exists, else the plan's placeholder."""
    try:
        module = importlib.import_module("surfbaseband.sizing.design")
    except ModuleNotFoundError as error:
        if error.name != "surfbaseband.sizing.design":
            raise
        return PlanPlaceholder(), PLACEHOLDER
    return module.size(), SIZED


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def checked(design):
    """Every field the stand-in reads, stopping on one that is missing or out of form."""
    missing = [name for name in FIELDS if not hasattr(design, name)]
    if missing:
        raise StandinError(f"design lacks {', '.join(missing)}")
    for name in ("switch_nf", "r_in_units", "rf_units", "cf_fixed_units", "rb_units"):
        if not whole(getattr(design, name)) or getattr(design, name) < 1:
            raise StandinError(f"design.{name} must be a whole number of at least 1, "
                               f"got {getattr(design, name)!r}")
    for name in ("switch_w", "switch_l", "r_in_w", "r_in_l", "rf_w", "rf_l", "cf_unit_w", "rb_w",
                 "rb_l", "vcm", "vg", "i_total_tt"):
        if not number(getattr(design, name)) or getattr(design, name) <= 0:
            raise StandinError(f"design.{name} must be a positive number, got "
                               f"{getattr(design, name)!r}")
    for name in ("cm_f", "cin_extra_f"):
        if not number(getattr(design, name)) or getattr(design, name) < 0:
            raise StandinError(f"design.{name} must be a capacitance of at least 0 F, got "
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
    return devices


def mim_unit_f(w):
    return MIM_CA * (w + MIM_DW) ** 2


def mim_count(capacitance, w):
    """Units of side w nearest a capacitance, and none for none."""
    return round(capacitance / mim_unit_f(w)) if capacitance > 0 else 0


def diffusion(w, nf):
    """Drain and source areas and perimeters of one unit, strips alternating S D S ..."""
    finger = w / nf
    drain = [0.0, 0.0]
    source = [0.0, 0.0]
    for strip in range(nf + 1):
        length = DIFFUSION_END if strip in (0, nf) else DIFFUSION_INNER
        side = source if strip % 2 == 0 else drain
        side[0] += finger * length
        side[1] += 2 * (finger + length)
    return drain, source


class Netlist:
    """Device units of the block, each its own instance, with the nets they touch."""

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
        model, least_w, least_l = tech.model(kind)
        if w / nf < least_w - 1e-9 or l < least_l - 1e-9:
            raise StandinError(f"{name}: {kind} has no model at w={w:g} l={l:g} nf={nf}")
        (ad, pd), (as_, ps) = diffusion(w, nf)
        self.add(name, f"X{name} {drain} {gate} {source} {body} {model} w={w:g} l={l:g} nf={nf} "
                 f"ad={ad:.4g} as={as_:.4g} pd={pd:.4g} ps={ps:.4g}", group,
                 (drain, gate, source))
        for net in (drain, gate, source):
            self.wire[net] += WIRE_PER_MOS_TERMINAL
        self.counts["mosfet"] += 1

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


def ota(netlist, devices, path, inp, inn, outp, outn):
    """Two stages with Miller compensation and a differential-difference CMFB."""
    stem = f"ota{path}"
    group = f"ota_{path}"
    node = {name: f"{stem}_{name}" for name in ("tail", "dp", "dn", "cmtp", "cmtn", "cms", "cmr")}
    wiring = {
        "tail": ("VDD", "PB", node["tail"], "VDD"),
        "in_p": (node["dp"], inp, node["tail"], node["tail"]),
        "in_n": (node["dn"], inn, node["tail"], node["tail"]),
        "load_p": (node["dp"], node["cms"], "VSS", "VSS"),
        "load_n": (node["dn"], node["cms"], "VSS", "VSS"),
        "out_p": (outp, node["dp"], "VSS", "VSS"),
        "out_n": (outn, node["dn"], "VSS", "VSS"),
        "src_p": (outp, "PB", "VDD", "VDD"),
        "src_n": (outn, "PB", "VDD", "VDD"),
        "cc_p": (node["dp"], outp),
        "cc_n": (node["dn"], outn),
        "cm_tail_p": (node["cmtp"], "PB", "VDD", "VDD"),
        "cm_tail_n": (node["cmtn"], "PB", "VDD", "VDD"),
        "cm_sense_p": (node["cms"], outp, node["cmtp"], node["cmtp"]),
        "cm_ref_p": (node["cmr"], "VCM", node["cmtp"], node["cmtp"]),
        "cm_sense_n": (node["cms"], outn, node["cmtn"], node["cmtn"]),
        "cm_ref_n": (node["cmr"], "VCM", node["cmtn"], node["cmtn"]),
        "cm_diode_sense": (node["cms"], node["cms"], "VSS", "VSS"),
        "cm_diode_ref": (node["cmr"], node["cmr"], "VSS", "VSS"),
    }
    for role in OTA_ROLES["two_stage_miller"]:
        netlist.placed(role, devices[role], wiring[role], stem, group)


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

    # VCM reference, VDD over n equal diodes with their wells on their sources
    stack = max(2, round(VDD / vcm))
    levels = ["VDD"] + [f"VCMSTACK{step}" for step in range(1, stack - 1)] + ["VCMREF", "VSS"]
    for step in range(stack):
        netlist.mos(f"bias_vcm_stack_u{step}", "pfet_01v8_lvt", levels[step + 1], levels[step + 1],
                    levels[step], levels[step], **VCM_STACK, group="bias")


def feedback(netlist, design, path, side, summing, output):
    """Rf of series units and Cf with its trim bank, from one output back to its input."""
    netlist.string(f"rf{path}{side}", design.rf_units, summing, output, design.rf_w, design.rf_l,
                   "rf_array")
    w = design.cf_unit_w
    for index in range(design.cf_fixed_units):
        netlist.mim(f"cf{path}{side}_u{index}", w, w, summing, output, "cf_array")
    for bit, units in enumerate(design.cf_trim_units):
        plate = f"t{bit}{path}{side}"
        for index in range(units):
            netlist.mim(f"cf{path}{side}_t{bit}u{index}", w, w, summing, plate, "cf_array")
        netlist.mos(f"trim{path}{side}_s{bit}", "nfet_01v8_lvt", plate, f"TRIM{bit}", output, "VSS",
                    **TRIM_SWITCH, group="trim")
        netlist.mos(f"trim{path}{side}_h{bit}", "nfet_01v8_lvt", plate, f"TRIMB{bit}", "VCM",
                    "VSS", **TRIM_HOLD, group="trim")


def amplifier(netlist, design, devices, path, mix_p, mix_n, out_p, out_n):
    """R_in, C_m and C_in, the OTA, and both feedback networks of one path."""
    inp, inn = f"SUM{path.upper()}P", f"SUM{path.upper()}N"
    netlist.string(f"rin{path}p", design.r_in_units, mix_p, inp, design.r_in_w, design.r_in_l,
                   "rin_array")
    netlist.string(f"rin{path}n", design.r_in_units, mix_n, inn, design.r_in_w, design.r_in_l,
                   "rin_array")
    w = design.cf_unit_w
    for index in range(mim_count(design.cm_f, w)):
        netlist.mim(f"cm{path}_u{index}", w, w, mix_p, mix_n, "cm_array")
    for summing in (inp, inn):
        for index in range(mim_count(design.cin_extra_f, w)):
            netlist.mim(f"cin{summing.lower()}_u{index}", w, w, summing, "VSS", "cin_array")
    ota(netlist, devices, path, inp, inn, out_p, out_n)
    feedback(netlist, design, path, "p", inn, out_p)
    feedback(netlist, design, path, "n", inp, out_n)


def block_netlist(design):
    """The stand-in block as one .subckt, and the counts of what it holds."""
    checked(design)
    ota_devices = devices_of(design.ota, "ota", OTA_ROLES)
    bias_devices = devices_of(design.bias, "bias", BIAS_ROLES)
    netlist = Netlist()

    # mixer, with R_b from every LO gate to VG
    switch_quad(netlist, design, "i", "LOIP", "LOIN", "MIXIP", "MIXIN")
    switch_quad(netlist, design, "q", "LOQP", "LOQN", "MIXQP", "MIXQN")
    for pin in ("LOIP", "LOIN", "LOQP", "LOQN"):
        netlist.string(f"rb{pin.lower()}", design.rb_units, pin, "VG", design.rb_w, design.rb_l,
                       "rb_array")

    # baseband amplifiers
    amplifier(netlist, design, ota_devices, "i", "MIXIP", "MIXIN", "BBIP", "BBIN")
    amplifier(netlist, design, ota_devices, "q", "MIXQP", "MIXQN", "BBQP", "BBQN")

    # trim inverters and bias
    for bit in range(3):
        netlist.mos(f"trim_inv{bit}n", "nfet_01v8_lvt", f"TRIMB{bit}", f"TRIM{bit}", "VSS", "VSS",
                    **INVERTER_N, group="trim")
        netlist.mos(f"trim_inv{bit}p", "pfet_01v8_lvt", f"TRIMB{bit}", f"TRIM{bit}", "VDD", "VDD",
                    **INVERTER_P, group="trim")
    bias(netlist, bias_devices, design.bias.get("topology"), design.switch_l, design.vcm)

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


def conv_deck(design, form, stop=None):
    """The conv stimulus around the stand-in, as a whole ngspice deck."""
    if form not in FORMS:
        raise StandinError(f"unknown form {form!r}; the forms are {', '.join(FORMS)}")
    settings = FORMS[form]
    block, counts = block_netlist(design)
    period = 1.0 / settings["lo_hz"]
    width = period / 2 - LO_EDGE
    stop = stop or settings["stop"]
    lo = {"loip": 0.0, "loqp": period / 4, "loin": period / 2, "loqn": 3 * period / 4}
    trim = [(TRIM_CODE >> bit) & 1 for bit in range(3)]
    lines = [
        f"iq_mixer_tia stand-in, {form} form, LO {settings['lo_hz'] / 1e6:g} MHz",
        f".lib {library()} tt",
        ".temp 27",
        f".param vdd={VDD}",
        "",
        block,
        "* supply, enable and trim code",
        "vvdd vdd 0 {vdd}",
        "ven en 0 {vdd}",
        *[f"vtrim{bit} trim{bit} 0 {'{vdd}' if level else 0}" for bit, level in enumerate(trim)],
        "",
        "* LO, I leading Q by 90 degrees, AC-coupled",
    ]
    for pin, delay in lo.items():
        lines.append(f"v{pin} {pin}_drive 0 pulse(0 {{vdd}} {delay:.6g} {LO_EDGE:g} {LO_EDGE:g} "
                     f"{width:.6g} {period:.6g})")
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
        "let bbcm = (v(bbip)[0] + v(bbin)[0] + v(bbqp)[0] + v(bbqn)[0]) / 4",
        "let last = length(time) - 1",
        "let bbend = (v(bbip)[last] + v(bbin)[last] + v(bbqp)[last] + v(bbqn)[last]) / 4",
        'echo "idd = $&idd"',
        'echo "vcm = $&vcm"',
        'echo "vg = $&vg"',
        'echo "bb_cm = $&bbcm"',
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


def read_run(text):
    """Timing and operating figures of one ngspice log; a failed or unparsed run stops."""
    failures = [line.strip() for line in text.splitlines() if FAILURES.search(line)]
    if failures:
        raise StandinError(f"ngspice failed: {failures[0][:200]}")
    figures = {}
    for key, label in RUSAGE.items():
        pattern = rf"^{re.escape(label)}\s*(?:\(seconds\))?\s*=\s*(\S+)"
        figures[key] = logged_number(text, pattern, label)
    for key in ("idd", "vcm", "vg", "bb_cm", "bb_cm_end"):
        figures[key] = logged_number(text, rf"^{key} = (\S+)$", key)
    if figures["timepoints"] < 1:
        raise StandinError("ngspice ran no transient time point")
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
    print(f"standin: {form} form, {stop * 1e6:g} us", flush=True)
    figures = run_deck(deck, Path(folder) / form, minutes)
    figures["stop_us"] = stop * 1e6
    figures["lo_mhz"] = FORMS[form]["lo_hz"] / 1e6
    figures["max_step_ps"] = FORMS[form]["step"] * 1e12
    print(f"standin: {form} took {figures['wall_s']:.1f} s wall, {figures['cpu_s']:.1f} s CPU, "
          f"{figures['timepoints']:.0f} time points", flush=True)
    return figures, counts


def ngspice_version():
    done = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
    found = re.search(r"ngspice-(\S+)", done.stdout)
    return found[1] if found else "unknown"


def rate(run, setup):
    """Core-seconds per simulated microsecond beyond the fixed set-up of a run."""
    span = run["stop_us"] - setup["stop_us"]
    if span <= 0:
        raise StandinError("a timed run must be longer than the set-up run")
    return max(run["cpu_s"] - setup["cpu_s"], 0.0) / span


def measure(folder, command):
    """Time the three forms and return the record that standin_cost.json keeps."""
    design, source = sized_design()
    print(f"standin: sizes from the {source}", flush=True)
    runs = {}
    counts = None
    for form in ("setup", "conv", "short"):
        try:
            figures, counts = time_form(design, form, folder, minutes=LONG_RUN_MINUTES)
        except RunTimeout:
            if form == "setup":
                raise
            print(f"standin: {form} ran past {LONG_RUN_MINUTES} minutes, rerun at "
                  f"{SHORTENED_STOP * 1e6:g} us and scaled", flush=True)
            figures, counts = time_form(design, form, folder, SHORTENED_STOP)
            figures["shortened"] = True
        runs[form] = figures
    for form in ("conv", "short"):
        runs[form]["core_s_per_us"] = runs[form]["cpu_s"] / runs[form]["stop_us"]
        runs[form]["marginal_core_s_per_us"] = rate(runs[form], runs["setup"])
        runs[form]["points_per_ns"] = runs[form]["timepoints"] / (runs[form]["stop_us"] * 1e3)
    return {
        "design": source,
        "i_total_tt_ua": design.i_total_tt * 1e6,
        "command": command,
        "date": datetime.date.today().isoformat(),
        "ngspice": ngspice_version(),
        "corner": "tt",
        "threads": 1,
        "cores": os.cpu_count(),
        "load_average": round(os.getloadavg()[0], 2),
        "block": counts,
        "runs": runs,
    }


# CI budget

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
CONV_US = 2.5
IIP3_US = 4.2
STARTUP_US = 5.5
REFERENCE_US = 2.0
CI_MINUTES = 60
CI_CORES = 2
TRANSIENT_ALLOWANCE = 40
DOC_WIDTH = 99
COMMON_MODE_ERROR = 0.02  # V between the outputs and VCM that the budget text points out
NUMBERS = {2: "two", 3: "three", 4: "four"}
SOURCES = {PLACEHOLDER: "placeholder sizes of the plan", SIZED: "sizes of the sizing code"}

# wall minutes on 2 cores that the architecture allows for the parts without a LO-running transient
ALLOWANCES = [
    ("build and pytest", 3),
    ("primitives (signoff/primitives.toml)", 4),
    ("DRC, LVS and extraction of the block", 6),
    ("static benches and 40 mismatch samples", 4),
    ("faults", 5),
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


def row_core_min(cost, row):
    """Core-minutes of a bench: one set-up for each run, and its length at the form's rate."""
    runs = len(row["corners"]) * row.get("runs_per_corner", 1)
    setups = runs * cost["runs"]["setup"]["cpu_s"]
    return (setups + len(row["corners"]) * row["us"]
            * cost["runs"][row["form"]]["marginal_core_s_per_us"]) / 60


def budget(cost, rows=None):
    """Core-minutes of every part of the CI run and the total against the hour on 2 cores."""
    for form in ("setup", "conv", "short"):
        if form not in cost.get("runs", {}):
            raise StandinError(f"cost record lacks the {form} run")
    rows = transient_rows() if rows is None else rows
    rows = [dict(row, core_min=row_core_min(cost, row)) for row in rows]
    transient = sum(row["core_min"] for row in rows)
    others = [{"name": name, "core_min": minutes * CI_CORES, "wall_min": minutes}
              for name, minutes in ALLOWANCES]
    total = transient + sum(row["core_min"] for row in others)
    return {"transient": rows, "transient_core_min": transient, "others": others,
            "total_core_min": total, "wall_min": total / CI_CORES,
            "margin_min": CI_MINUTES - total / CI_CORES}


def without_corner(corner):
    def cut(rows):
        return [dict(row, corners=[name for name in row["corners"] if name != corner])
                if row["key"] == "conv" else row for row in rows]
    return cut


def without_bench(key):
    def cut(rows):
        return [row for row in rows if row["key"] != key]
    return cut


def conv_length(us):
    def cut(rows):
        return [dict(row, us=us) if row["key"] in ("conv", "conv_tempco") else row
                for row in rows]
    return cut


CUTS = [
    ("conv rows without ff_cold (the plan's first candidate)", without_corner("ff_cold")),
    ("conv rows without ff_hot as well", without_corner("ff_hot")),
    ("iip3 run outside CI by make crosscheck", without_bench("iip3")),
    ("conv runs of 2.0 us, fitted from 0.8 us", conv_length(2.0)),
]


def cuts(cost):
    """Each cut with its saving alone and the wall minutes on 2 cores after it and those above."""
    whole = budget(cost)["wall_min"]
    rows = transient_rows()
    found = []
    for name, cut in CUTS:
        alone = whole - budget(cost, cut(transient_rows()))["wall_min"]
        rows = cut(rows)
        found.append((name, alone, budget(cost, rows)["wall_min"]))
    return found


def fmt(value, digits=1):
    return f"{value:.{digits}f}"


def budget_text(cost):
    """doc/budget.md from the recorded timing."""
    plan = budget(cost)
    runs = cost["runs"]
    conv, short, setup = runs["conv"], runs["short"], runs["setup"]
    block = cost["block"]
    margin = plan["margin_min"]
    transient_wall = plan["transient_core_min"] / CI_CORES
    verdict = (f"fits the hour with {fmt(margin)} minutes to spare" if margin >= 0
               else f"exceeds the hour on 2 cores by {fmt(-margin)} minutes")
    lines = [
        "# CI budget",
        "",
        "The CI run must end within 60 minutes on a machine of 2 cores. Its LO-running "
        "transients take most of that time, so their cost is measured on a transistor-level "
        "stand-in of the block, and every other part keeps the allowance given in the Repository "
        "and CI section of the surfbaseband architecture. At the measured cost the CI run takes "
        f"{fmt(plan['wall_min'])} minutes on 2 cores, so it {verdict}.",
        "",
        "This file is generated from src/surfbaseband/sizing/data/standin_cost.json by "
        "`python3 -m surfbaseband.sizing.standin budget`. You rerun the timing with `python3 -m "
        "surfbaseband.sizing.standin time`, whose runs took "
        f"{fmt(sum(run['wall_s'] for run in runs.values()) / 60)} minutes on one core for this "
        "record.",
        "",
        "## Stand-in",
        "",
        f"The stand-in is built from the {SOURCES.get(cost['design'], cost['design'])}. "
        "It holds every device unit of the "
        f"block as its own instance: {block['mosfet']} MOSFET units (both switch quads with their "
        f"dummies, both OTAs with their CMFB, the bias with its VG and VCM buffers, and the "
        f"trim switches), {block['res_xhigh_po']} res_xhigh_po units and "
        f"{block['cap_mim_m3_1']} MiM units. Each MOSFET unit carries the drain and source "
        "areas that the extraction gives its fingers. The wiring is estimated as one grounded "
        "capacitor on each of the "
        f"{block['nets']} signal nets, from the extraction of the primitives: 2 fF for each "
        "MOSFET terminal, 1 fF for each resistor head and 0.4 fF for each MiM unit, and 5 fF "
        "more on every net that runs between primitives. Coupling between nets is left out.",
        "",
        f"Every run uses one ngspice {cost['ngspice']} thread at tt and 27 C, with the stimulus "
        "of the conv testbench. The LO is a square wave with 50 ps edges through 2 pF on each "
        "pin, the RF tone is 915.2 MHz of 1 mV EMF through 2 x 50 ohm and 10 pF on each pin, and "
        "each output carries 0.5 pF. The CPU time is that of the ngspice process.",
        "",
        "| run | LO | largest step | simulated | time points | wall | CPU | core-s per us |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for name, run in (("set-up", setup), ("conv", conv), ("start-up short form", short)):
        per_us = "" if run is setup else fmt(run["core_s_per_us"])
        lines.append(f"| {name} | {run['lo_mhz']:g} MHz | {run['max_step_ps']:g} ps | "
                     f"{run['stop_us']:g} us | {run['timepoints']:.0f} | {fmt(run['wall_s'])} s | "
                     f"{fmt(run['cpu_s'])} s | {per_us} |")
    lines += [
        "",
        "The set-up run of 5 ns gives what every run pays once, for reading the kit's models and "
        f"finding the operating point ({fmt(setup['cpu_s'])} core-seconds). Beyond it the conv "
        f"form costs {fmt(conv['marginal_core_s_per_us'])} core-seconds per simulated "
        f"microsecond at {fmt(conv['points_per_ns'])} time points per nanosecond, and the short "
        f"form {fmt(short['marginal_core_s_per_us'])} at {fmt(short['points_per_ns'])}, "
        f"{fmt(conv['marginal_core_s_per_us'] / short['marginal_core_s_per_us'])} times less. "
        "Each run below is costed as one set-up and its length at its form's rate.",
        "",
        f"The stand-in drew {fmt(conv['idd'] * 1e6, 0)} uA at its operating point, against "
        f"{fmt(cost['i_total_tt_ua'], 0)} uA in the sizes, with VCM at {fmt(conv['vcm'], 3)} V, "
        f"VG at {fmt(conv['vg'], 3)} V and the outputs' common mode at "
        f"{fmt(conv['bb_cm_end'], 3)} V at the end of the conv run. The timing was recorded on "
        f"{cost['date']} on a machine of {cost['cores']} cores under a load average of "
        f"{cost['load_average']}.",
    ]
    offset = conv["bb_cm_end"] - conv["vcm"]
    if abs(offset) > COMMON_MODE_ERROR:
        lines += ["", f"Note that the outputs sit {fmt(offset * 1e3, 0)} mV from VCM, so these "
                  "sizes do not yet bias the stand-in as intended. The rate should be measured "
                  "again once they do."]
    shortened = [name for name, run in runs.items() if run.get("shortened")]
    if shortened:
        lines += ["", f"The {', '.join(shortened)} run took more than 10 minutes at 0.5 us, so "
                  "it was shortened to 0.2 us and its rate taken from there."]
    lines += [
        "",
        "## LO-running transients",
        "",
        "Each `_tempco` row has a command bench of its own and adds runs at the corners it "
        "names. Each start-up row runs the short form (5.5 us) and its reference (2 us) at every "
        "corner it names.",
        "",
        "| bench | form | corners | runs | simulated | core-minutes |",
        "|---|---|---|---|---|---|",
    ]
    for row in plan["transient"]:
        runs_count = len(row["corners"]) * row.get("runs_per_corner", 1)
        simulated = len(row["corners"]) * row["us"]
        lines.append(f"| {row['name']} | {row['form']} | {', '.join(row['corners'])} | "
                     f"{runs_count} | {simulated:g} us | {fmt(row['core_min'])} |")
    lines += [
        f"| total | | | | | {fmt(plan['transient_core_min'])} |",
        "",
        "## Whole CI run",
        "",
        "The transients spread over both cores, because signoff runs the corners of a bench side "
        "by side. The other parts are the allowances of the architecture in minutes on 2 cores, "
        "counted here with both cores busy.",
        "",
        "| part | core-minutes | minutes on 2 cores |",
        "|---|---|---|",
        f"| LO-running transients | {fmt(plan['transient_core_min'])} | {fmt(transient_wall)} |",
    ]
    for row in plan["others"]:
        lines.append(f"| {row['name']} | {fmt(row['core_min'])} | {fmt(row['wall_min'])} |")
    lines += [
        f"| total | {fmt(plan['total_core_min'])} | {fmt(plan['wall_min'])} |",
        "",
        f"The CI run {verdict}. The transients alone take {fmt(transient_wall)} minutes, "
        f"against the {TRANSIENT_ALLOWANCE} minutes that the architecture allows them.",
        "",
        "## Cuts",
        "",
        "Each form below shortens the run by the saving shown, taken alone. The last column is "
        "the total after that form and every form above it.",
        "",
        "| form | saving on 2 cores | total after it |",
        "|---|---|---|",
    ]
    found = cuts(cost)
    for name, saving, after in found:
        lines.append(f"| {name} | {fmt(saving)} min | {fmt(after)} min |")
    closing = next((index for index, (_, _, after) in enumerate(found) if after <= CI_MINUTES),
                   None)
    lines.append("")
    if margin >= 0:
        lines.append("No cut is needed at this cost.")
    elif closing is None:
        lines.append(f"The forms above do not close the gap together, and "
                     f"{fmt(found[-1][2] - CI_MINUTES)} minutes remain over the hour after all "
                     "of them.")
    else:
        count = ("the first form" if closing == 0
                 else f"the first {NUMBERS[closing + 1]} forms together")
        lines.append(f"The gap closes with {count}, at {fmt(found[closing][2])} minutes.")
    lines += [
        "",
        "The first form holds only where the sizing report "
        "shows no conv row at its worst at ff_cold, and the .ac, noise, idd and start-up benches "
        "keep all five corners. Note that the locked rows gain and iq_mismatch name no corners, "
        "and signoff lets a row name fewer corners only where the specification does, so both "
        "conv forms need the specification's consent. The iip3 row is locked too. It is printed "
        "and gates nothing, but signoff fails a row whose bench is missing, so it can leave CI "
        "only as a listed item of signoff/pending. A conv run of 2.0 us keeps the fit window "
        "from 0.8 us, and the fit-against-DFT test must pass at that window first.",
        "",
        "## Limits of this estimate",
        "",
        "The extracted block holds more nodes than the stand-in, because every finger is its own "
        "device and the nets couple to each other. Its cost per microsecond will therefore lie "
        "above the stand-in's. The time points per nanosecond are set by the LO edges and the "
        "OTAs' fast internal nodes. The stand-in with ideal amplifiers of the Simulation cost "
        "section of the surfbaseband architecture took about 38 per nanosecond, and the "
        f"transistor-level OTAs raise that to {fmt(conv['points_per_ns'], 0)}. The cost of each "
        "time point grows with the number of MOSFET units, so fewer and larger units lower the "
        "rate as well. The closing note of each issue records the CI time, which replaces this "
        "estimate once the block is extracted.",
        "",
    ]
    return "\n".join(line if line.startswith(("|", "#")) else textwrap.fill(line, DOC_WIDTH)
                     for line in lines)


def load_cost(path=COST_FILE):
    try:
        cost = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise StandinError(f"no timing at {path}; run `python3 -m surfbaseband.sizing.standin "
                           "time` first") from None
    except json.JSONDecodeError as error:
        raise StandinError(f"timing at {path} is garbled: {error}") from None
    for form in ("setup", "conv", "short"):
        run = cost.get("runs", {}).get(form)
        if not isinstance(run, dict):
            raise StandinError(f"timing at {path} lacks the {form} run")
        for key in ("cpu_s", "stop_us", "timepoints"):
            if not number(run.get(key)):
                raise StandinError(f"timing at {path}: {form} run lacks {key}")
    for form in ("conv", "short"):
        for key in ("marginal_core_s_per_us", "core_s_per_us", "points_per_ns"):
            if not number(cost["runs"][form].get(key)):
                raise StandinError(f"timing at {path}: {form} run lacks {key}")
    for key in ("idd", "vcm", "vg", "bb_cm_end"):
        if not number(cost["runs"]["conv"].get(key)):
            raise StandinError(f"timing at {path}: conv run lacks {key}")
    if not number(cost.get("i_total_tt_ua")):
        raise StandinError(f"timing at {path} lacks i_total_tt_ua")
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
            print(f"standin: sizes from the {source}", flush=True)
            for form in FORMS:
                deck, counts = conv_deck(design, form)
                folder = Path(args.out, form)
                folder.mkdir(parents=True, exist_ok=True)
                (folder / "standin.sp").write_text(deck)
                print(f"standin: wrote {folder / 'standin.sp'}", flush=True)
            print(f"standin: {counts}", flush=True)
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
