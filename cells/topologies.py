"""Cell topologies"""

from dataclasses import dataclass

PORTS = ("A", "Y", "VDD", "VDDH", "VSS")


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
)

TOPOLOGIES = {topology.name: topology for topology in (LSUP, LSDN)}

CELLS = {
    "LSUP_X1": "LSUP",
    "LSDN_X1": "LSDN",
}
