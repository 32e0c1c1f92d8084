import pathlib

import pytest

from shodac import sharing

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def run(monkeypatch, capsys, path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    code = sharing.main()
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, number = line.partition(" = ")
        figures[name] = float(number)
    return code, figures


def test_known_totals(monkeypatch, capsys):
    code, figures = run(monkeypatch, capsys, CASES / "sharing_known.spice")
    assert code == 0
    assert figures["c1_ff"] == pytest.approx(7.5, abs=1e-4)
    assert figures["vdac_ff"] == pytest.approx(7.2, abs=1e-4)
    assert figures["cd_ff"] == pytest.approx(7.4, abs=1e-4)
    assert figures["coupling_ff"] == pytest.approx(2.0, abs=1e-4)
    assert figures["vdac_effective_ff"] == pytest.approx(3.2, abs=1e-4)
    assert figures["difference_ff"] == pytest.approx(4.3, abs=1e-4)


# swapped names: (c1, vdac, cd, coupling between the new c1top and vdac, difference)
@pytest.mark.parametrize("first, second, expected", [
    ("xdac_c1top", "xdac_vdac", (7.2, 7.5, 7.4, 2.0, 3.9)),
    ("xdac_vdac", "xdac_cdtop", (7.5, 7.4, 7.2, 0.5, 1.1)),
])
def test_largest_difference_in_either_order(monkeypatch, capsys, tmp_path, first, second, expected):
    text = (CASES / "sharing_known.spice").read_text()
    swapped = text.replace(first, "@").replace(second, first).replace("@", second)
    (tmp_path / "swapped.spice").write_text(swapped)
    code, figures = run(monkeypatch, capsys, tmp_path / "swapped.spice")
    assert code == 0
    names = ("c1_ff", "vdac_ff", "cd_ff", "coupling_ff", "difference_ff")
    assert [figures[name] for name in names] == pytest.approx(list(expected), abs=1e-4)


def test_balanced_nodes(monkeypatch, capsys, tmp_path):
    lines = ["C0 xdac_c1top VSS 5f", "C1 xdac_c1top xdac_vdac 1f", "C2 xdac_vdac VSS 7f",
             "C3 xdac_cdtop VSS 6f"]
    (tmp_path / "balanced.spice").write_text("\n".join(lines) + "\n")
    code, figures = run(monkeypatch, capsys, tmp_path / "balanced.spice")
    assert code == 0
    assert figures["vdac_effective_ff"] == pytest.approx(6.0, abs=1e-4)
    assert figures["difference_ff"] == pytest.approx(0.0, abs=1e-4)


def test_spice_suffixes():
    assert sharing.value("2f") == pytest.approx(2e-15)
    assert sharing.value("0.5fF") == pytest.approx(0.5e-15)
    assert sharing.value("1p") == pytest.approx(1e-12)
    assert sharing.value("3.1e-15") == pytest.approx(3.1e-15)


@pytest.mark.parametrize("name", ["sharing_no_cd.spice", "sharing_garbled.spice", "missing.spice"])
def test_bad_netlists_fail(monkeypatch, capsys, name):
    code, figures = run(monkeypatch, capsys, CASES / name)
    assert code != 0
    assert "difference_ff" not in figures


def test_no_netlist_given(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert sharing.main() != 0


def test_netlist_without_capacitors(tmp_path):
    with pytest.raises(ValueError):
        sharing.node_capacitance([".subckt core a b", "R0 a b 1k", ".ends"], sharing.NODES.values())
