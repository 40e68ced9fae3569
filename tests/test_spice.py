"""Known-answer tests of the ngspice helpers."""

import pytest

import spice

LOG = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        1.2
xdl.xstart.ck1                     1.13419e-07
vdd#branch                        -1.49649e-07

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        1.2
xdl.xstart.ck1                             1.2

"""


def test_operating_point_takes_the_first_solution_without_currents():
    assert spice.operating_point(LOG) == {"vdd": 1.2, "xdl.xstart.ck1": 1.13419e-07}


def test_a_log_without_a_solution_fails():
    with pytest.raises(spice.SpiceError):
        spice.operating_point("Note: No compatibility mode selected!\n")


def test_nodesets_go_ahead_of_the_control_block():
    deck = "title\n.subckt inv a y\n.ends\nx1 a y inv\n.control\ntran 1p 1n\n.endc\n.end\n"
    got = spice.with_nodesets(deck, {"a": 1.2, "x1.n1": 0.5})
    assert got == deck.replace(".control", ".nodeset v(a)=1.2 v(x1.n1)=0.5\n.control")


def test_nodesets_go_ahead_of_the_end_without_a_control_block():
    got = spice.with_nodesets("title\nr1 a 0 1k\n.tran 1p 1n\n.end\n", {"a": 0.6})
    assert got.endswith(".nodeset v(a)=0.6\n.end\n")
