"""Connectivity of ambient_dac: dac_core with its decoder, cascode-gate drivers, VC branch and VGF filter."""

from dataclasses import dataclass, replace

from . import core
from .core import Device

CELL = "ambient_dac"
PORTS = ("IREF", "OUT", "B0", "B1", "B2", "FAST_START", "VDD", "VSS")
INPUTS = ("B0", "B1", "B2", "FAST_START")
BITS = ("B0", "B1", "B2")
CODES = 2 ** len(BITS)
CORE = "CORE"

# Nets of the top and bottom plate of each MIM kind. Both kinds are stacked above the array on shared plates (met3
# VSS, capm, met4 VGF, cap2m, met5 VSS), so cap_mim_m3_2 has VSS on its top plate and VGF on its bottom plate.
MIM_PLATES = {"cap_mim_m3_1": ("VGF", "VSS"), "cap_mim_m3_2": ("VSS", "VGF")}

# Sizes chosen in trial runs of the whole block, which search.render writes into sizes.toml
TRIAL_SIZES = {
    "bias_branch": {"replica_fingers": 2, "replica_segments": 32, "extra_segments": 28, "extra_segment_l": 20.0,
                    "mirror_w": 0.5, "mirror_l": 20.0, "mirror_in_fingers": 10, "mirror_out_fingers": 9,
                    "decoupling_w": 25.0, "decoupling_l": 20.0, "decouplings": 2},
    # The replica and the elements share one size, so that the element current stays a fixed fraction of the
    # replica current at every temperature. The tap has the length of the PMOS mirror that it copies. Eight sink
    # devices in series carry 12 % more than their W/L gives at -20 C and 24 % more at 85 C. Ten diode fingers would
    # make up for it, but only eight leave the block an outline with 20 cap2m positions within the area row, and
    # the noise row holds with the lower resistance (layout study of the block's design note).
    # The strips beside that outline are too narrow for capacitors, so strips_m3_2 is 0.
    "filter": {"tap_w": 0.5, "tap_l": 20.0, "sink_diode_w": 10.0, "sink_diode_l": 4.0, "sink_diode_fingers": 8,
               "sink_w": 1.0, "sink_l": 16.0, "sink_devices": 8, "replicas": 64, "element_w": 1.0, "element_l": 4.0,
               "elements": 4, "last_element_w": 2.0, "switch_w": 2.0, "switch_l": 0.15, "switch_fingers": 1,
               "capacitor_w": 30.0, "capacitor_l": 30.0, "capacitors_m3_2": 20, "strip_w": 30.0, "strip_l": 12.0,
               "strips_m3_2": 0, "over_vc_w": 23.0, "over_vc_l": 18.0, "over_vc_m3_1": 2, "shared_drain": True},
    "logic": {"nfet_w": 0.42, "nfet_l": 0.15, "pfet_w": 0.84, "pfet_l": 0.15},
    "driver": {"pfet_w": 1.0, "pfet_l": 0.15, "nfet_w": 0.42, "nfet_l": 2.0},
}

# The last filter element and the FAST_START switch share one drain diffusion on VGF, a contacted stripe of
# DRAIN_STRIPE between the two gates, so each device takes half its area and half of its two ends. pd also holds the
# device's own gate edge, because the kit's pfet_01v8 has permod = 1 and subtracts the gate edge from pd itself. A pd
# without it would go negative there and drop the sidewall junction from the simulation. Magic extracts the same
# split from such a stripe.
DRAIN_STRIPE = 0.29         # um


def shared_drain(width):
    """ad (um2) and pd (um) of each of the two single-finger devices of this width on one drain stripe"""
    return width * DRAIN_STRIPE / 2, width + DRAIN_STRIPE


@dataclass(frozen=True)
class Group:
    title: str
    columns: list           # lists of devices, each drawn from top to bottom


# DEVICE RECORDS
def nfet(name, d, g, s, b, w, l, fingers=1):
    """w per finger, recorded as the total width"""
    return Device(name, "nfet", {"d": d, "g": g, "s": s, "b": b}, {"w": w * fingers, "l": l, "nf": fingers})


def pfet(name, d, g, s, b, w, l, fingers=1):
    return Device(name, "pfet", {"d": d, "g": g, "s": s, "b": b}, {"w": w * fingers, "l": l, "nf": fingers})


def capacitor(name, cell, top, bottom, w, l):
    """A MIM capacitor, whose kind is its kit cell"""
    return Device(name, cell, {"c0": top, "c1": bottom}, {"w": w, "l": l})


def resistor_chain(name, top, bottom, count, w, segment_l):
    """Segments from bottom to top, with nodes NAME N1 to N(count - 1) between them"""
    nodes = [bottom] + [f"{name}N{i}" for i in range(1, count)] + [top]
    return [Device(f"{name}_{i}", "res", {"p": nodes[i + 1], "m": nodes[i], "b": "VSS"}, {"w": w, "l": segment_l})
            for i in range(count)]


