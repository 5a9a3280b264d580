"""Library cell beside a kit cell"""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from estuary.errors import EstuaryError  # noqa: E402
from estuary.topology import topology_for  # noqa: E402

KIT_INIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
IO_NETLIST = "ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi"
STDCELL_NETLIST = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLIES = ("vdd", "vddh")

# load of 5 x the library cell's input capacitance
LOAD_PER_CIN = 5
LOAD_TOLERANCE = 1e-3

FIGURE_LINE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(\S+)\s*$")
SPICE_ERROR = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|unable to open|"
    r"too (few|many) parameters|undefined parameter|no such vector|failed!|singular matrix",
    re.IGNORECASE,
)


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class KitCell:
    netlist: str
    about: str
    roles: dict  # port -> a, y, vdd, vddh or 0
    input_supply: str
    output_supply: str
    edges: bool = False
    grounded: tuple = ()  # global nets that the netlist leaves to the testbench
    left_out: tuple = ()  # (subcircuit, instance) lines commented out of a copy of the netlist


# The LevelDown's iovdd feeds only its pad protection, and its inverters run on vdd. Its protection resistor takes
# its substrate from the global net sub!, which must be grounded or the matrix is singular. Its diode from VSS to
# the inverter's input (XDN, a dantenna) is left out, because ngspice stops on it with "timestep too small" as that
# node falls to 0 V, and no convergence option avoids it. The diode is reverse biased over the whole swing, so only
# its junction capacitance of about 2 fF is missing.
KIT_CELLS = {
    "sg13g2_LevelUp": KitCell(
        IO_NETLIST, "the kit's IO netlist", {"i": "a", "o": "y", "vdd": "vdd", "iovdd": "vddh", "vss": "0"},
        "vdd", "vddh",
    ),
    "sg13g2_LevelDown": KitCell(
        IO_NETLIST, "the kit's IO netlist",
        {"pad": "a", "core": "y", "vdd": "vdd", "iovdd": "vddh", "vss": "0", "iovss": "0"},
        "vddh", "vdd", grounded=("sub!",), left_out=(("sg13g2_SecondaryProtection", "XDN"),),
    ),
    "sg13g2_buf_1": KitCell(
        STDCELL_NETLIST, "the kit's standard-cell netlist", {"a": "a", "x": "y", "vdd": "vdd", "vss": "0"},
        "vdd", "vdd", edges=True,
    ),
}

# hold ISO low to pass A
LIBRARY_ROLES = {"a": "a", "iso": "0", "y": "y", "vdd": "vdd", "vddh": "vddh", "vss": "0"}


@dataclass(frozen=True)
class Side:
    label: str
    subcircuit: str
    netlist: Path
    roles: dict
    input_supply: str
    output_supply: str
    edges: bool = False
    grounded: tuple = ()

    @property
    def upper(self):
        return self.label.upper()

    @property
    def supplies(self):
        return tuple(supply for supply in SUPPLIES if supply in self.roles.values())

    def net(self, role):
        return "0" if role == "0" else f"{role}_{self.label}"

    def figures(self):
        names = [f"{self.label}_cin_ff", f"{self.label}_tpd_ns", f"{self.label}_energy_fj"]
        if self.edges:
            names += [f"{self.label}_rise_ns", f"{self.label}_fall_ns", "input_slew_ns"]
        return names


HEADER = """\
* {cell} beside {kit} at {corner}
.include "{header}"
.include "{netlist}"
.include "{kit_netlist}"
.param ramp={{0.1n/0.6}} trise=1n tfall=6n tstop=11n cload=1f
.csparam trise={{trise}}
.csparam tfall={{tfall}}
.csparam tstop={{tstop}}
"""

CIRCUIT = """
* {title}
{sources}VA_{upper} a_{cell} 0 pwl(0 0 {{trise}} 0 {{trise+ramp}} {{{level}}} {{tfall}} {{{level}}} {{tfall+ramp}} 0)
X{upper} {pins} {subcircuit}
CLOAD_{upper} y_{cell} 0 {{cload}}
"""

INPUT_CAP = """
* input capacitance of {title}
meas tran {cell}_q_rise integ i(va_{cell}) from=$&trise to=$&tfall
meas tran {cell}_q_fall integ i(va_{cell}) from=$&tfall to=$&tstop
let {cell}_cin = ({cell}_q_fall - {cell}_q_rise) / (2 * v({input}_{cell})[0])
let {cell}_cin_ff = 1e15 * {cell}_cin
print {cell}_cin_ff
"""

