"""Cell topologies"""

from dataclasses import dataclass

PORTS = ("A", "Y", "VDD", "VDDH", "VSS")
ISO_PORTS = ("A", "ISO", "Y", "VDD", "VDDH", "VSS")


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nets: tuple  # d g s b
    w: str  # size entry
    l: object  # size entry or fixed length in um
    fingers: object  # size entry or fixed count
    slot: str


@dataclass(frozen=True)
class Topology:
    name: str
    ports: tuple
    entries: tuple
    devices: tuple
    supplies: tuple  # (signal pin, the supply of its domain)
    input: str  # the entry of the input NMOS, which the sizing loop searches first

    def pins_on(self, supply):
        return tuple(pin for pin, own in self.supplies if own == supply)


# LSUP, cross-coupled (report Fig. 3)
LSUP = Topology(
    name="LSUP",
    ports=PORTS,
    entries=("in_n_w", "load_p_w", "load_p_l", "out_n_w", "out_p_w", "out_nf", "inv_n_w", "inv_p_w"),
    devices=(
        Device("MNI", "sg13_lv_nmos", ("AN", "A", "VSS", "VSS"), "inv_n_w", 0.13, 1, "inv_n"),
        Device("MPI", "sg13_lv_pmos", ("AN", "A", "VDD", "VDD"), "inv_p_w", 0.13, 1, "inv_p"),
        Device("MN1", "sg13_hv_nmos", ("X", "A", "VSS", "VSS"), "in_n_w", 0.45, 1, "n_row"),
        Device("MN2", "sg13_hv_nmos", ("XB", "AN", "VSS", "VSS"), "in_n_w", 0.45, 1, "n_row"),
        Device("MP1", "sg13_hv_pmos", ("X", "XB", "VDDH", "VDDH"), "load_p_w", "load_p_l", 1, "p_load"),
        Device("MP2", "sg13_hv_pmos", ("XB", "X", "VDDH", "VDDH"), "load_p_w", "load_p_l", 1, "p_load"),
        Device("MNO", "sg13_hv_nmos", ("Y", "X", "VSS", "VSS"), "out_n_w", 0.45, "out_nf", "n_row"),
        Device("MPO", "sg13_hv_pmos", ("Y", "X", "VDDH", "VDDH"), "out_p_w", 0.45, "out_nf", "p_row"),
    ),
    supplies=(("A", "VDD"), ("Y", "VDDH")),
    input="in_n_w",
)

# LSDN, two inverters (report Fig. 2)
# MPY is an hv device on VDD because its gate swings to VDDH.
LSDN = Topology(
    name="LSDN",
    ports=PORTS,
    entries=("first_n_w", "first_p_w", "second_n_w", "second_p_w", "second_p_nf"),
    devices=(
        Device("MNA", "sg13_hv_nmos", ("AN", "A", "VSS", "VSS"), "first_n_w", 0.45, 1, "n_row"),
        Device("MPA", "sg13_hv_pmos", ("AN", "A", "VDDH", "VDDH"), "first_p_w", 0.45, 1, "p_row"),
        Device("MNY", "sg13_hv_nmos", ("Y", "AN", "VSS", "VSS"), "second_n_w", 0.45, 1, "n_row"),
        Device("MPY", "sg13_hv_pmos", ("Y", "AN", "VDD", "VDD"), "second_p_w", 0.45, "second_p_nf", "band_p"),
    ),
    supplies=(("A", "VDDH"), ("Y", "VDD")),
    input="first_n_w",
)

# LSDN_CC, the cross-coupled latch used downward
# The loads and the output inverter see only VDD on every terminal, so they are thin oxide.
LSDN_CC = Topology(
    name="LSDN_CC",
    ports=PORTS,
    entries=("in_n_w", "load_p_w", "load_p_l", "out_n_w", "out_p_w", "inv_n_w", "inv_p_w"),
    devices=(
        Device("MNI", "sg13_hv_nmos", ("AN", "A", "VSS", "VSS"), "inv_n_w", 0.45, 1, "n_row"),
        Device("MPI", "sg13_hv_pmos", ("AN", "A", "VDDH", "VDDH"), "inv_p_w", 0.45, 1, "p_row"),
        Device("MN1", "sg13_hv_nmos", ("X", "A", "VSS", "VSS"), "in_n_w", 0.45, 1, "n_row"),
        Device("MN2", "sg13_hv_nmos", ("XB", "AN", "VSS", "VSS"), "in_n_w", 0.45, 1, "n_row"),
        Device("MP1", "sg13_lv_pmos", ("X", "XB", "VDD", "VDD"), "load_p_w", "load_p_l", 1, "inv_p"),
        Device("MP2", "sg13_lv_pmos", ("XB", "X", "VDD", "VDD"), "load_p_w", "load_p_l", 1, "inv_p"),
        Device("MNO", "sg13_lv_nmos", ("Y", "X", "VSS", "VSS"), "out_n_w", 0.13, 1, "inv_n"),
        Device("MPO", "sg13_lv_pmos", ("Y", "X", "VDD", "VDD"), "out_p_w", 0.13, 1, "inv_p"),
    ),
    supplies=(("A", "VDDH"), ("Y", "VDD")),
    input="in_n_w",
)

