# Bias netlist

from surfbaseband.block.ota import NetlistError, device_line
from surfbaseband.primitives.res_array import xhigh_po_model
from surfbaseband.sizing import biasnet

PORTS = ["VDD", "VSS", "EN", "VCM", "VG", "IBI", "IBQ", "PIP", "PIN", "PQP", "PQN", "PRE",
         "MIP", "MIN", "MQP", "MQN", "OIP", "OIN", "OQP", "OQN"]

# Short instance names, because ngspice's `show` cuts a device's path at 21 characters. A name
# that begins with sw, st or bo marks a switch, the start-up device or a boost device, which the
# operating-point bench does not hold to saturation.
SHORT = {
    "sw_en_p": "swep", "sw_en_n": "swen",
    "ref_resistor": "rref", "ref_sense": "m1", "ref_invert": "m3", "ref_diode": "pd",
    "ref_load": "p1", "ref_feed": "p2", "ref_comp": "ccmp",
    "load_sink": "m4", "load_diode": "pbd",
    "st_native": "stn", "sw_start_en": "swst", "st_keeper": "stk", "sw_keeper_en": "swsk",
    "sw_clamp_pg": "swpg", "sw_clamp_pb": "swpb", "sw_clamp_d1": "swd1", "sw_clamp_ibi": "swbi",
    "sw_clamp_ibq": "swbq", "sw_clamp_ny": "swny", "sw_clamp_vg": "swvg", "sw_clamp_vcm": "swvc",
    "sink_i": "ski", "sink_q": "skq",
    "room_diode": "tlo", "room_sink": "sktl", "room_follower": "tfo", "room_source": "tsrc",
    "level_pair": "repp", "level_pair_sink": "ska", "level_switch": "repn",
    "level_switch_sink": "skb",
    "vcm_tail": "vbt", "vcm_in_pair": "vba", "vcm_in_switch": "vbb", "vcm_in_out": "vbc",
    "vcm_load_diode": "vbn", "vcm_load_out": "vbo",
    "vg_source": "vgs", "vg_replica": "vgr", "vg_return": "skvr",
    "vg_tail": "vft", "vg_in_replica": "vfa", "vg_in_out": "vfb", "vg_load_diode": "vfl",
    "vg_load_out": "vfo",
    "bo_charge": "bodl", "sw_shot_reset": "swdr", "shot_cap": "cdl", "sw_shot_p": "swdp",
    "sw_shot_n": "swdn", "sw_shot_off": "swdz", "sw_shot_bar_p": "swbp", "sw_shot_bar_n": "swbn", "sw_boost_vg": "swg1",
    "bo_vg_out": "bovg",
    "bo_precharge": "bopc", "sw_precharge_gate": "swpcg", "sw_precharge_off": "swpcz",
    "bo_precharge_sink": "bopck", "sw_precharge_sink": "swpck", "sw_precharge_idle": "swpcv",
    "sw_pre_mixer_ip": "swmip", "sw_pre_mixer_in": "swmin", "sw_pre_mixer_qp": "swmqp",
    "sw_pre_mixer_qn": "swmqn", "sw_pre_out_ip": "swhip", "sw_pre_out_in": "swhin",
    "sw_pre_out_qp": "swhqp", "sw_pre_out_qn": "swhqn",
    "sw_boost_vg_out": "swbv",
    "sw_pre_ip": "swpip", "sw_pre_in": "swpin", "sw_pre_qp": "swpqp", "sw_pre_qn": "swpqn",
    "sw_off_ip": "swoip", "sw_off_in": "swoin", "sw_off_qp": "swoqp", "sw_off_qn": "swoqn",
}


def line(name, device):
    nets = " ".join(device.nets)
    if device.kind == biasnet.RESISTOR:
        return f"X{name} {nets} {xhigh_po_model(device.w)} l={device.l:g}"
    return device_line(name, {"kind": device.kind, "w": device.w, "l": device.l,
                              "nf": device.nf}, device.nets)


def netlist(length, name="bias"):
    """The bias as a .subckt, every unit its own instance and no multiplier."""
    roles = biasnet.devices_of(length)
    missing = sorted(set(roles) - set(SHORT))
    if missing:
        raise NetlistError(f"{name}: no instance name for {missing}")
    lines = [f"* {name}, written by surfbaseband.block.bias from the sizing",
             f".subckt {name} {' '.join(PORTS)}"]
    for role, device in roles.items():
        for index in range(device.count):
            instance = SHORT[role] if device.count == 1 else f"{SHORT[role]}{index}"
            lines.append(line(instance, device))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