def inverter(name, a, y, supply, pfet_size, nfet_size):
    return [pfet(f"{name}P", y, a, supply, supply, *pfet_size), nfet(f"{name}N", y, a, "VSS", "VSS", *nfet_size)]


def nor(name, inputs, y, pfet_size, nfet_size):
    """Series pull-up from VDD, parallel pull-down"""
    result, upper = [], "VDD"
    for i, a in enumerate(inputs):
        lower = y if i == len(inputs) - 1 else f"{name}S{i}"
        result.append(pfet(f"{name}P{i}", lower, a, upper, "VDD", *pfet_size))
        upper = lower
    result += [nfet(f"{name}N{i}", y, a, "VSS", "VSS", *nfet_size) for i, a in enumerate(inputs)]
    return result


def nand(name, inputs, y, pfet_size, nfet_size):
    """Parallel pull-up, series pull-down to VSS"""
    result = [pfet(f"{name}P{i}", y, a, "VDD", "VDD", *pfet_size) for i, a in enumerate(inputs)]
    lower = "VSS"
    for i, a in enumerate(inputs):
        upper = y if i == len(inputs) - 1 else f"{name}S{i}"
        result.append(nfet(f"{name}N{i}", upper, a, lower, "VSS", *nfet_size))
        lower = upper
    return result


# DECODER
def decoder_gate(k, pfet_size, nfet_size):
    """Gate k drives NTk, which is low when the code is k or more"""
    p, n = pfet_size, nfet_size
    if k == 1:
        return nor("G1", ["B0", "B1", "B2"], "NT1", p, n)
    if k == 2:
        return nor("G2", ["B1", "B2"], "NT2", p, n)
    if k == 3:
        # NT3 = not (B2 + B1 B0)
        return [pfet("G3P0", "G3S", "B2", "VDD", "VDD", *p), pfet("G3P1", "NT3", "B1", "G3S", "VDD", *p),
                pfet("G3P2", "NT3", "B0", "G3S", "VDD", *p), nfet("G3N0", "NT3", "B2", "VSS", "VSS", *n),
                nfet("G3N1", "NT3", "B1", "G3M", "VSS", *n), nfet("G3N2", "G3M", "B0", "VSS", "VSS", *n)]
    if k == 4:
        return inverter("G4", "B2", "NT4", "VDD", p, n)
    if k == 5:
        # NT5 = not (B2 (B1 + B0))
        return [pfet("G5P0", "NT5", "B2", "VDD", "VDD", *p), pfet("G5P1", "G5S", "B1", "VDD", "VDD", *p),
                pfet("G5P2", "NT5", "B0", "G5S", "VDD", *p), nfet("G5N0", "NT5", "B2", "G5M", "VSS", *n),
                nfet("G5N1", "G5M", "B1", "VSS", "VSS", *n), nfet("G5N2", "G5M", "B0", "VSS", "VSS", *n)]
    if k == 6:
        return nand("G6", ["B2", "B1"], "NT6", p, n)
    if k == 7:
        return nand("G7", ["B2", "B1", "B0"], "NT7", p, n)
    raise ValueError(f"no decoder gate {k}")


def decoder(sizes):
    logic = sizes.logic
    p, n = (logic.pfet_w, logic.pfet_l), (logic.nfet_w, logic.nfet_l)
    return Group("decoder", [decoder_gate(k, p, n) + inverter(f"GT{k}", f"NT{k}", f"T{k}", "VDD", p, n)
                             for k in range(1, core.UNITS)])


# CASCODE-GATE DRIVERS
def drivers(sizes):
    """ONk and OFFk swing between VSS and VC"""
    driver = sizes.driver
    p, n = (driver.pfet_w, driver.pfet_l), (driver.nfet_w, driver.nfet_l)
    return Group("cascode-gate drivers", [inverter(f"DON{k}", f"NT{k}", f"ON{k}", "VC", p, n)
                                          + inverter(f"DOFF{k}", f"T{k}", f"OFF{k}", "VC", p, n)
                                          for k in range(1, core.UNITS)])