# Isolation gate on VDD: the inverter of the NAND output and a NAND2 of A and the inverted
# ISO in one chain in the lower row, and the ISO inverter mirrored above that inverter in the
# upper row with the same widths. A drives only gates in series with MNB, which ISO turns off.
def iso_gate(out):
    return (
        Device("MNA", "sg13_lv_nmos", ("AN", "A", "M", "VSS"), "nand_n_w", 0.13, 1, "inv_n"),
        Device("MNB", "sg13_lv_nmos", ("M", "ISOB", "VSS", "VSS"), "nand_n_w", 0.13, 1, "inv_n"),
        Device("MPA", "sg13_lv_pmos", ("AN", "A", "VDD", "VDD"), "nand_p_w", 0.13, 1, "inv_p"),
        Device("MPB", "sg13_lv_pmos", ("AN", "ISOB", "VDD", "VDD"), "nand_p_w", 0.13, 1, "inv_p"),
        Device("MNS", "sg13_lv_nmos", ("ISOB", "ISO", "VSS", "VSS"), "inv_n_w", 0.13, 1, "inv_n"),
        Device("MPS", "sg13_lv_pmos", ("ISOB", "ISO", "VDD", "VDD"), "inv_p_w", 0.13, 1, "inv_p"),
        Device("MND", "sg13_lv_nmos", (out, "AN", "VSS", "VSS"), "inv_n_w", 0.13, 1, "inv_n"),
        Device("MPD", "sg13_lv_pmos", (out, "AN", "VDD", "VDD"), "inv_p_w", 0.13, 1, "inv_p"),
    )


GATE_ENTRIES = ("nand_n_w", "nand_p_w", "inv_n_w", "inv_p_w")

# LSUP with the isolation gate in place of its input inverter. AD = A & !ISO drives MN1
# and AN drives MN2, so ISO high pulls X up and holds Y low.
LSUP_ISO0 = Topology(
    name="LSUP_ISO0",
    ports=ISO_PORTS,
    entries=("in_n_w", "load_p_w", "load_p_l", "out_n_w", "out_p_w", "out_nf") + GATE_ENTRIES,
    devices=iso_gate("AD") + (
        Device("MN1", "sg13_hv_nmos", ("X", "AD", "VSS", "VSS"), "in_n_w", 0.45, 1, "n_row"),
        Device("MN2", "sg13_hv_nmos", ("XB", "AN", "VSS", "VSS"), "in_n_w", 0.45, 1, "n_row"),
        Device("MP1", "sg13_hv_pmos", ("X", "XB", "VDDH", "VDDH"), "load_p_w", "load_p_l", 1, "p_load"),
        Device("MP2", "sg13_hv_pmos", ("XB", "X", "VDDH", "VDDH"), "load_p_w", "load_p_l", 1, "p_load"),
        Device("MNO", "sg13_hv_nmos", ("Y", "X", "VSS", "VSS"), "out_n_w", 0.45, "out_nf", "n_row"),
        Device("MPO", "sg13_hv_pmos", ("Y", "X", "VDDH", "VDDH"), "out_p_w", 0.45, "out_nf", "p_row"),
    ),
    supplies=(("A", "VDD"), ("ISO", "VDD"), ("Y", "VDDH")),
    input="in_n_w",
)

# Isolation AND, all thin oxide
ISO_AND = Topology(
    name="ISO_AND",
    ports=("A", "ISO", "Y", "VDD", "VSS"),
    entries=GATE_ENTRIES,
    devices=iso_gate("Y"),
    supplies=(("A", "VDD"), ("ISO", "VDD"), ("Y", "VDD")),
    input="nand_n_w",
)

TOPOLOGIES = {topology.name: topology for topology in (LSUP, LSDN, LSUP_ISO0, ISO_AND, LSDN_CC)}

CELLS = {
    "LSUP_X1": "LSUP",
    "LSDN_X1": "LSDN",
    "LSUP_ISO0_X1": "LSUP_ISO0",
    "ISO_AND_X1": "ISO_AND",
    "LSDN_CC_X1": "LSDN_CC",
}
