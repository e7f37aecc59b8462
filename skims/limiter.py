"""The limiter's cells: a fixed topology that takes its numbers from the sizes in design/limiter.json."""
import dataclasses

PORTS = {
    "limiter": ("A", "B", "SET", "VDDG", "COM"),
    "bias": ("PBIAS", "VDDG", "COM"),
    "sense_amp": ("INP", "INN", "OUT", "PBIAS", "VDDG", "COM"),
    "reference_amp": ("INP", "INN", "OUT", "PBIAS", "VDDG", "COM"),
    "error_amp": ("INP", "INN", "OUT", "PBIAS", "VDDG", "COM"),
    "reference": ("SET", "IREF", "IREP", "RB", "PBIAS", "VDDG", "COM"),
    "comparison": ("D", "CA", "CB", "COM"),
    "sense_copy": ("X", "C", "R", "H", "G", "VDDG"),
    "preset": ("VR", "DR", "VCL", "PBIAS", "VDDG", "COM"),
    "regulator": ("D", "DR", "C", "L", "H", "G", "VR", "VCL", "PBIAS", "VDDG", "COM"),
    "set_release": ("SET", "SGA", "SGB", "VDDG", "COM"),
    "power_stage": ("A", "B", "GA", "GB", "XA", "XB", "COM", "VDDG"),
}

# kit symbols and their pins, in the order of the kit's subcircuits
KIT_PINS = {
    "nfet_g5v0d10v5": ("D", "G", "S", "B"),
    "pfet_g5v0d10v5": ("D", "G", "S", "B"),
    "res_xhigh_po_0p35": ("P", "M", "B"),
    "res_xhigh_po_0p69": ("P", "M", "B"),
    "res_xhigh_po_1p41": ("P", "M", "B"),
    "res_xhigh_po_2p85": ("P", "M", "B"),
    "res_xhigh_po_5p73": ("P", "M", "B"),
    "cap_mim_m3_1": ("c0", "c1"),
}
RESISTOR_WIDTHS = {"res_xhigh_po_0p35": 0.35, "res_xhigh_po_0p69": 0.69, "res_xhigh_po_1p41": 1.41,
                   "res_xhigh_po_2p85": 2.85, "res_xhigh_po_5p73": 5.73}


@dataclasses.dataclass(frozen=True)
class Element:
    name: str
    symbol: str
    nets: tuple
    params: tuple = ()

    @property
    def kit(self):
        return self.symbol in KIT_PINS

    @property
    def pins(self):
        return KIT_PINS[self.symbol] if self.kit else PORTS[self.symbol]


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    elements: tuple


def mos(name, model, drain, gate, source, body, size, fingers=None, copies=False):
    # Fingers are drawn as nf of one device, not as m copies: the kit draws one
    # threshold offset per instance, so m copies would share it and show the
    # mismatch of a single finger. The power stage keeps its m copies, because
    # its layout draws each finger as a device of its own.
    count = size.get("fingers", 1) if fingers is None else fingers
    if copies:
        return Element(name, model, (drain, gate, source, body),
                       (("L", size["l_um"]), ("W", size["w_um"]), ("nf", 1), ("mult", count)))
    return Element(name, model, (drain, gate, source, body),
                   (("L", size["l_um"]), ("W", size["w_um"] * count), ("nf", count), ("mult", 1)))


def nfet(name, drain, gate, source, size, fingers=None):
    return mos(name, "nfet_g5v0d10v5", drain, gate, source, "COM", size, fingers)


def pfet(name, drain, gate, source, size, fingers=None):
    return mos(name, "pfet_g5v0d10v5", drain, gate, source, "VDDG", size, fingers)


def resistor(name, plus, minus, size):
    return Element(name, size["model"], (plus, minus, "COM"), (("L", size["l_um"]), ("mult", 1)))


def capacitor(name, top, bottom, size):
    return Element(name, "cap_mim_m3_1", (top, bottom), (("W", size["w_um"]), ("L", size["l_um"]), ("MF", 1)))


