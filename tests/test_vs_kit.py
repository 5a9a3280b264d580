"""LSUP_X1 against the kit bench tests"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import CASES, ROOT

BENCH = ROOT / "benches" / "lsup_x1_vs_kit.py"
KIT_BENCH = ROOT / "benches" / "kit_vs.py"
STUBS = CASES / "vs_kit"
KIT_NETLIST = Path("ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi")
STDCELL_NETLIST = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
KIT_INIT = Path("ihp-sg13g2/libs.tech/ngspice/.spiceinit")
MODELS = Path("ihp-sg13g2/libs.tech/ngspice/models")
TIMEOUT = 120

# A stub run that passes every check
GOOD = {
    "lsup_cin_ff": 7.0,
    "kit_cin_ff": 20.0,
    "load_ff": 35.0,
    "lsup_tpd_ns": 0.5,
    "kit_tpd_ns": 0.8,
    "lsup_energy_fj": 900.0,
    "kit_energy_fj": 600.0,
}


def log_text(figures, extra=""):
    lines = [f"{name} = {value}" for name, value in figures.items()]
    return "Circuit: stub\n" + "\n".join(lines) + "\n" + extra


def fake_kit(folder, netlist="sg13g2_io.spi"):
    """A PDK_ROOT with stub IO and standard-cell netlists and a start-up file."""
    root = folder / "pdk"
    for path in (KIT_NETLIST, STDCELL_NETLIST, KIT_INIT):
        (root / path).parent.mkdir(parents=True)
    shutil.copy(STUBS / netlist, root / KIT_NETLIST)
    shutil.copy(STUBS / "sg13g2_stdcell.spice", root / STDCELL_NETLIST)
    (root / KIT_INIT).write_text("* stub start-up file\n", encoding="utf-8")
    return root


def run_bench(folder, pdk_root, output="", exit_code=0, cell="LSUP_X1.spice", stub=True, header=None, unset=(),
              script=BENCH, arguments=()):
    run_dir = folder / "run"
    run_dir.mkdir(exist_ok=True)
    if header is None:
        header = "* stub header\n.param vdd=1.2\n.param vddh=3.3\n"
    (run_dir / "header.spice").write_text(header, encoding="utf-8")
    shutil.copy(STUBS / cell if isinstance(cell, str) else cell, run_dir / "cells.spice")

    # point the bench at its run folder and, for a stub run, at the stub ngspice
    environment = os.environ | {
        "SIGNOFF_HEADER": str(run_dir / "header.spice"),
        "SIGNOFF_NETLIST": str(run_dir / "cells.spice"),
        "SIGNOFF_DIR": str(run_dir),
        "SIGNOFF_CORNER": "stub",
        "PDK_ROOT": str(pdk_root),
        "STUB_OUTPUT": output,
        "STUB_EXIT": str(exit_code),
    }
    if stub:
        environment["PATH"] = f"{STUBS / 'bin'}{os.pathsep}{environment['PATH']}"
    for name in unset:
        environment.pop(name, None)

    print(f"$ {' '.join([script.name, *arguments])} in {run_dir}" + (" (stub ngspice)" if stub else ""))
    try:
        done = subprocess.run(
            [sys.executable, str(script), *arguments], cwd=ROOT, env=environment, capture_output=True, text=True,
            timeout=TIMEOUT,
        )
    except subprocess.TimeoutExpired:
        pytest.fail(f"{script.name} ran past {TIMEOUT} s")
    print(f"  exit {done.returncode}\n" + done.stdout + done.stderr)
    return done


def printed(done):
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name.strip()] = float(value)
    return figures


def assert_fails(done, *words):
    assert done.returncode != 0, "the bench passed"
    assert "tpd_ratio" not in done.stdout and "energy_ratio" not in done.stdout
    for word in words:
        assert word in done.stderr, f"no '{word}' in the message"


# Ratio arithmetic

# LSUP_X1 over the kit, so a swapped ratio lands on the other side of 1.0 in each order
@pytest.mark.parametrize(
    "lsup_tpd, kit_tpd, lsup_energy, kit_energy",
    [(0.5, 0.8, 900.0, 600.0), (0.8, 0.5, 600.0, 900.0)],
    ids=["lsup_faster_kit_leaner", "kit_faster_lsup_leaner"],
)
def test_ratios_are_lsup_over_kit(tmp_path, lsup_tpd, kit_tpd, lsup_energy, kit_energy):
    figures = GOOD | {
        "lsup_tpd_ns": lsup_tpd, "kit_tpd_ns": kit_tpd, "lsup_energy_fj": lsup_energy, "kit_energy_fj": kit_energy,
    }
    done = run_bench(tmp_path, fake_kit(tmp_path), log_text(figures))
    assert done.returncode == 0
    result = printed(done)
    assert result["tpd_ratio"] == pytest.approx(lsup_tpd / kit_tpd, rel=1e-5)
    assert result["energy_ratio"] == pytest.approx(lsup_energy / kit_energy, rel=1e-5)
    for name, value in figures.items():
        assert result[name] == pytest.approx(value, rel=1e-5)


# Slower edge on real ngspice

# Each cell is a delay stub behind an input capacitor, with a resistor on its high supply. The AND stub rises with
# its late copy and the OR stub falls with it, so tpd is the late delay in each order, and the energy is
# VDDH^2 / R over the 10 ns from trise to tstop.
def delay_cell(subcircuit, pins, stub, capacitor, late, resistor):
    """A cell around a delay stub, with pins a, y, vin, vout and vss named in that order."""
    a, y, vin, vout, vss = pins
    lines = [
        subcircuit,
        f"CIN {a} {vss} {capacitor}",
        f"RHIGH {vout} {vss} {resistor}",
        f"xstub {' '.join(pins)} {stub} early=0.1n late={late}",
        ".ends",
    ]
    return "\n".join(lines) + "\n" + (CASES / "benches" / f"{stub}.sp").read_text(encoding="utf-8")


@pytest.mark.parametrize(
    "lsup_stub, kit_stub, lsup_late, kit_late, lsup_ohms, kit_ohms",
    [("delay_and", "delay_or", 0.3, 0.5, 100e3, 50e3), ("delay_or", "delay_and", 0.5, 0.3, 50e3, 100e3)],
    ids=["lsup_slow_rise", "lsup_slow_fall"],
)
def test_slower_edge_and_energy_on_ngspice(tmp_path, lsup_stub, kit_stub, lsup_late, kit_late, lsup_ohms, kit_ohms):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")

    # wire both stubs in the ports' own orders
    root = fake_kit(tmp_path)
    (root / KIT_NETLIST).write_text(
        delay_cell(
            ".subckt sg13g2_LevelUp vdd iovdd vss i o", ("i", "o", "vdd", "iovdd", "vss"),
            kit_stub, "20f", f"{kit_late}n", kit_ohms,
        ),
        encoding="utf-8",
    )
    lsup = tmp_path / "LSUP_X1_delay.spice"
    lsup.write_text(
        delay_cell(
            ".subckt LSUP_X1 A Y VDD VDDH VSS", ("A", "Y", "VDD", "VDDH", "VSS"),
            lsup_stub, "7f", f"{lsup_late}n", lsup_ohms,
        ),
        encoding="utf-8",
    )

    done = run_bench(tmp_path, root, cell=lsup, stub=False)
    assert done.returncode == 0
    result = printed(done)
    assert result["lsup_cin_ff"] == pytest.approx(7.0, rel=0.03)
    assert result["load_ff"] == pytest.approx(5 * result["lsup_cin_ff"], rel=1e-3)
    assert result["lsup_tpd_ns"] == pytest.approx(lsup_late, abs=0.01)
    assert result["kit_tpd_ns"] == pytest.approx(kit_late, abs=0.01)
    assert result["lsup_energy_fj"] == pytest.approx(3.3**2 / lsup_ohms * 10e-9 * 1e15, rel=0.01)
    assert result["tpd_ratio"] == pytest.approx(lsup_late / kit_late, rel=0.03)
    assert result["energy_ratio"] == pytest.approx(kit_ohms / lsup_ohms, rel=0.01)


# Deck

def test_deck_reads_kit_in_place_with_its_port_order(tmp_path):
    root = fake_kit(tmp_path, "sg13g2_io_reordered.spi")
    done = run_bench(tmp_path, root, log_text(GOOD))
    assert done.returncode == 0
    deck = (tmp_path / "run" / "stub_deck.sp").read_text(encoding="utf-8")
    assert f'.include "{root / KIT_NETLIST}"' in deck
    assert f'.include "{tmp_path / "run" / "header.spice"}"' in deck
    assert f'.include "{tmp_path / "run" / "cells.spice"}"' in deck
    assert "XKIT a_kit y_kit vddh_kit vdd_kit 0 sg13g2_LevelUp" in deck
    assert "XLSUP a_lsup y_lsup vdd_lsup vddh_lsup 0 LSUP_X1" in deck
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text(encoding="utf-8")


# Failed simulations

@pytest.mark.parametrize(
    "output, exit_code, words",
    [
        (log_text(GOOD), 1, ["exited with 1"]),
        (log_text(GOOD, "Error: unknown subckt: x0 a y vss vss nokit_nmos\n"), 0, ["unknown subckt"]),
        (log_text(GOOD, "Timestep too small; time = 1.2e-09\n"), 0, ["Timestep too small"]),
        (log_text(GOOD, "meas tran kit_y_fall when v(y_kit)=1.65 fall=1 failed!\n"), 0, ["failed!"]),
        ("", 0, ["printed no lsup_cin_ff"]),
    ],
    ids=["exit_code", "error_line", "timestep", "failed_measure", "empty_log"],
)
def test_failed_simulation_exits_nonzero(tmp_path, output, exit_code, words):
    done = run_bench(tmp_path, fake_kit(tmp_path), output, exit_code)
    assert_fails(done, *words)


@pytest.mark.parametrize("cell, name", [("lsup", "LSUP_X1"), ("kit", "sg13g2_LevelUp")])
def test_cell_that_does_not_switch_fails(tmp_path, cell, name):
    figures = {key: value for key, value in GOOD.items() if key != f"{cell}_tpd_ns"}
    done = run_bench(tmp_path, fake_kit(tmp_path), log_text(figures | {f"{cell}_switched": 0}))
    assert_fails(done, name, "did not swing")


@pytest.mark.parametrize(
    "line, words",
    [
        ("kit_tpd_ns = 7.3e-01x", ["kit_tpd_ns is not a number"]),
        ("kit_tpd_ns = nan", ["kit_tpd_ns = nan"]),
        ("kit_energy_fj = -1.0e+03", ["kit_energy_fj = -1000"]),
        ("lsup_tpd_ns = 0", ["lsup_tpd_ns = 0"]),
    ],
    ids=["garbled", "nan", "negative", "zero"],
)
def test_bad_figure_fails(tmp_path, line, words):
    name = line.split()[0]
    figures = {key: value for key, value in GOOD.items() if key != name}
    done = run_bench(tmp_path, fake_kit(tmp_path), log_text(figures, line + "\n"))
    assert_fails(done, *words)


def test_figure_printed_twice_fails(tmp_path):
    done = run_bench(tmp_path, fake_kit(tmp_path), log_text(GOOD, "kit_tpd_ns = 0.9\n"))
    assert_fails(done, "kit_tpd_ns was printed twice")


# The load must be 5 x lsup_cin_ff within 0.1%
@pytest.mark.parametrize("scale, passes", [(1.0009, True), (1.0011, False), (0.9991, True), (0.9989, False)])
def test_load_follows_cin(tmp_path, scale, passes):
    done = run_bench(tmp_path, fake_kit(tmp_path), log_text(GOOD | {"load_ff": 35.0 * scale}))
    if passes:
        assert done.returncode == 0
    else:
        assert_fails(done, "not 5 x lsup_cin_ff")


def test_real_ngspice_error_exits_nonzero(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    models = root / MODELS
    if not (root / KIT_NETLIST).is_file():
        pytest.fail(f"the kit's IO netlist is not at {root / KIT_NETLIST}")
    header = (
        f".lib {models}/cornerMOSlv.lib mos_tt\n.lib {models}/cornerMOShv.lib mos_tt\n"
        ".temp 25\n.param vdd=1.2\n.param vddh=3.3\n"
    )
    done = run_bench(tmp_path, root, cell="LSUP_X1_unknown_device.spice", stub=False, header=header)
    assert_fails(done, "ngspice reported", "unknown subckt", "nokit_nmos")


# Missing inputs

def test_missing_kit_netlist_fails(tmp_path):
    root = fake_kit(tmp_path)
    (root / KIT_NETLIST).unlink()
    done = run_bench(tmp_path, root, log_text(GOOD))
    assert_fails(done, "the kit's IO netlist", str(KIT_NETLIST))
    assert not (tmp_path / "run" / "stub_deck.sp").exists()


def test_missing_kit_start_up_file_fails(tmp_path):
    root = fake_kit(tmp_path)
    (root / KIT_INIT).unlink()
    done = run_bench(tmp_path, root, log_text(GOOD))
    assert_fails(done, "start-up file", ".spiceinit")


def test_kit_netlist_without_levelup_fails(tmp_path):
    done = run_bench(tmp_path, fake_kit(tmp_path, "sg13g2_io_no_levelup.spi"), log_text(GOOD))
    assert_fails(done, "no .subckt sg13g2_LevelUp")


def test_unexpected_lsup_ports_fail(tmp_path):
    done = run_bench(tmp_path, fake_kit(tmp_path), log_text(GOOD), cell="LSUP_X1_extra_port.spice")
    assert_fails(done, "LSUP_X1", "iso")


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "PDK_ROOT"])
def test_missing_setting_fails(tmp_path, name):
    done = run_bench(tmp_path, fake_kit(tmp_path), log_text(GOOD), unset=[name])
    assert_fails(done, f"${name} is not set")


# Kit cells beside the other built cells

BUFFER_GOOD = {name.replace("lsup_", "cell_"): value for name, value in GOOD.items()} | {
    "kit_rise_ns": 0.8, "kit_fall_ns": 0.7, "input_slew_ns": 0.1,
}


def typical_header(models, libraries=("cornerMOSlv.lib mos_tt", "cornerMOShv.lib mos_tt")):
    lines = [f".lib {models}/{library}" for library in libraries]
    return "\n".join(lines) + "\n.temp 25\n.param vdd=1.2\n.param vddh=3.3\n"


def real_kit():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    for path in (KIT_NETLIST, STDCELL_NETLIST, KIT_INIT):
        if not (root / path).is_file():
            pytest.fail(f"the kit has no {root / path}")
    return root


def test_buffer_deck_drives_only_vdd(tmp_path):
    root = fake_kit(tmp_path)
    done = run_bench(tmp_path, root, log_text(BUFFER_GOOD), cell="ISO_AND_X1.spice", script=KIT_BENCH,
                     arguments=("sg13g2_buf_1", "ISO_AND_X1"))
    assert done.returncode == 0
    deck = (tmp_path / "run" / "stub_deck.sp").read_text(encoding="utf-8")
    assert f'.include "{root / STDCELL_NETLIST}"' in deck
    assert "XKIT y_kit a_kit vdd_kit 0 sg13g2_buf_1" in deck
    assert "XCELL a_cell 0 y_cell vdd_cell 0 ISO_AND_X1" in deck
    assert "VDDH_KIT" not in deck and "VDDH_CELL" not in deck
    assert "let power = -(v(vdd_kit) * i(vdd_KIT))" in deck
    assert "let swing_y = v(vdd_kit)[0]" in deck
    assert "print input_slew_ns" in deck and "print kit_rise_ns" in deck and "print kit_fall_ns" in deck
    result = printed(done)
    assert result["tpd_ratio"] == pytest.approx(0.5 / 0.8, rel=1e-5)
    for name in ("kit_rise_ns", "kit_fall_ns", "input_slew_ns"):
        assert result[name] == pytest.approx(BUFFER_GOOD[name], rel=1e-5)


@pytest.mark.parametrize("name", ["kit_rise_ns", "kit_fall_ns", "input_slew_ns"])
def test_buffer_without_an_edge_figure_fails(tmp_path, name):
    figures = {key: value for key, value in BUFFER_GOOD.items() if key != name}
    done = run_bench(tmp_path, fake_kit(tmp_path), log_text(figures), cell="ISO_AND_X1.spice", script=KIT_BENCH,
                     arguments=("sg13g2_buf_1", "ISO_AND_X1"))
    assert_fails(done, f"printed no {name}")


def test_leveldown_deck(tmp_path):
    root = fake_kit(tmp_path, "sg13g2_io_leveldown.spi")
    figures = {name: value for name, value in BUFFER_GOOD.items() if not name.endswith(("rise_ns", "fall_ns", "slew_ns"))}
    done = run_bench(tmp_path, root, log_text(figures), cell="LSDN_X1.spice", script=KIT_BENCH,
                     arguments=("sg13g2_LevelDown", "LSDN_X1"))
    assert done.returncode == 0
    run_dir = tmp_path / "run"
    deck = (run_dir / "stub_deck.sp").read_text(encoding="utf-8")

    # check the supplies, the input level of each cell and the copied kit netlist
    assert ".global sub!\nVSUB_KIT sub! 0 0\n" in deck
    assert "XKIT vdd_kit 0 vddh_kit 0 a_kit y_kit sg13g2_LevelDown" in deck
    assert "VA_KIT a_kit 0 pwl(0 0 {trise} 0 {trise+ramp} {vddh} {tfall} {vddh} {tfall+ramp} 0)" in deck
    assert "VA_CELL a_cell 0 pwl(0 0 {trise} 0 {trise+ramp} {vddh} {tfall} {vddh} {tfall+ramp} 0)" in deck
    assert "let swing_a = v(vddh_cell)[0]\nlet swing_y = v(vdd_cell)[0]" in deck
    assert f'.include "{run_dir / "sg13g2_io.spi"}"' in deck
    copy = (run_dir / "sg13g2_io.spi").read_text(encoding="utf-8")
    assert "* left out for ngspice: XDN iovss core dantenna" in copy
    assert "\nXDP core iovdd dpantenna" in copy


def test_leveldown_without_its_diode_fails(tmp_path):
    root = fake_kit(tmp_path, "sg13g2_io_leveldown.spi")
    netlist = root / KIT_NETLIST
    netlist.write_text(netlist.read_text(encoding="utf-8").replace("XDN ", "XDA "), encoding="utf-8")
    done = run_bench(tmp_path, root, log_text(GOOD), cell="LSDN_X1.spice", script=KIT_BENCH,
                     arguments=("sg13g2_LevelDown", "LSDN_X1"))
    assert_fails(done, "holds no XDN in sg13g2_SecondaryProtection to leave out")
    assert not (tmp_path / "run" / "stub_deck.sp").exists()


@pytest.mark.parametrize("arguments, words", [
    (("nokit_buf", "LSUP_X1"), "no kit cell nokit_buf"),
    (("sg13g2_buf_1", "NOKIT_X1"), "no topology for cell NOKIT_X1"),
    (("sg13g2_buf_1",), "usage: python3 benches/kit_vs.py KIT_CELL CELL"),
])
def test_unknown_or_missing_cell_fails(tmp_path, arguments, words):
    done = run_bench(tmp_path, fake_kit(tmp_path), log_text(GOOD), script=KIT_BENCH, arguments=arguments)
    assert_fails(done, words)


def test_missing_stdcell_netlist_fails(tmp_path):
    root = fake_kit(tmp_path)
    (root / STDCELL_NETLIST).unlink()
    done = run_bench(tmp_path, root, log_text(BUFFER_GOOD), script=KIT_BENCH, arguments=("sg13g2_buf_1", "LSUP_X1"))
    assert_fails(done, "the kit's standard-cell netlist", str(STDCELL_NETLIST))


# The kit buffer on ngspice against the kit's Liberty: a 7 fF stub cell gives it a 35 fF load
def test_buffer_delay_matches_its_liberty(tmp_path):
    from estuary import comparison

    root = real_kit()
    lsup = tmp_path / "LSUP_X1_delay.spice"
    lsup.write_text(
        delay_cell(".subckt LSUP_X1 A Y VDD VDDH VSS", ("A", "Y", "VDD", "VDDH", "VSS"), "delay_and", "7f", "0.3n", 100e3),
        encoding="utf-8",
    )
    done = run_bench(tmp_path, root, cell=lsup, stub=False, header=typical_header(root / MODELS), script=KIT_BENCH,
                     arguments=("sg13g2_buf_1", "LSUP_X1"))
    assert done.returncode == 0
    result = printed(done)
    assert result["load_ff"] == pytest.approx(35, rel=0.03)
    assert result["input_slew_ns"] == pytest.approx(0.1, rel=1e-3)
    assert result["kit_tpd_ns"] == max(result["kit_rise_ns"], result["kit_fall_ns"])

    # compare each edge with the kit's typical Liberty at the bench's own slew and load
    corner = comparison.read_config().typical
    liberty = comparison.liberty_delays(comparison.kit_paths(str(root)).lib, "sg13g2_buf_1", corner,
                                        result["input_slew_ns"], result["load_ff"])
    simulated = {"rise": result["kit_rise_ns"], "fall": result["kit_fall_ns"]}
    greater = comparison.check_liberty("LSUP_X1", simulated, liberty)
    print(f"  sg13g2_buf_1 at {result['load_ff']:.4g} fF: rise {simulated['rise']:.4g} ns against {liberty['rise']:.4g}, "
          f"fall {simulated['fall']:.4g} ns against {liberty['fall']:.4g}, greater difference {100 * greater:+.2f}%")


def test_leveldown_runs_on_ngspice(tmp_path):
    root = real_kit()
    lsdn = tmp_path / "LSDN_X1_delay.spice"
    lsdn.write_text(
        delay_cell(".subckt LSDN_X1 A Y VDD VDDH VSS", ("A", "Y", "VDDH", "VDD", "VSS"), "delay_and", "2f", "0.4n", 100e3),
        encoding="utf-8",
    )
    header = typical_header(root / MODELS, ("cornerMOSlv.lib mos_tt", "cornerMOShv.lib mos_tt", "cornerRES.lib res_typ",
                                            "cornerDIO.lib dio_tt"))
    done = run_bench(tmp_path, root, cell=lsdn, stub=False, header=header, script=KIT_BENCH,
                     arguments=("sg13g2_LevelDown", "LSDN_X1"))
    assert done.returncode == 0
    result = printed(done)
    assert result["cell_tpd_ns"] == pytest.approx(0.4, abs=0.01)
    assert 0 < result["kit_tpd_ns"] < 2
