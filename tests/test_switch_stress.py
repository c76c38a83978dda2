import subprocess
import sys
from pathlib import Path

import pytest

from sar7 import switch_stress

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "switch_stress"
CELL = str(CASES / "pair.spice")
DECK = str(CASES / "deck.sp")


def run(data, capsys, vdd="1.8", figures=None, cell=CELL, deck=DECK, environ=None):
    argv = ["--cell", cell, "--deck", deck, "--data", data]
    if vdd is not None:
        argv += ["--vdd", vdd]
    if figures is not None:
        argv += ["--figures", figures]
    status = switch_stress.main(argv, {"SIGNOFF_DIR": str(CASES)} if environ is None else environ)
    out, err = capsys.readouterr()
    return status, out, err


def printed(out):
    return dict(line.split(" = ") for line in out.splitlines() if " = " in line)


# NETLISTS

def test_cell_devices():
    name, ports, devices = switch_stress.read_cell(CELL)
    assert name == "pair"
    assert ports == ["a", "b", "clk", "vdd", "vss"]
    assert [(device.name, device.kind, device.nodes) for device in devices] == [
        ("xn1", "fet", ("a", "clk", "m")),
        ("xp1", "fet", ("m", "b", "vdd")),
        ("xc1", "cap", ("m", "vss")),
    ]


def test_instances_keep_their_port_order():
    instances = switch_stress.read_instances(DECK, "pair", ["a", "b", "clk", "vdd", "vss"])
    assert instances["xone"] == {"a": "in", "b": "out", "clk": "clk", "vdd": "vdd", "vss": "0"}
    assert instances["xtwo"] == {"a": "out", "b": "in", "clk": "clk", "vdd": "vdd", "vss": "0"}


# STRESS

def test_half_supply(capsys):
    status, out, _ = run("half_supply.txt", capsys)
    assert status == 0
    assert printed(out)["stress_over_vdd"] == "0.50000"
    assert "xone xn1 vgd 0.9000 V at 1.000 ns" in out


def test_factor_of_two_in_the_supply(capsys):
    status, out, _ = run("half_supply.txt", capsys, vdd="0.9")
    assert status == 0
    assert printed(out)["stress_over_vdd"] == "1.00000"


def test_supply_from_environment(capsys):
    status, out, _ = run("half_supply.txt", capsys, vdd=None,
                         environ={"SIGNOFF_DIR": str(CASES), "SIGNOFF_VDD": "1.62"})
    assert status == 0
    assert printed(out)["stress_over_vdd"] == f"{0.9 / 1.62:.5f}"


def test_swapped_ports(capsys):
    # xtwo has in on its pfet gate, so its 1.2 V beats the 1.1 V across xone's nfet
    status, out, _ = run("swapped.txt", capsys)
    assert status == 0
    assert "xtwo xp1 vgs 1.2000 V" in out
    assert printed(out)["stress_over_vdd"] == f"{1.2 / 1.8:.5f}"


@pytest.mark.parametrize("data, worst", [
    ("larger_first.txt", "xone xn1 vgd 1.5000 V at 1.000 ns"),
    ("larger_last.txt", "xone xp1 vgs 1.5000 V at 2.000 ns"),
])
def test_worst_in_both_orders(data, worst, capsys):
    status, out, _ = run(data, capsys)
    assert status == 0
    assert worst in out
    assert printed(out)["stress_over_vdd"] == f"{1.5 / 1.8:.5f}"


def test_bulk_is_left_out(capsys):
    # 3 V on the pfet bulk, 0.4 V across the capacitor and the nfet
    status, out, _ = run("bulk.txt", capsys)
    assert status == 0
    assert printed(out)["stress_over_vdd"] == f"{0.4 / 1.8:.5f}"


# BENCH FIGURES

@pytest.mark.parametrize("figures", ["figures.txt", "figures_reversed.txt"])
def test_bench_figures_in_both_orders(figures, capsys):
    status, out, _ = run("half_supply.txt", capsys, figures=figures)
    assert status == 0
    values = printed(out)
    assert float(values["ron_max_ohm"]) == pytest.approx(72.0)
    assert float(values["pedestal_spread_mv"]) == pytest.approx(0.3)
    assert float(values["droop_mv"]) == pytest.approx(0.4)


# FAILURES

@pytest.mark.parametrize("arguments, message", [
    ({"data": "absent.txt"}, "absent.txt"),
    ({"data": "empty.txt"}, "empty"),
    ({"data": "no_column.txt"}, "v(xtwo.m)"),
    ({"data": "garbled.txt"}, "not a number"),
    ({"data": "backwards.txt"}, "does not increase"),
    ({"data": "half_supply.txt", "vdd": None}, "no supply"),
    ({"data": "half_supply.txt", "vdd": "x"}, "not a number"),
    ({"data": "half_supply.txt", "vdd": "0"}, "not positive"),
    ({"data": "half_supply.txt", "deck": str(CASES / "no_instance.sp")}, "no instance of pair"),
    ({"data": "half_supply.txt", "cell": str(CASES / "resistor.spice")}, "r1"),
    ({"data": "half_supply.txt", "figures": "figures_short.txt"}, "droop_high_mv"),
    ({"data": "half_supply.txt", "figures": "figures_negative.txt"}, "not positive"),
    ({"data": "half_supply.txt", "figures": "figures_garbled.txt"}, "pedestal_06_mv is not a number"),
    ({"data": "half_supply.txt", "figures": "absent.txt"}, "absent.txt"),
])
def test_errors(arguments, message, capsys):
    status, out, err = run(capsys=capsys, **arguments)
    assert status != 0
    assert message in err
    assert " = " not in out


def test_as_module():
    command = [sys.executable, "-m", "sar7.switch_stress", "--cell", CELL, "--deck", DECK,
               "--data", "swapped.txt", "--figures", "figures.txt"]
    environ = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(CASES), "SIGNOFF_VDD": "1.8"}
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environ)
    assert result.returncode == 0, result.stderr
    assert f"stress_over_vdd = {1.2 / 1.8:.5f}\n" in result.stdout

    result = subprocess.run(command[:-4] + ["--data", "garbled.txt"], cwd=ROOT, capture_output=True,
                            text=True, env=environ)
    assert result.returncode != 0
    assert " = " not in result.stdout
