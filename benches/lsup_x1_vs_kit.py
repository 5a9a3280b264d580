#!/usr/bin/env python3
"""LSUP_X1 beside sg13g2_LevelUp"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

KIT_NETLIST = "ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi"
KIT_INIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
KIT_CELL = "sg13g2_LevelUp"
CELL = "LSUP_X1"

# nets of each cell by port name
NETS = {
    "lsup": {"a": "a_lsup", "y": "y_lsup", "vdd": "vdd_lsup", "vddh": "vddh_lsup", "vss": "0"},
    "kit": {"i": "a_kit", "o": "y_kit", "vdd": "vdd_kit", "iovdd": "vddh_kit", "vss": "0"},
}

# load of 5 x LSUP_X1's input capacitance
LOAD_PER_CIN = 5
LOAD_TOLERANCE = 1e-3

FIGURES = ["lsup_cin_ff", "kit_cin_ff", "load_ff", "lsup_tpd_ns", "kit_tpd_ns", "lsup_energy_fj", "kit_energy_fj"]
FIGURE_LINE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(\S+)\s*$")
SPICE_ERROR = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|unable to open|"
    r"too (few|many) parameters|undefined parameter|no such vector|failed!|singular matrix",
    re.IGNORECASE,
)

HEADER = """\
* LSUP_X1 beside sg13g2_LevelUp at {corner}
.include "{header}"
.include "{netlist}"
.include "{kit}"
.param ramp={{0.1n/0.6}} trise=1n tfall=6n tstop=11n cload=1f
.csparam trise={{trise}}
.csparam tfall={{tfall}}
.csparam tstop={{tstop}}
"""

CIRCUIT = """
* {title}
VDD_{upper} vdd_{cell} 0 {{vdd}}
VDDH_{upper} vddh_{cell} 0 {{vddh}}
VA_{upper} a_{cell} 0 pwl(0 0 {{trise}} 0 {{trise+ramp}} {{vdd}} {{tfall}} {{vdd}} {{tfall+ramp}} 0)
X{upper} {pins} {subcircuit}
CLOAD_{upper} y_{cell} 0 {{cload}}
"""

INPUT_CAP = """
* input capacitance of {title}
meas tran {cell}_q_rise integ i(va_{cell}) from=$&trise to=$&tfall
meas tran {cell}_q_fall integ i(va_{cell}) from=$&tfall to=$&tstop
let {cell}_cin = ({cell}_q_fall - {cell}_q_rise) / (2 * v(vdd_{cell})[0])
let {cell}_cin_ff = 1e15 * {cell}_cin
print {cell}_cin_ff
"""

MEASURE = """
* switching of {title}
let swing_a = v(vdd_{cell})[0]
let swing_y = v(vddh_{cell})[0]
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

* energy from both supplies of {title}
let power = -(v(vdd_{cell}) * i(vdd_{upper}) + v(vddh_{cell}) * i(vddh_{upper}))
meas tran {cell}_drawn integ power from=$&trise to=$&tstop
let {cell}_energy_fj = 1e15 * {cell}_drawn
print {cell}_energy_fj
"""


class BenchError(Exception):
    pass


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


def pins(netlist, subcircuit, nets):
    found = ports(netlist, subcircuit)
    if sorted(found) != sorted(nets):
        raise BenchError(f"{subcircuit} in {netlist} has ports {' '.join(found)}, expected {' '.join(sorted(nets))}")
    return " ".join(nets[port] for port in found)


def deck_text(corner, header, netlist, kit):
    title = {"lsup": CELL, "kit": KIT_CELL}
    text = HEADER.format(corner=corner, header=header, netlist=netlist, kit=kit)
    for cell, subcircuit, source in (("lsup", CELL, netlist), ("kit", KIT_CELL, kit)):
        text += CIRCUIT.format(
            title=title[cell], cell=cell, upper=cell.upper(), subcircuit=subcircuit,
            pins=pins(source, subcircuit, NETS[cell]),
        )

    # measure both input capacitances at the 1 fF load
    text += "\n.control\ntran 1p $&tstop 0 5p\n"
    for cell in ("lsup", "kit"):
        text += INPUT_CAP.format(title=title[cell], cell=cell)

    # load both outputs with five input capacitances of LSUP_X1
    # Each cin is used before the next tran, because every tran makes a new current plot.
    text += f"\n* same load on both outputs\nlet load = {LOAD_PER_CIN} * lsup_cin\n"
    text += "alterparam cload = $&load\nreset\ntran 1p $&tstop 0 5p\n"
    text += "let load_ff = 1e15 * @cload_kit[capacitance]\nprint load_ff\n"
    for cell in ("lsup", "kit"):
        text += MEASURE.format(title=title[cell], cell=cell, upper=cell.upper())
    return text + ".endc\n.end\n"


def spice_init(root):
    """The kit's start-up lines with one thread."""
    kit_init = existing(root / KIT_INIT, "the kit's ngspice start-up file").read_text(encoding="utf-8")
    return kit_init + "\nset num_threads=1\nset numdgt=10\n"