MEASURE = """
* switching of {title}
let swing_a = v({input}_{cell})[0]
let swing_y = v({output}_{cell})[0]
let points = length(time)
let before = v(y_{cell})[0,points-2]
let after = v(y_{cell})[1,points-1]
let stamp = time[1,points-1]
let in_rise = (stamp gt trise) * (stamp le tfall)
let in_fall = stamp gt tfall
let low = 0.1 * swing_y
let high = 0.9 * swing_y
let up_low = vecmax(in_rise * (before lt low) * (after ge low))
let up_high = vecmax(in_rise * (before lt high) * (after ge high))
let down_high = vecmax(in_fall * (before gt high) * (after le high))
let down_low = vecmax(in_fall * (before gt low) * (after le low))
let {cell}_switched = up_low * up_high * down_high * down_low
print {cell}_switched

* slower edge of {title}
* The measures run only on a full swing, because a failed measure leaves the previous cell's value behind.
if {cell}_switched > 0.5
  let half_a = 0.5 * swing_a
  let half_y = 0.5 * swing_y
  meas tran {cell}_a_rise when v(a_{cell})=$&half_a rise=1
  meas tran {cell}_a_fall when v(a_{cell})=$&half_a fall=1
  meas tran {cell}_y_rise when v(y_{cell})=$&half_y rise=1 from=$&trise
  meas tran {cell}_y_fall when v(y_{cell})=$&half_y fall=1 from=$&tfall
  let delay = {cell}_y_rise - {cell}_a_rise
  if {cell}_y_fall - {cell}_a_fall > delay
    let delay = {cell}_y_fall - {cell}_a_fall
  end
  let {cell}_tpd_ns = 1e9 * delay
  print {cell}_tpd_ns
end

* energy from {drawn_from} of {title}
let power = -({power})
meas tran {cell}_drawn integ power from=$&trise to=$&tstop
let {cell}_energy_fj = 1e15 * {cell}_drawn
print {cell}_energy_fj
"""

# Liberty times each edge on its own, from the input's 20% to 80% swing.
EDGES = """
* each edge of {title} and the input slew
if {cell}_switched > 0.5
  let {cell}_rise_ns = 1e9 * ({cell}_y_rise - {cell}_a_rise)
  let {cell}_fall_ns = 1e9 * ({cell}_y_fall - {cell}_a_fall)
  print {cell}_rise_ns
  print {cell}_fall_ns
end
let slew_low = 0.2 * swing_a
let slew_high = 0.8 * swing_a
meas tran {cell}_slew trig v(a_{cell}) val=$&slew_low rise=1 targ v(a_{cell}) val=$&slew_high rise=1
let input_slew_ns = 1e9 * {cell}_slew
print input_slew_ns
"""


def setting(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"${name} is not set; signoff sets it for a command bench")
    return value


def existing(path, what):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{what} {path} does not exist")
    return path


def ports(netlist, subcircuit):
    """Port names of a subcircuit, in lower case, from its .subckt line."""
    for line in netlist.read_text(encoding="utf-8", errors="replace").splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", subcircuit.lower()]:
            return [word for word in words[2:] if "=" not in word and word != "params:"]
    raise BenchError(f"{netlist} holds no .subckt {subcircuit}")


def pins(side):
    found = ports(side.netlist, side.subcircuit)
    expected = sorted(side.roles)
    if sorted(found) != expected:
        raise BenchError(
            f"{side.subcircuit} in {side.netlist} has ports {' '.join(found)}, expected {' '.join(expected)}"
        )
    return " ".join(side.net(side.roles[port]) for port in found)


def library_side(cell, netlist, label):
    """The built cell, its ports and the domains of A and Y from its topology."""
    try:
        topology = topology_for(cell)
    except EstuaryError as error:
        raise BenchError(str(error)) from None
    unknown = [port for port in topology.ports if port.lower() not in LIBRARY_ROLES]
    if unknown:
        raise BenchError(f"{cell} has ports this bench cannot drive: {' '.join(unknown)}")
    domains = {pin: supply.lower() for pin, supply in topology.supplies}
    return Side(
        label=label, subcircuit=cell, netlist=netlist,
        roles={port.lower(): LIBRARY_ROLES[port.lower()] for port in topology.ports},
        input_supply=domains["A"], output_supply=domains["Y"],
    )