def instance(name, cell, *nets):
    if len(nets) != len(PORTS[cell]):
        raise ValueError(f"{name}: {cell} has {len(PORTS[cell])} ports, got {len(nets)} nets")
    return Element(name, cell, tuple(nets))


def amplifier(name, sizes):
    """Symmetric OTA with a pfet input pair: OUT rises with INP and falls with INN."""
    tail = sizes["bias"]["pfet"]
    return Cell(name, PORTS[name], (
        pfet("MT", "TAIL", "PBIAS", "VDDG", tail, sizes[name]["tail_fingers"]),
        pfet("MI1", "N1", "INN", "TAIL", sizes[name]["input"]),
        pfet("MI2", "N2", "INP", "TAIL", sizes[name]["input"]),
        nfet("MD1", "N1", "N1", "COM", sizes[name]["load"]),
        nfet("MD2", "N2", "N2", "COM", sizes[name]["load"]),
        nfet("MM1", "P1", "N1", "COM", sizes[name]["load"], sizes[name]["output_fingers"]),
        nfet("MM2", "OUT", "N2", "COM", sizes[name]["load"], sizes[name]["output_fingers"]),
        pfet("MP1", "P1", "P1", "VDDG", sizes[name]["mirror"]),
        pfet("MP2", "OUT", "P1", "VDDG", sizes[name]["mirror"]),
    ))


def bias(sizes):
    size = sizes["bias"]
    return Cell("bias", PORTS["bias"], (
        resistor("RB", "VDDG", "NB", size["resistor"]),
        nfet("MN1", "NB", "NB", "COM", size["nfet"]),
        nfet("MN2", "PBIAS", "NB", "COM", size["nfet"]),
        pfet("MP1", "PBIAS", "PBIAS", "VDDG", size["pfet"]),
    ))


def reference(sizes):
    """SET copied onto Rset by AR and MR, and Iref mirrored out of IREF."""
    return Cell("reference", PORTS["reference"], (
        instance("AR", "reference_amp", "SET", "RN", "GR", "PBIAS", "VDDG", "COM"),
        nfet("MR", "PR", "GR", "RN", sizes["reference_follower"]),
        capacitor("CR", "GR", "COM", sizes["reference_cap"]),
        resistor("RSET", "RN", "RB", sizes["rset"]),
        pfet("MR1", "PR", "PR", "VDDG", sizes["reference_mirror"]),
        pfet("MR2", "IREF", "PR", "VDDG", sizes["reference_mirror"]),
        pfet("MR3", "IREP", "PR", "VDDG", sizes["reference_mirror"]),
    ))


def comparison(sizes):
    size = sizes["comparison"]
    return Cell("comparison", PORTS["comparison"], (
        nfet("MD", "D", "D", "COM", size, size["diode_fingers"]),
        nfet("MCA", "CA", "D", "COM", size, size["copy_fingers"]),
        nfet("MCB", "CB", "D", "COM", size, size["copy_fingers"]),
    ))


def sense_copy(sizes):
    """The pass device of a sense path, its 1/k copy for the comparison and a second for the release."""
    return Cell("sense_copy", PORTS["sense_copy"], (
        pfet("MP", "X", "G", "VDDG", sizes["sense_pass"]),
        pfet("MK", "C", "G", "VDDG", sizes["sense_copy"]),
        pfet("MKR", "R", "G", "VDDG", sizes["sense_copy"]),
        pfet("MKH", "H", "G", "VDDG", sizes["hold_copy"]),
    ))


