"""Liberty writer"""

import re
from pathlib import Path

import klayout.db as db
import numpy as np

from estuary import characterise
from estuary.characterise import GROUND, OUTPUT, CharacteriseError, arcs_of, domain, function_of, inputs_of, supplies_of
from estuary.units import ROOT, shown_path

LEF_DIR = ROOT / "lef"
LIB_DIR = ROOT / "build" / "lib"
# KLayout draws a LEF macro's SIZE on this layer
OUTLINE = "OUTLINE (1000/0)"
DELAY_TEMPLATE = "delay_template_5x5"
ENERGY_TEMPLATE = "energy_template_5x5"
EDGES = ("rise", "fall")


def library_name(corner):
    return f"estuary_{corner.name}"


def path_for(corner, folder=LIB_DIR):
    return Path(folder) / f"{library_name(corner)}.lib"


def macro_outline(path, cell, error, what="LEF"):
    """Width and height in um of a LEF macro's SIZE, as KLayout's LEF reader draws its outline."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{shown_path(path)}: {what} is missing")
    options = db.LoadLayoutOptions()
    options.lefdef_config.produce_cell_outlines = True
    options.lefdef_config.cell_outline_layer = OUTLINE
    layout = db.Layout()
    try:
        layout.read(str(path), options)
    except RuntimeError as failure:
        raise error(f"{shown_path(path)}: has no readable SIZE, because it cannot be read as LEF "
                    f"({str(failure).splitlines()[0]})") from None
    macro = layout.cell(cell)
    if macro is None:
        raise error(f"{shown_path(path)}: has no MACRO {cell}")
    outline = layout.find_layer(db.LayerInfo.from_string(OUTLINE))
    boxes = [shape.box for shape in macro.shapes(outline).each()] if outline is not None else []
    if len(boxes) != 1 or boxes[0].area() == 0:
        raise error(f"{shown_path(path)}: MACRO {cell} has no readable SIZE")
    return boxes[0].width() * layout.dbu, boxes[0].height() * layout.dbu


def area(cell, folder=LEF_DIR):
    """Width times height of the cell's LEF macro, in um2."""
    width, height = macro_outline(Path(folder) / f"{cell}.lef", cell, CharacteriseError)
    return width * height


def number(value, digits=5):
    text = f"{value:.{digits}g}"
    return "0" if text == "-0" else text


def row(values):
    return ", ".join(number(value) for value in values)


def voltage_ranges(corners):
    """(least, greatest) of each supply over the corners."""
    return {supply: (min(corner.volts(supply) for corner in corners), max(corner.volts(supply) for corner in corners))
            for supply in characterise.SUPPLIES}


def table(lines, indent, name, template, index_1, index_2, values):
    pad = " " * indent
    lines.append(f"{pad}{name} ({template}) {{")
    lines.append(f'{pad}  index_1 ("{row(index_1)}");')
    lines.append(f'{pad}  index_2 ("{row(index_2)}");')
    rows = [f'"{row(entries)}"' for entries in values]
    joint = ", \\\n" + pad + "          "
    lines.append(f"{pad}  values ({joint.join(rows)});")
    lines.append(f"{pad}}}")


def split_of(found, total, supplies, where):
    """Each supply's share of a total, an entry or rows of them, refused where a supply is missing or the
    shares do not add up to the total."""
    present = sorted(supply for supply, share in found.items() if share is not None)
    if present != sorted(supplies):
        raise CharacteriseError(f"{where}: shares of {', '.join(present) or 'no supply'}, "
                                f"the cell has {', '.join(supplies)}")
    try:
        shares = np.array([found[supply] for supply in supplies], dtype=float)
        total = np.array(total, dtype=float)
    except (TypeError, ValueError):
        raise CharacteriseError(f"{where}: a share or the total is not a number or a table of them") from None
    if shares.shape[1:] != total.shape:
        raise CharacteriseError(f"{where}: the shares and the total have different shapes")
    if not (np.isfinite(shares).all() and np.isfinite(total).all()):
        raise CharacteriseError(f"{where}: a share or the total is not a finite number")

    # Allow for rounding only
    tolerance = 1e-9 * np.abs(shares).max(axis=0) + 1e-30
    if (np.abs(shares.sum(axis=0) - total) > tolerance).any():
        raise CharacteriseError(f"{where}: the shares of {', '.join(supplies)} do not add up to the total")
    return dict(zip(supplies, shares.tolist()))


def limit_comment(result, kit):
    """Where the output's max_capacitance comes from."""
    limit = result.limit
    if not limit:
        raise CharacteriseError(f"{result.cell} at {result.corner}: no max_capacitance was found")
    if not limit["corner"]:
        return "/* max_capacitance: the greatest load of the kit's delay templates */"
    time_scale = kit.scale("time")
    return (f"/* max_capacitance: {limit['table']} of {limit['arc']} is {number(limit['transition'] / time_scale)} "
            f"at {limit['corner']}, max_transition {number(limit['max_transition'] / time_scale)} */")