# VC BRANCH
def vc_branch(sizes):
    """A replica of a unit sinks the input of the PMOS mirror. The mirror's output feeds a cascode diode, the
    extra resistor and a second replica, with VC at the top."""
    bias, main, cascode, resistor = sizes.bias_branch, sizes.main, sizes.cascode, sizes.resistor

    # The replicas take their gate from IREF, which sits at VGF in dc, because on VGF their gate capacitance
    # would couple the branch's noise into every unit.
    def replica(name, d, s):
        return nfet(name, d, "IREF", s, "VSS", main.w, main.l, bias.replica_fingers)

    def replica_resistor(name, top):
        return resistor_chain(name, top, "VSS", bias.replica_segments, resistor.w, resistor.segment_l)[::-1]

    reference = [pfet("MPB", "PB", "PB", "VDD", "VDD", bias.mirror_w, bias.mirror_l, bias.mirror_in_fingers),
                 replica("MNB", "PB", "SB")] + replica_resistor("RB", "SB")
    output = [pfet("MPC", "VC", "PB", "VDD", "VDD", bias.mirror_w, bias.mirror_l, bias.mirror_out_fingers),
              nfet("MCV", "VC", "VC", "CX", "VSS", cascode.w, cascode.l, cascode.fingers)]
    extra = resistor_chain("RX", "CX", "DV", bias.extra_segments, resistor.w, bias.extra_segment_l)[::-1]
    sink = [replica("MNV", "DV", "SV")] + replica_resistor("RV", "SV")
    # The drivers take the charge of the cascode gates that turn on from VC, which the diode alone would
    # replace only after about a microsecond.
    decoupling = [nfet(f"MDC{i}", "VSS", "VC", "VSS", "VSS", bias.decoupling_w, bias.decoupling_l)
                  for i in range(bias.decouplings)]
    return Group("VC branch", [reference, output, extra, sink, decoupling])


# VGF FILTER AND FAST-START SWITCH
def filter_and_switch(sizes):
    """A pseudo-resistor of series pfets from IREF to VGF, biased by a replica that runs on a small current from
    the mirror. A switch shorts it while FAST_START is high."""
    f, logic = sizes.filter, sizes.logic
    bias = [pfet("MPT", "NT", "PB", "VDD", "VDD", f.tap_w, f.tap_l),
            nfet("MNT", "NT", "NT", "VSS", "VSS", f.sink_diode_w, f.sink_diode_l, f.sink_diode_fingers)]
    # The replica is drawn as separate single devices of the element's own size, because the kit's binning
    # gives a multi-finger device a current a finger up to 6 % away from a single device at ss and ff, and the
    # element's resistance follows the ratio of element to replica.
    replica = [pfet(f"MPR{i}", "VPB", "VPB", "IREF", "IREF", f.element_w, f.element_l) for i in range(f.replicas)]
    # The sink is a chain in series. The device on VPB keeps the name MNS, whose current the filter bench reads.
    chain = ["VPB"] + [f"SN{i}" for i in range(1, f.sink_devices)] + ["VSS"]
    replica += [nfet(f"MNS{i}" if i else "MNS", chain[i], "NT", chain[i + 1], "VSS", f.sink_w, f.sink_l)
                for i in range(f.sink_devices)]
    # At 85 C the zero-bias conductance of the drains on VGF carries part of the filter's conductance, and it grows
    # with the drains' area and perimeter. The element on VGF is therefore either narrow or shares its drain with the
    # switch.
    nodes = ["IREF"] + [f"FE{i}" for i in range(1, f.elements)] + ["VGF"]
    widths = [f.element_w] * (f.elements - 1) + [f.last_element_w]
    elements = [pfet(f"MPE{i}", nodes[i + 1], "VPB", nodes[i], "IREF", widths[i], f.element_l)
                for i in range(f.elements)]
    switch = [pfet("MPS", "VGF", "FSB", "IREF", "IREF", f.switch_w, f.switch_l, f.switch_fingers)]
    if f.shared_drain:
        ad, pd = shared_drain(f.switch_w)
        elements[-1], switch[0] = (replace(device, params={**device.params, "ad": ad, "pd": pd})
                                   for device in (elements[-1], switch[0]))
    elements.reverse()
    switch += inverter("IFS", "FAST_START", "FSB", "VDD", (logic.pfet_w, logic.pfet_l), (logic.nfet_w, logic.nfet_l))

    # MIM capacitors on VGF: cap2m over the devices and in the strips beside them, capm over the VC capacitors
    capacitors = [[capacitor(f"{prefix}{i}", cell, *MIM_PLATES[cell], w, l) for i in range(count)]
                  for prefix, cell, count, w, l in (
                      ("CG", "cap_mim_m3_2", f.capacitors_m3_2, f.capacitor_w, f.capacitor_l),
                      ("CS", "cap_mim_m3_2", f.strips_m3_2, f.strip_w, f.strip_l),
                      ("CF", "cap_mim_m3_1", f.over_vc_m3_1, f.over_vc_w, f.over_vc_l))
                  if count]
    return Group("VGF filter and fast-start switch", [bias, replica, elements, switch, *capacitors])


# CORE
def core_instance():
    """dac_core with REF on IREF and DUMP on VDD"""
    nets = {port: port for port in core.PORTS}
    nets.update(REF="IREF", DUMP="VDD")
    return Device(CORE, "cell", nets, {"cell": core.CELL})


def groups(sizes):
    return [decoder(sizes), drivers(sizes), vc_branch(sizes), filter_and_switch(sizes),
            Group("core", [[core_instance()]])]


def devices(sizes):
    return [device for group in groups(sizes) for column in group.columns for device in column]
