from pathlib import Path

import pytest

from sar7 import parasitics

CASES = Path(__file__).parent / "cases"


def figures(name, capsys):
    assert parasitics.main(["--netlist", str(CASES / name)], environ={}) == 0
    lines = capsys.readouterr().out.splitlines()
    return {key: float(value) for key, value in (line.split(" = ") for line in lines)}


def test_fixed_nets_only(capsys):
    # P: VSS 20, VREF 5 (written node first), TOPN 1; N: VSS 10, TOPP 1
    assert figures("parasitics_small.spice", capsys) == {"cp_top_p_ff": 26.0, "cp_top_n_ff": 11.0}


def test_twice_the_wiring(capsys):
    assert figures("parasitics_double.spice", capsys) == {"cp_top_p_ff": 52.0, "cp_top_n_ff": 22.0}


@pytest.mark.parametrize("text, farads", [("2.5e-14", 2.5e-14), ("25f", 25e-15), ("0.025p", 25e-15), ("1", 1.0)])
def test_values(text, farads):
    assert parasitics.farads(text) == pytest.approx(farads)


@pytest.mark.parametrize("name", ["parasitics_other_cell.spice", "parasitics_garbled.spice",
                                  "parasitics_no_topn.spice", "parasitics_moving_only.spice",
                                  "no_such_file.spice"])
def test_unusable_netlist_fails(name, capsys):
    assert parasitics.main(["--netlist", str(CASES / name)], environ={}) == 1
    assert "parasitics:" in capsys.readouterr().err


def test_no_netlist_fails(capsys):
    assert parasitics.main([], environ={}) == 1
