import pytest

from wignull import corners, netlist
from wignull.corners import CornerError
from wignull.netlist import NetlistError

DECK = """* two levels
.subckt inner A B
XM1 A B 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
R1 A
+ B 1k
.ends inner
.subckt outer P Q
XI1 P N inner
XI2 N Q inner $ second copy
.ends outer
XTOP IN OUT outer
"""


def test_flatten_names_paths_and_maps_nets_to_the_top():
    subcircuits, top = netlist.parse(DECK)

    devices = {device.path: device for device in netlist.flatten(subcircuits, top)}

    assert set(devices) == {"xtop.xi1.xm1", "xtop.xi1.r1", "xtop.xi2.xm1", "xtop.xi2.r1"}
    assert devices["xtop.xi1.xm1"].nets[:2] == ["in", "xtop.n"]
    assert devices["xtop.xi2.r1"].nets == ["xtop.n", "out"]
    assert devices["xtop.xi2.xm1"].element.is_mosfet


@pytest.mark.parametrize("text", [
    ".subckt a X\n.subckt b Y\n.ends b\n.ends a\n",
    ".subckt a X\nR1 X 0 1k\n",
    "+ continued\n",
    "XTOP IN OUT missing\n",
    ".subckt a X Y\n.ends a\nXTOP IN a\n",
])
def test_netlist_refuses_broken_structure(text):
    with pytest.raises(NetlistError):
        subcircuits, top = netlist.parse(text)
        netlist.flatten(subcircuits, top)


def test_corner_header_picks_process_passives_temperature_and_supply(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "slow"\nprocess = "ss"\nvdd = 1.62\ntemp = -20\nres = "high"\ncap = "low"\n')

    corner = corners.find("slow", [limits])
    header = corner.header(models="/models")

    assert "/models/continuous/parameters_fet_ss.spice" in header
    assert "/models/rescap/res_high__cap_low.spice" in header
    assert ".temp -20\n" in header and ".param vdd=1.62\n" in header


@pytest.mark.parametrize("entry", [
    'name = "x"\nprocess = "sx"\nvdd = 1.8\ntemp = 27\n',
    'name = "x"\nprocess = "tt"\ntemp = 27\n',
    'name = "x"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\nres = "hot"\n',
])
def test_corners_refuse_incomplete_or_unknown_definitions(tmp_path, entry):
    limits = tmp_path / "limits.toml"
    limits.write_text("[[corner]]\n" + entry)

    with pytest.raises(CornerError):
        corners.find("x", [limits])


def test_crossings_hold_every_locked_corner_and_eight_more():
    names = list(corners.every())

    assert names[:3] == ["tt", "slow_cold", "fast_hot"]
    assert len(names) == 11
    assert "ff_cold_high_passives" in names
