import pytest

from shodac import merge

NETLIST = """* core, extracted by Magic
.subckt core VDD VSS A Y
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=1 l=0.15
X1 VSS A Y VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=3 as=0.4 ps=4 w=2 l=0.15
X2 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.5
X3 Y Y VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X4 Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=3 l=0.35
C0 Y VSS 1.5f
.ends
"""


def test_parallel_fingers_become_one_device():
    text, count = merge.merge(NETLIST)
    assert count == 4
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert devices[0] == "X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=4 as=0.6 ps=6 w=3 l=0.15 nf=2"
    assert len(devices) == 4


def test_other_length_gate_or_model_stays_apart():
    text, _ = merge.merge(NETLIST)
    assert "X2 Y A VSS VSS sky130_fd_pr__nfet_01v8" in text and "l=0.5 nf=1" in text
    assert "X3 Y Y VSS" in text
    assert "X4 Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt" in text
    assert "C0 Y VSS 1.5f" in text and ".subckt core VDD VSS A Y" in text


def test_garbled_device_fails():
    with pytest.raises(merge.MergeError):
        merge.merge(NETLIST.replace("w=2 l=0.15", "w=two l=0.15"))
    with pytest.raises(merge.MergeError):
        merge.merge(NETLIST.replace("w=2 l=0.15", "l=0.15"))


def test_empty_or_missing_netlist_fails(tmp_path):
    with pytest.raises(merge.MergeError):
        merge.merge("")
    with pytest.raises(merge.MergeError):
        merge.merge(".subckt core A\n.ends\n")
    with pytest.raises(FileNotFoundError):
        merge.main(["merge", str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")])