def check_errors(log):
    errors = [line.strip() for line in log.splitlines() if SPICE_ERROR.search(line)]
    if errors:
        raise BenchError(f"ngspice reported: {errors[0]}" + (f" (and {len(errors) - 1} more)" if len(errors) > 1 else ""))


def read_figures(log):
    check_errors(log)

    # collect each figure exactly once
    figures = {}
    for line in log.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match[1] in FIGURES:
            if match[1] in figures:
                raise BenchError(f"{match[1]} was printed twice")
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise BenchError(f"{match[1]} is not a number: {line.strip()}") from None

    # check every figure is there and positive
    for cell in ("lsup", "kit"):
        if f"{cell}_tpd_ns" not in figures and re.search(rf"(?m)^\s*{cell}_switched\s*=\s*0", log):
            name = CELL if cell == "lsup" else KIT_CELL
            raise BenchError(f"{name} did not swing its output past 10% and 90% on both edges")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    bad = [name for name in FIGURES if not (math.isfinite(figures[name]) and figures[name] > 0)]
    if bad:
        raise BenchError("not a positive number: " + ", ".join(f"{name} = {figures[name]}" for name in bad))

    # check the load took the measured capacitance
    wanted = LOAD_PER_CIN * figures["lsup_cin_ff"]
    if abs(figures["load_ff"] - wanted) > LOAD_TOLERANCE * wanted:
        raise BenchError(f"load_ff = {figures['load_ff']:.6g}, not {LOAD_PER_CIN} x lsup_cin_ff = {wanted:.6g}")
    return {name: figures[name] for name in FIGURES}


def ratios(figures):
    return {
        "tpd_ratio": figures["lsup_tpd_ns"] / figures["kit_tpd_ns"],
        "energy_ratio": figures["lsup_energy_fj"] / figures["kit_energy_fj"],
    }


def main():
    header = existing(setting("SIGNOFF_HEADER"), "the corner header")
    netlist = existing(setting("SIGNOFF_NETLIST"), "the netlist of LSUP_X1")
    folder = Path(setting("SIGNOFF_DIR"))
    corner = os.environ.get("SIGNOFF_CORNER", "an unnamed corner")
    if os.environ.get("SIGNOFF_TEMP"):
        corner += f", {os.environ['SIGNOFF_TEMP']} C"
    root = Path(setting("PDK_ROOT"))
    kit = existing(root / KIT_NETLIST, "the kit's IO netlist")

    # write the deck and start-up file
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "vs_kit.sp"
    deck.write_text(deck_text(corner, header.resolve(), netlist.resolve(), kit), encoding="utf-8")
    (folder / ".spiceinit").write_text(spice_init(root), encoding="utf-8")

    # run ngspice on the start-up file written here
    # ngspice reads only the first start-up file it finds, and signoff's own SPICE_USERINIT_DIR would come first.
    # PDK is set because the kit's start-up file names its model folders through $PDK, which can name another kit here.
    environment = os.environ | {"PDK": "ihp-sg13g2", "SPICE_USERINIT_DIR": str(folder)}
    log_path = folder / "vs_kit.log"
    print(f"lsup_x1_vs_kit at {corner}: ngspice -b {deck}", flush=True)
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
        figures = read_figures(log)
    except BenchError as error:
        raise BenchError(f"{error}; see {log_path}") from None
    for name, value in (figures | ratios(figures)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"lsup_x1_vs_kit: error: {error}", file=sys.stderr)
        sys.exit(1)