def kit_side(name, root, label):
    if name not in KIT_CELLS:
        raise BenchError(f"no kit cell {name} (known: {', '.join(KIT_CELLS)})")
    kit = KIT_CELLS[name]
    return Side(
        label=label, subcircuit=name, netlist=existing(root / kit.netlist, kit.about), roles=kit.roles,
        input_supply=kit.input_supply, output_supply=kit.output_supply, edges=kit.edges, grounded=kit.grounded,
    )


def trimmed(side, kit_cell, folder):
    """The side with a copy of its netlist that leaves out the kit cell's left_out instances."""
    if not kit_cell.left_out:
        return side
    lines = side.netlist.read_text(encoding="utf-8", errors="replace").splitlines()
    subcircuit, found = None, set()
    for number, line in enumerate(lines):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1:
            subcircuit = words[1]
        elif keyword == ".ends":
            subcircuit = None
        elif words and (subcircuit, words[0]) in kit_cell.left_out:
            lines[number] = f"* left out for ngspice: {line}"
            found.add((subcircuit, words[0]))
    missing = [f"{instance} in {subcircuit}" for subcircuit, instance in kit_cell.left_out
               if (subcircuit, instance) not in found]
    if missing:
        raise BenchError(f"{side.netlist} holds no {', '.join(missing)} to leave out")
    copy = folder / side.netlist.name
    copy.write_text("\n".join(lines) + "\n", encoding="utf-8")
    return replace(side, netlist=copy)


def deck_text(corner, header, cell, kit):
    text = HEADER.format(
        cell=cell.subcircuit, kit=kit.subcircuit, corner=corner, header=header, netlist=cell.netlist,
        kit_netlist=kit.netlist,
    )
    for side in (cell, kit):
        sources = "".join(f".global {net}\nV{net.strip('!').upper()}_{side.upper} {net} 0 0\n"
                          for net in side.grounded)
        sources += "".join(f"{supply.upper()}_{side.upper} {side.net(supply)} 0 {{{supply}}}\n"
                           for supply in side.supplies)
        text += CIRCUIT.format(
            title=side.subcircuit, cell=side.label, upper=side.upper, subcircuit=side.subcircuit,
            sources=sources, level=side.input_supply, pins=pins(side),
        )

    # measure both input capacitances at the 1 fF load
    text += "\n.control\ntran 1p $&tstop 0 5p\n"
    for side in (cell, kit):
        text += INPUT_CAP.format(title=side.subcircuit, cell=side.label, input=side.input_supply)

    # load both outputs with five input capacitances of the library cell
    # Each cin is used before the next tran, because every tran makes a new current plot.
    text += f"\n* same load on both outputs\nlet load = {LOAD_PER_CIN} * {cell.label}_cin\n"
    text += "alterparam cload = $&load\nreset\ntran 1p $&tstop 0 5p\n"
    text += f"let load_ff = 1e15 * @cload_{kit.label}[capacitance]\nprint load_ff\n"
    for side in (cell, kit):
        power = " + ".join(f"v({supply}_{side.label}) * i({supply}_{side.upper})" for supply in side.supplies)
        text += MEASURE.format(
            title=side.subcircuit, cell=side.label, upper=side.upper, input=side.input_supply,
            output=side.output_supply, power=power,
            drawn_from="both supplies" if len(side.supplies) > 1 else side.supplies[0].upper(),
        )
        if side.edges:
            text += EDGES.format(title=side.subcircuit, cell=side.label)
    return text + ".endc\n.end\n"


def spice_init(root):
    """The kit's start-up lines with one thread."""
    kit_init = existing(root / KIT_INIT, "the kit's ngspice start-up file").read_text(encoding="utf-8")
    return kit_init + "\nset num_threads=1\nset numdgt=10\n"


def check_errors(log):
    errors = [line.strip() for line in log.splitlines() if SPICE_ERROR.search(line)]
    if errors:
        more = f" (and {len(errors) - 1} more)" if len(errors) > 1 else ""
        raise BenchError(f"ngspice reported: {errors[0]}{more}")


