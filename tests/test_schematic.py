"""Schematic writer tests"""

import dataclasses
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from estuary import schematic, sizes
from estuary.topology import topology_for

CASE_TEMPLATE = CASES / "template" / "double_row.json"
SUPPLIES = {"VSS", "VDD"}
HV_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos"}
DEVICE_COUNTS = {"LSUP_X1": 8, "LSDN_X1": 4, "LSDN_CC_X1": 8}


def parse(path):
    lines = path.read_text(encoding="utf-8").splitlines()
    ports = None
    devices = []
    for line in lines[1:]:
        fields = line.split()
        if fields[0] == ".subckt":
            ports = fields[2:]
        elif fields[0].startswith("X"):
            devices.append({"name": fields[0][1:], "d": fields[1], "g": fields[2], "s": fields[3], "b": fields[4], "model": fields[5]})
        elif fields[0] != ".ends":
            raise AssertionError(f"{path.name}: unexpected line {line!r}")
    return lines[0], ports, devices


def vddh_nets(devices):
    """Spread from VDDH through channels, never through a supply."""
    reached = {"VDDH"}
    grown = True
    while grown:
        grown = False
        for device in devices:
            for start, end in ((device["d"], device["s"]), (device["s"], device["d"])):
                if start in reached and end not in reached and end not in SUPPLIES:
                    reached.add(end)
                    grown = True
    return reached


def thin_devices_on_vddh(devices):
    reached = vddh_nets(devices)
    return [
        device["name"]
        for device in devices
        if device["model"] not in HV_MODELS and any(device[terminal] in reached for terminal in "dgsb")
    ]


def write_case(case_template, cell, directory, topology=None):
    vector = sizes.read(cell, case_template, CASES / "sizes" / f"{cell}.json")
    return schematic.write(cell, topology or topology_for(cell), vector.sizes, directory)


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "estuary", *arguments], cwd=ROOT, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("cell", sorted(DEVICE_COUNTS))
def test_netlist_shape(case_template, tmp_path, cell):
    path = write_case(case_template, cell, tmp_path)
    print(path.read_text())
    header, ports, devices = parse(path)
    assert header == f"* made by: python -m estuary schematic {cell}"
    assert ports == ["A", "Y", "VDD", "VDDH", "VSS"]
    assert len(devices) == DEVICE_COUNTS[cell]


def test_device_line(case_template, tmp_path):
    lines = write_case(case_template, "LSUP_X1", tmp_path).read_text().splitlines()
    assert "XMNI AN A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1" in lines
    assert "XMN1 X A VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1" in lines


@pytest.mark.parametrize("cell", sorted(DEVICE_COUNTS))
def test_rebuild_is_byte_equal(case_template, tmp_path, cell):
    first = write_case(case_template, cell, tmp_path / "first")
    second = write_case(case_template, cell, tmp_path / "second")
    assert first.read_bytes() == second.read_bytes()


@pytest.mark.parametrize("cell", sorted(DEVICE_COUNTS))
def test_vddh_domain_is_hv(case_template, tmp_path, cell):
    devices = parse(write_case(case_template, cell, tmp_path))[2]
    print(f"{cell}: nets reached from VDDH: {sorted(vddh_nets(devices))}")
    assert thin_devices_on_vddh(devices) == []


@pytest.mark.parametrize("cell", sorted(DEVICE_COUNTS))
def test_committed_vddh_domain_is_hv(cell):
    devices = parse(ROOT / "cells" / f"{cell}.spice")[2]
    assert len(devices) == DEVICE_COUNTS[cell]
    assert thin_devices_on_vddh(devices) == []


@pytest.mark.parametrize("name, model", [("MNO", "sg13_lv_nmos"), ("MN1", "sg13_lv_nmos"), ("MP1", "sg13_lv_pmos")])
def test_swapped_device_is_caught(case_template, tmp_path, name, model):
    # Swap one hv device of LSUP to lv in a copy, so the check is shown to catch it
    topology = topology_for("LSUP_X1")
    devices = tuple(dataclasses.replace(device, model=model) if device.name == name else device for device in topology.devices)
    swapped = dataclasses.replace(topology, devices=devices)

    found = thin_devices_on_vddh(parse(write_case(case_template, "LSUP_X1", tmp_path, swapped))[2])
    print(f"{name} as {model}: caught {found}")
    assert found == [name]


@pytest.mark.parametrize("cell", sorted(DEVICE_COUNTS))
def test_committed_schematic_matches_rebuild(tmp_path, cell):
    print(f"rebuilding {cell} with python -m estuary schematic {cell}")
    result = run_cli("schematic", cell, "--to", str(tmp_path))
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert (tmp_path / f"{cell}.spice").read_bytes() == (ROOT / "cells" / f"{cell}.spice").read_bytes()


def test_cli_writes_and_reports(tmp_path):
    result = run_cli("schematic", "LSDN_X1", "--to", str(tmp_path), "--template", str(CASE_TEMPLATE), "--sizes", str(CASES / "sizes"))
    print(result.stdout)
    assert result.returncode == 0
    assert "wrote" in result.stdout and "(4 devices)" in result.stdout
    assert (tmp_path / "LSDN_X1.spice").exists()


def test_cli_prints_sizes():
    result = run_cli("sizes", "LSUP_X1", "--template", str(CASE_TEMPLATE), "--sizes", str(CASES / "sizes"))
    print(result.stdout)
    assert result.returncode == 0
    assert "in_n_w    2\n" in result.stdout


@pytest.mark.parametrize(
    "arguments, words",
    [
        (("sizes", "LSUP_X1", "--template", "missing/double_row.json"), "missing/double_row.json: file is missing"),
        (("schematic", "LSUP_X9", "--template", str(CASE_TEMPLATE)), "no topology for cell LSUP_X9"),
        (("sizes", "LSUP_X1", "--template", str(CASES / "template" / "garbled.json")), "garbled.json: is not valid JSON"),
        (("sizes", "LSUP_X1", "--template", str(CASE_TEMPLATE), "--sizes", str(CASES / "template")), "LSUP_X1.json: file is missing"),
    ],
)
def test_cli_error_is_clear(arguments, words):
    result = run_cli(*arguments)
    print(result.stderr)
    assert result.returncode == 1
    assert words in result.stderr
    assert "Traceback" not in result.stderr