def cell_text(result, corner, kit, ranges, lef_dir=LEF_DIR):
    cell = result.cell
    time_scale = kit.scale("time")
    load_scale = kit.scale("capacitive_load")
    energy_scale = load_scale * kit.scale("voltage") ** 2
    leakage_scale = kit.scale("leakage_power")
    slews = [slew / time_scale for slew in result.slews]
    loads = [load / load_scale for load in result.loads]
    inputs, supplies = inputs_of(cell), supplies_of(cell)
    shifts = domain(cell, "A") != domain(cell, OUTPUT)
    isolates = "ISO" in inputs

    lines = [f"  cell ({cell}) {{", f"    area : {number(area(cell, lef_dir), 8)};"]
    if shifts:
        low = corner.volts(domain(cell, "A")) < corner.volts(domain(cell, OUTPUT))
        lines += ["    is_level_shifter : true;", f"    level_shifter_type : {'LH' if low else 'HL'};"]
        lines.append(f"    input_voltage_range ({row(ranges[domain(cell, 'A')])});")
        lines.append(f"    output_voltage_range ({row(ranges[domain(cell, OUTPUT)])});")
    if isolates:
        lines.append("    is_isolation_cell : true;")

    # Leakage of each state, the worst for the cell
    if set(result.leakage) != {characterise.condition(state) for state in characterise.states(cell)}:
        raise CharacteriseError(f"{cell} at {corner.name}: leakage states {', '.join(result.leakage)} do not cover its inputs")
    _, greatest = characterise.worst(result.leakage)
    lines.append(f"    cell_leakage_power : {number(greatest / leakage_scale)};")
    for when, watts in result.leakage.items():
        split = split_of(result.leakage_shares.get(when, {}), watts, supplies, f"{cell} at {corner.name}: leakage when {when}")
        for supply in supplies:
            lines += ["    leakage_power () {", f"      value : {number(split[supply] / leakage_scale)};",
                      f'      when : "{when}";', f"      related_pg_pin : {supply};", "    }"]

    # Supplies
    for supply in supplies:
        lines += [f"    pg_pin ({supply}) {{", f"      voltage_name : {supply};", "      pg_type : primary_power;", "    }"]
    lines += [f"    pg_pin ({GROUND}) {{", f"      voltage_name : {GROUND};", "      pg_type : primary_ground;", "    }"]

    # Inputs
    for pin in inputs:
        if pin not in result.capacitance or set(result.capacitance[pin]) != set(EDGES):
            raise CharacteriseError(f"{cell} at {corner.name}: no rise and fall capacitance of {pin}")
        rise, fall = (result.capacitance[pin][edge] / load_scale for edge in EDGES)
        lines += [f"    pin ({pin}) {{", "      direction : input;",
                  f"      related_power_pin : {domain(cell, pin)};", f"      related_ground_pin : {GROUND};"]
        if shifts and pin == "A":
            lines.append("      level_shifter_data_pin : true;")
        if isolates:
            lines.append(f"      {'isolation_cell_enable_pin' if pin == 'ISO' else 'isolation_cell_data_pin'} : true;")
        lines += [f"      max_transition : {number(kit.max_transition / time_scale)};",
                  f"      capacitance : {number((rise + fall) / 2)};", f"      rise_capacitance : {number(rise)};",
                  f"      fall_capacitance : {number(fall)};", "    }"]

    # Output and its arcs
    lines += [f"    pin ({OUTPUT}) {{", "      direction : output;", f'      function : "{function_of(cell)}";',
              f"      related_power_pin : {domain(cell, OUTPUT)};", f"      related_ground_pin : {GROUND};",
              f"      {limit_comment(result, kit)}", f"      max_capacitance : {number(loads[-1])};"]
    for arc in arcs_of(cell):
        if arc.name not in result.tables:
            raise CharacteriseError(f"{cell} at {corner.name}: no tables for arc {arc.name}")
        found = result.tables[arc.name]
        lines += ["      timing () {", f'        related_pin : "{arc.pin}";', f"        timing_sense : {arc.sense};",
                  "        timing_type : combinational;"]
        if arc.when:
            lines += [f'        when : "{arc.when}";', f'        sdf_cond : "{arc.sdf_cond}";']
        for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            table(lines, 8, name, DELAY_TEMPLATE, slews, loads, [[value / time_scale for value in values] for values in found[name]])
        lines.append("      }")

        # One internal_power group per supply
        shares = result.shares.get(arc.name, {})
        split = {edge: split_of({supply: tables.get(f"{edge}_power") for supply, tables in shares.items()},
                                found[f"{edge}_power"], supplies, f"{cell} at {corner.name}: {edge}_power of {arc.name}")
                 for edge in EDGES}
        for supply in supplies:
            lines += ["      internal_power () {", f'        related_pin : "{arc.pin}";']
            if arc.when:
                lines.append(f'        when : "{arc.when}";')
            lines.append(f"        related_pg_pin : {supply};")
            for edge in EDGES:
                table(lines, 8, f"{edge}_power", ENERGY_TEMPLATE, slews, loads,
                      [[value / energy_scale for value in values] for values in split[edge][supply]])
            lines.append("      }")
    lines += ["    }", "  }"]
    return lines