def figure_names(cell, kit):
    first, second = cell.figures(), kit.figures()
    return [first[0], second[0], "load_ff", first[1], second[1], first[2], second[2], *first[3:], *second[3:]]


def read_figures(log, cell, kit):
    check_errors(log)
    names = figure_names(cell, kit)

    # collect each figure exactly once
    figures = {}
    for line in log.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match[1] in names:
            if match[1] in figures:
                raise BenchError(f"{match[1]} was printed twice")
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise BenchError(f"{match[1]} is not a number: {line.strip()}") from None

    # check every figure is there and positive
    for side in (cell, kit):
        if f"{side.label}_tpd_ns" not in figures and re.search(rf"(?m)^\s*{side.label}_switched\s*=\s*0", log):
            raise BenchError(f"{side.subcircuit} did not swing its output past 10% and 90% on both edges")
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    bad = [name for name in names if not (math.isfinite(figures[name]) and figures[name] > 0)]
    if bad:
        raise BenchError("not a positive number: " + ", ".join(f"{name} = {figures[name]}" for name in bad))

    # check the load took the measured capacitance
    wanted = LOAD_PER_CIN * figures[f"{cell.label}_cin_ff"]
    if abs(figures["load_ff"] - wanted) > LOAD_TOLERANCE * wanted:
        raise BenchError(
            f"load_ff = {figures['load_ff']:.6g}, not {LOAD_PER_CIN} x {cell.label}_cin_ff = {wanted:.6g}"
        )
    return {name: figures[name] for name in names}


def ratios(figures, cell, kit):
    return {
        "tpd_ratio": figures[f"{cell.label}_tpd_ns"] / figures[f"{kit.label}_tpd_ns"],
        "energy_ratio": figures[f"{cell.label}_energy_fj"] / figures[f"{kit.label}_energy_fj"],
    }


def simulate(name, cell_name, kit_name, label):
    header = existing(setting("SIGNOFF_HEADER"), "the corner header")
    netlist = existing(setting("SIGNOFF_NETLIST"), f"the netlist of {cell_name}")
    folder = Path(setting("SIGNOFF_DIR"))
    corner = os.environ.get("SIGNOFF_CORNER", "an unnamed corner")
    if os.environ.get("SIGNOFF_TEMP"):
        corner += f", {os.environ['SIGNOFF_TEMP']} C"
    root = Path(setting("PDK_ROOT"))
    cell = library_side(cell_name, netlist.resolve(), label)
    kit = kit_side(kit_name, root, "kit")

    # write the deck and start-up file
    folder.mkdir(parents=True, exist_ok=True)
    kit = trimmed(kit, KIT_CELLS[kit_name], folder)
    deck = folder / "vs_kit.sp"
    deck.write_text(deck_text(corner, header.resolve(), cell, kit), encoding="utf-8")
    (folder / ".spiceinit").write_text(spice_init(root), encoding="utf-8")

    # run ngspice on the start-up file written here
    # ngspice reads only the first start-up file it finds, and signoff's own SPICE_USERINIT_DIR would come first.
    # PDK is set because the kit's start-up file names its model folders through $PDK, which can name another kit here.
    environment = os.environ | {"PDK": "ihp-sg13g2", "SPICE_USERINIT_DIR": str(folder)}
    log_path = folder / "vs_kit.log"
    print(f"{name} at {corner}: ngspice -b {deck}", flush=True)
    with open(log_path, "w", encoding="utf-8") as log:
        try:
            done = subprocess.run(
                ["ngspice", "-b", deck.name], cwd=folder, env=environment,
                stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT,
            )
        except OSError as error:
            raise BenchError(f"ngspice did not start: {error}") from None
    log = log_path.read_text(encoding="utf-8", errors="replace")

    # print the figures and the two ratios
    try:
        if done.returncode != 0:
            check_errors(log)
            raise BenchError(f"ngspice exited with {done.returncode}")
        figures = read_figures(log, cell, kit)
    except BenchError as error:
        raise BenchError(f"{error}; see {log_path}") from None
    for figure, value in (figures | ratios(figures, cell, kit)).items():
        print(f"{figure} = {value:.6g}")


def run(name, cell_name, kit_name, label="cell"):
    """Simulate and print the figures; the exit status for the command bench."""
    try:
        simulate(name, cell_name, kit_name, label)
    except BenchError as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        return 1
    return 0