def limiter(sizes):
    elements = [
        instance("STAGE", "power_stage", "A", "B", "GA", "GB", "XA", "XB", "COM", "VDDG"),
        instance("BIAS", "bias", "PBIAS", "VDDG", "COM"),

        # AB holds XB at COM while MB conducts from A to B, and its copy feeds
        # CA; AA does the same for MA into CB
        instance("AB", "sense_amp", "XB", "COM", "SGB", "PBIAS", "VDDG", "COM"),
        instance("PB", "sense_copy", "XB", "CA", "QA", "HA", "SGB", "VDDG"),
        instance("AA", "sense_amp", "XA", "COM", "SGA", "PBIAS", "VDDG", "COM"),
        instance("PA", "sense_copy", "XA", "CB", "QB", "HB", "SGA", "VDDG"),

        instance("REF", "reference", "SET", "D", "DR", "COM", "PBIAS", "VDDG", "COM"),
        instance("CMP", "comparison", "D", "CA", "CB", "COM"),
        instance("PRE", "preset", "VR", "DR", "VCL", "PBIAS", "VDDG", "COM"),
        instance("RA", "regulator", "D", "DR", "CA", "QA", "HA", "GA", "VR", "VCL", "PBIAS", "VDDG", "COM"),
        instance("RB", "regulator", "D", "DR", "CB", "QB", "HB", "GB", "VR", "VCL", "PBIAS", "VDDG", "COM"),
        instance("REL", "set_release", "SET", "SGA", "SGB", "VDDG", "COM"),
    ]
    return Cell("limiter", PORTS["limiter"], tuple(elements))


def preset(sizes):
    """Levels shared by both loops: the replica that presets the gate-side plates, a copy of V(D) for
    the other plates, and the reference that holds each comparison node below its trip point while
    its loop is idle."""
    return Cell("preset", PORTS["preset"], (
        pfet("MRS", "VR", "PBIAS", "VDDG", sizes["preset_source"]),
        nfet("MRP", "VR", "VR", "COM", sizes["preset_replica"]),
        nfet("MDR", "DR", "DR", "COM", sizes["comparison"], sizes["comparison"]["diode_fingers"]),
        pfet("MCS", "VCL", "PBIAS", "VDDG", sizes["clamp_source"]),
        nfet("MCL", "VCL", "VCL", "VE", sizes["clamp_diode"]),
        nfet("MCE", "VE", "VE", "COM", sizes["clamp_reference"]),
    ))


def regulator(sizes):
    """One direction's loop: the error amplifier driving the gate G from the comparison node C."""
    return Cell("regulator", PORTS["regulator"], (
        instance("E", "error_amp", "D", "C", "G", "PBIAS", "VDDG", "COM"),

        # compensation from the gate to the comparison node; while the loop is
        # idle both ends are open and the plates hold the levels they take when
        # it regulates, the replica's gate voltage and a copy of V(D)
        nfet("MS", "G", "T", "K", sizes["preset_switch"]),
        pfet("MSP", "K", "TN", "G", sizes["inverter_pfet"]),
        capacitor("CC", "K", "Z", sizes["miller_cap"]),
        nfet("MZ", "Z", "VDDG", "W", sizes["zero_resistor"]),
        nfet("MW", "C", "T", "W", sizes["preset_switch"]),
        nfet("MH", "VR", "TN", "K", sizes["preset_switch"]),
        nfet("MQ", "DR", "TN", "Z", sizes["preset_switch"]),

        # L is high while the sensed current is above a fraction of the limit
        nfet("MLS", "L", "D", "COM", sizes["comparison"], sizes["release_fingers"]),
        pfet("MLP", "LN", "L", "VDDG", sizes["inverter_pfet"]),
        nfet("MLN", "LN", "L", "COM", sizes["inverter_nfet"]),

        # H is high while the sensed current is above about 95 % of the limit
        nfet("MHS", "H", "D", "COM", sizes["comparison"], sizes["comparison"]["copy_fingers"]),
        pfet("MHP", "HN", "H", "VDDG", sizes["inverter_pfet"]),
        nfet("MHN", "HN", "H", "COM", sizes["inverter_nfet"]),

        # The loop becomes active once its gate has left VDDG while L is high,
        # and an active loop stays active while H is high, even where a low
        # drain voltage holds the gate within a threshold of VDDG. T rises at
        # once but falls only through MTS into CT, a few us, so the dip after a
        # step's peak does not release the loop, and a release that lasts does.
        pfet("MT", "U", "G", "VDDG", sizes["detector"]),
        pfet("MTA", "UA", "HN", "VDDG", sizes["detector"]),
        pfet("MTB", "U", "TN", "UA", sizes["detector"]),
        pfet("MY", "T", "LN", "U", sizes["detector"]),
        nfet("MTS", "T", "D", "COM", sizes["release_sink"]),
        capacitor("CT", "T", "COM", sizes["release_cap"]),
        pfet("MIP", "TN", "T", "VDDG", sizes["inverter_pfet"]),
        nfet("MIN", "TN", "T", "COM", sizes["inverter_nfet"]),

        # comparison node held below its trip point while idle; MLE opens the
        # clamp while the loop is active, so its leakage at the trip point does
        # not move the limit
        nfet("MLE", "VDDG", "TN", "CL", sizes["preset_switch"]),
        nfet("ML", "CL", "VCL", "C", sizes["clamp_follower"]),

        # take-over pull-down: on while the comparison node is far above its
        # trip point, and only down to a diode above COM
        nfet("MF", "VDDG", "C", "F", sizes["shift_follower"]),
        nfet("MFS", "F", "D", "COM", sizes["detector_sink"]),
        nfet("MDD", "G", "G", "Y", sizes["pulldown"]),
        nfet("MPD", "Y", "F", "COM", sizes["pulldown"]),

        # the lockout's clamp; its input UV is tied to COM until the lockout exists
        nfet("MU", "G", "COM", "COM", sizes["uv_clamp"]),
    ))