def text(corner, kit, results, corners, made_by, lef_dir=LEF_DIR):
    """The whole library of one corner."""
    if not results:
        raise CharacteriseError(f"corner {corner.name}: no cell to write")
    first = results[0]
    if any(result.slews != first.slews for result in results):
        raise CharacteriseError(f"corner {corner.name}: the cells were characterised at different input slews")
    name = library_name(corner)
    time_scale, load_scale = kit.scale("time"), kit.scale("capacitive_load")
    ranges = voltage_ranges(corners)
    load_unit = re.fullmatch(r"(\d+(?:\.\d*)?)\s*([a-zA-Z]+)", kit.units["capacitive_load"])
    if not load_unit:
        raise CharacteriseError(f"the capacitive load unit {kit.units['capacitive_load']!r} cannot be written")

    source = f"Index ranges, thresholds and slew derate follow the kit library {kit.name}"
    if kit.borrowed:
        source += f". The kit has no {corner.process} library, so this one, at the same VDD ({corner.vdd:g} V), stands in"
    lines = [
        f"/* made by: {made_by} */",
        f"/* {source}. */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        f'  time_unit : "{kit.units["time"]}";',
        f'  voltage_unit : "{kit.units["voltage"]}";',
        f'  current_unit : "{kit.units["current"]}";',
        f'  pulling_resistance_unit : "{kit.units["pulling_resistance"]}";',
        f'  leakage_power_unit : "{kit.units["leakage_power"]}";',
        f"  capacitive_load_unit ({load_unit[1]},{load_unit[2]});",
    ]
    for key in characterise.THRESHOLDS:
        for edge in EDGES:
            lines.append(f"  {key}_{edge} : {number(kit.thresholds[f'{key}_{edge}'])};")
    lines += [
        f"  slew_derate_from_library : {number(kit.derate)};",
        f"  default_max_transition : {number(kit.max_transition / time_scale)};",
        "  nom_process : 1;",
        f"  nom_voltage : {number(corner.vdd)};",
        f"  nom_temperature : {number(corner.temp)};",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    voltage : {number(corner.vdd)};",
        f"    temperature : {number(corner.temp)};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
    ]
    for supply in characterise.SUPPLIES:
        lines.append(f"  voltage_map ({supply}, {number(corner.volts(supply))});")
    lines.append(f"  voltage_map ({GROUND}, 0);")
    slews = [slew / time_scale for slew in first.slews]
    loads = [load / load_scale for load in kit.loads]
    for kind, template, first_variable in (("lu_table_template", DELAY_TEMPLATE, "input_net_transition"),
                                           ("power_lut_template", ENERGY_TEMPLATE, "input_transition_time")):
        lines += [f"  {kind} ({template}) {{", f"    variable_1 : {first_variable};",
                  "    variable_2 : total_output_net_capacitance;",
                  f'    index_1 ("{row(slews)}");', f'    index_2 ("{row(loads)}");', "  }"]
    for result in results:
        lines += cell_text(result, corner, kit, ranges, lef_dir)
    lines.append("}")
    return "\n".join(lines) + "\n"


def write(corner, kit, results, corners, made_by, folder=LIB_DIR, lef_dir=LEF_DIR):
    path = path_for(corner, folder)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(corner, kit, results, corners, made_by, lef_dir), encoding="utf-8")
    return path


def build(cells, jobs=1, folder=LIB_DIR, say=print):
    """Characterise the cells at every corner and write one library per corner."""
    corners = characterise.read_corners()
    results, kits = characterise.run(cells, jobs, corners, run_dir=folder, say=say)

    # Every corner's library gives a cell the same max_capacitance
    for at, cell in enumerate(cells):
        loads = {tuple(results[corner.name][at].loads) for corner in corners}
        if len(loads) != 1:
            raise CharacteriseError(f"{cell}: the corners' tables end at different loads")
    made_by = f"python -m estuary characterise {' '.join(cells)}"
    paths = []
    for corner in corners:
        paths.append(write(corner, kits[corner.name], results[corner.name], corners, made_by, folder))
        say(f"wrote {shown_path(paths[-1])} ({len(results[corner.name])} cells)")
    return paths
