import pytest

from gortunesizer import spice

NETLIST = """* two writers' forms
.SUBCKT cell
+ a b
xM1
+ a b a b
+ sky130_fd_pr__pfet_01v8
+ w='4.35' ad='int((nf+1)/2) * w/nf * 0.29' m='1'

XR1 a b vss sky130_fd_pr__res_high_po_1p41 l=10.5 d={ 2 * x }
.ENDS
.subckt other a
Xz a a other
.ends
"""


def test_continuations_and_expressions():
    placed = spice.instances(NETLIST, "cell")
    assert placed == {
        "xm1": (["a", "b", "a", "b"], "sky130_fd_pr__pfet_01v8",
                {"w": "4.35", "ad": "int((nf+1)/2) * w/nf * 0.29", "m": "1"}),
        "xr1": (["a", "b", "vss"], "sky130_fd_pr__res_high_po_1p41", {"l": "10.5", "d": "{ 2 * x }"}),
    }
    assert spice.pins(NETLIST, "CELL") == ["a", "b"]


def test_unclosed_quote_fails():
    with pytest.raises(ValueError, match="unclosed"):
        spice.words("X1 a b m w='4.35 l=1")


def test_node_after_parameters_fails():
    with pytest.raises(ValueError, match="node c after the parameters"):
        spice.instances(".subckt cell a\nX1 a b m w=1 c\n.ends\n", "cell")


def test_an_instance_placed_twice_fails():
    with pytest.raises(ValueError, match="placed twice"):
        spice.instances(".subckt cell a\nX1 a m\nx1 a m\n.ends\n", "cell")


def test_missing_cell_fails():
    with pytest.raises(ValueError, match="no subcircuit nocell"):
        spice.pins(NETLIST, "nocell")
