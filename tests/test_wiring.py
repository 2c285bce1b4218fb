import pytest

from glass_ear import wiring

NETLIST = """* macro
.subckt glass_ear A B VSS
xleft A mid VSS left
xright mid B VSS right
.ends glass_ear
"""

LEFT = """.subckt left P Q VSS
C0 P VSS 1e-15
C1 Q VSS 2e-15
.ends
"""

RIGHT = """.subckt right P Q VSS
C0 P VSS 3e-15
C1 P Q 0.5e-15
.ends
"""

MACRO = """.subckt glass_ear A B VSS
C0 A VSS 1.5e-15
C1 mid VSS 6e-15
C2 mid B 0.5e-15
C3 B A 0.25e-15
.ends
"""


def test_wiring_is_the_macro_less_its_cells():
    figures = wiring.wiring(MACRO, {"left": LEFT, "right": RIGHT}, NETLIST)
    assert figures == pytest.approx({"A": 0.75, "mid": 1.0, "B": 0.25})


def test_a_cell_without_extraction_is_refused():
    with pytest.raises(wiring.WiringError, match="no extraction of right"):
        wiring.wiring(MACRO, {"left": LEFT}, NETLIST)


def test_an_unparsed_capacitor_is_refused():
    with pytest.raises(wiring.WiringError, match="unparsed capacitor"):
        wiring.wiring(MACRO.replace("C0 A VSS 1.5e-15", "C0 A VSS"), {"left": LEFT, "right": RIGHT}, NETLIST)