def set_release(sizes):
    """Releases the limit while SET sits near VDDG: both sense paths are switched off, so neither error
    amplifier nor take-over pull-down sees an overload and both gates stay at VDDG."""
    size = sizes["set_release"]
    return Cell("set_release", PORTS["set_release"], (
        # NR falls once the setting leaves MS1 and MS2 less than the sink's current;
        # MS2 drops out while released, so SET must come down further to return
        pfet("MS1", "NR", "SET", "VDDG", size["sense"]),
        pfet("MS2", "NR", "SET", "NH", size["sense"], size["hysteresis_fingers"]),
        pfet("MS3", "NH", "REL", "VDDG", size["switch"]),
        nfet("MN", "NR", "SET", "COM", size["sink"]),

        pfet("MIP", "REL", "NR", "VDDG", sizes["inverter_pfet"]),
        nfet("MIN", "REL", "NR", "COM", sizes["inverter_nfet"]),
        pfet("MOP", "RELN", "REL", "VDDG", sizes["inverter_pfet"]),
        nfet("MON", "RELN", "REL", "COM", sizes["inverter_nfet"]),

        # pass-device gates to VDDG while released
        pfet("MUA", "SGA", "RELN", "VDDG", size["pullup"]),
        pfet("MUB", "SGB", "RELN", "VDDG", size["pullup"]),
    ))


def cells(sizes):
    """The control cells and the limiter, lowest first."""
    return (bias(sizes), amplifier("sense_amp", sizes), amplifier("reference_amp", sizes),
            amplifier("error_amp", sizes), reference(sizes), comparison(sizes), sense_copy(sizes), preset(sizes),
            regulator(sizes), set_release(sizes), limiter(sizes))


def number(value):
    return f"{value:.10g}"


def spice_line(element):
    nets = " ".join(element.nets)
    if not element.kit:
        return f"X{element.name} {nets} {element.symbol}"
    params = dict(element.params)
    if element.symbol.startswith("res_"):
        return f"X{element.name} {nets} sky130_fd_pr__{element.symbol} L={number(params['L'])} mult=1 m=1"
    if element.symbol == "cap_mim_m3_1":
        return f"X{element.name} {nets} sky130_fd_pr__cap_mim_m3_1 W={number(params['W'])} L={number(params['L'])} m=1"
    return (f"X{element.name} {nets} sky130_fd_pr__{element.symbol} L={number(params['L'])} W={number(params['W'])} "
            f"nf={params['nf']} m={params['mult']}")


def spice(cell_list):
    """A plain SPICE netlist of the cells, as xschem's LVS netlist writes them."""
    lines = []
    for cell in cell_list:
        lines.append(f".subckt {cell.name} {' '.join(cell.ports)}")
        lines += [spice_line(element) for element in cell.elements]
        lines.append(".ends")
    return "\n".join(lines) + "\n"
