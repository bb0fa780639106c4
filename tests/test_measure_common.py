# ==============================================================================
# test_measure_common.py    helpers shared by the cell benches
# ==============================================================================

import math

import pytest

from lewtau import LewtauError
from lewtau.measure import common

# Two stored nets of the bias at tt, 27 C, 1.8 V
DESIGN = {"working_point": {"tt_p27_180": {"vbn": 0.86, "a": 0.5}}}


# ------------------------------------------------------------------------------
# Points and nodesets
# ------------------------------------------------------------------------------

def test_point_corner_keeps_the_models_and_takes_the_point():
    corner = common.point_corner("ss", -40, 1.62)
    assert corner.name == "ss"
    assert (corner.temp, corner.vdd) == (-40.0, 1.62)


def test_within_holds_both_bounds():
    assert common.within(0.70, common.VBN_V) and common.within(1.10, common.VBN_V)
    assert not common.within(0.699, common.VBN_V) and not common.within(1.101, common.VBN_V)


def test_ports_of_the_bias_stay_at_the_top():
    assert common.port_name("VBN", "xb") == "vbn"
    assert common.port_name("BGOOD") == "bgood"
    assert common.port_name("X1L", "xb") == "xb.x1l"


def test_working_point_keys():
    assert common.working_point_key(27.0, 1.8) == "tt_p27_180"
    assert common.working_point_key(-40.0, 1.62) == "tt_m40_162"


def test_stored_nodeset_maps_every_net():
    nodeset = common.stored_nodeset(DESIGN, 27.0, 1.8, lambda net: [f"xdut.{common.port_name(net, 'xb')}"])
    assert nodeset == ".nodeset v(xdut.vbn)=0.86000 v(xdut.xb.a)=0.50000"


def test_missing_working_point_fails():
    with pytest.raises(LewtauError, match="no working point tt_p0_170"):
        common.stored_nodeset(DESIGN, 0.0, 1.7, lambda net: [net])


# ------------------------------------------------------------------------------
# Runs and rows
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_lowest_in_either_order(order):
    rows = [{"corner": "ss", "margin": 0.21}, {"corner": "ff", "margin": 0.17}][::order]
    assert common.worst(rows, "margin")["corner"] == "ff"
    assert common.worst(rows, "margin", lowest=False)["corner"] == "ss"


def test_worst_refuses_missing_values():
    with pytest.raises(LewtauError):
        common.worst([], "margin")
    with pytest.raises(LewtauError, match="missing"):
        common.worst([{"margin": 0.2}, {"margin": math.nan}], "margin")


def test_jobs_keep_the_order_of_the_items():
    assert common.map_jobs(abs, 8, [-3, 2, -1]) == [3, 2, 1]
