import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import saturation  # noqa: E402
from figures import FigureError  # noqa: E402

NETLIST = """* two blocks, a kit cell and the bench
.subckt vtoi vdd vss inp gate
xsw_pn inp vdd gate vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 $ input switch
xfol_p vdd gate src vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5
+ nf=8
xrc src vss vss sky130_fd_pr__res_high_po w=1.41 l=85.6
.ends vtoi
.subckt trimdac vdd vss out bias
xh_0 mid bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 nf=1
xh_1 out bias mid vss sky130_fd_pr__nfet_01v8 w=1 l=12 nf=1
xsw_pn out bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 nf=1
.ends trimdac
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends sky130_fd_sc_hd__inv_2
xdut vdd 0 in g vtoi
xtrim vdd 0 out b trimdac
xinv in 0 0 vdd vdd inb sky130_fd_sc_hd__inv_2
.control
xghost a b nothing
.endc
"""


def found():
    return {device.path: device for device in saturation.devices(NETLIST)}


def log_lines(checked, values, points=None):
    lines = []
    for cm, vdiff, chop in points or saturation.points():
        lines.append(f"saturation_point {cm} {vdiff} {chop}")
        lines += [f"saturation_device {index} {' '.join(map(str, values[index]))}" for index in range(len(checked))]
    return "\n".join(lines)


# MARGINS
def test_margin_of_an_nmos_in_millivolts():
    assert saturation.margin_mv("n", 0.3, 0.1) == pytest.approx(200.0)
    assert saturation.margin_mv("n", 0.05, 0.1) == pytest.approx(-50.0)


def test_margin_of_a_pmos_takes_source_to_drain():
    assert saturation.margin_mv("p", -0.3, -0.1) == pytest.approx(200.0)
    assert saturation.margin_mv("p", -0.3, 0.1) == pytest.approx(200.0)
    assert saturation.margin_mv("p", 0.3, 0.1) == pytest.approx(-400.0)


def test_unknown_polarity_fails():
    with pytest.raises(FigureError):
        saturation.margin_mv("x", 0.3, 0.1)


def test_reported_pmos_values_are_positive_in_saturation():
    devices = found()
    checked = [devices["xdut.xfol_p"], devices["xinv.x1"]]
    readings = saturation.read_log(log_lines(checked, [(0.3, 0.1, 2e-6), (0.25, 0.1, 1e-6)]), checked)
    margins = {reading.device.path: reading.margin_mv for reading in readings}
    assert margins["xdut.xfol_p"] == pytest.approx(200.0)
    assert margins["xinv.x1"] == pytest.approx(150.0)


# WORST
def reading(path, margin, current=1e-6):
    device = saturation.Device(path, "sky130_fd_pr__nfet_01v8", "n", [], "d", "g", "s", ("1", "1", "1"))
    return saturation.Reading(device, (0.85, 0.0, 0), margin, current)


def test_worst_is_the_least_margin_in_either_order():
    high, low = reading("xdut.xa", 80.0), reading("xdut.xb", 25.0)
    assert saturation.worst([high, low]) is low
    assert saturation.worst([low, high]) is low


def test_worst_skips_devices_without_current():
    idle, carrying = reading("xdut.xoff", -300.0, current=1e-12), reading("xdut.xon", 40.0, current=-5e-6)
    assert saturation.worst([idle, carrying]) is carrying
    assert saturation.worst([carrying, idle]) is carrying


def test_no_current_anywhere_fails():
    with pytest.raises(FigureError):
        saturation.worst([reading("xdut.xoff", 10.0, current=0.0)])


# NETLIST
def test_devices_with_paths_nets_and_inner_names():
    devices = found()
    assert set(devices) == {"xdut.xsw_pn", "xdut.xfol_p", "xtrim.xh_0", "xtrim.xh_1", "xtrim.xsw_pn", "xinv.x0",
                            "xinv.x1"}
    follower = devices["xdut.xfol_p"]
    assert (follower.polarity, follower.drain, follower.gate, follower.source) == ("n", "vdd", "g", "xdut.src")
    assert follower.geometry == ("32", "0.5", "8")
    assert devices["xinv.x1"].polarity == "p"
    assert "@m.xdut.xfol_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]" in saturation.control([follower])


def test_switches_are_matched_in_their_own_block():
    devices = found()
    switches = {path for path, device in devices.items() if saturation.is_switch(device)}
    assert switches == {"xdut.xsw_pn", "xinv.x0", "xinv.x1"}  # xsw_pn of trimdac is no switch there


def test_lower_half_of_an_identical_stack_is_found():
    assert saturation.stacked_below(list(found().values())) == {"xtrim.xh_0"}


def test_self_cascode_and_parallel_pair_are_no_stack():
    def device(path, drain, source, length):
        return saturation.Device(path, "sky130_fd_pr__pfet_01v8", "p", [], drain, "g", source, ("4", length, "1"))

    cascode = [device("unit", "mid", "vdd", "16"), device("cascode", "out", "mid", "0.5")]
    parallel = [device("a", "y", "vdd", "1"), device("b", "vdd", "y", "1")]
    assert saturation.stacked_below(cascode) == set()
    assert saturation.stacked_below(parallel) == set()


def test_cell_missing_from_the_netlist_fails():
    with pytest.raises(FigureError, match="core"):
        saturation.devices("xdut a b core\n")


def test_wrong_node_count_fails():
    with pytest.raises(FigureError, match="xdut"):
        saturation.devices(".subckt vtoi a b\n.ends vtoi\nxdut a vtoi\n")


# LOG
def test_every_point_and_device_is_read():
    checked = list(found().values())
    readings = saturation.read_log(log_lines(checked, [(0.4, 0.1, 1e-6)] * len(checked)), checked)
    assert len(readings) == len(checked) * len(saturation.points()) == len(checked) * 8


def test_missing_device_line_fails():
    checked = list(found().values())
    text = log_lines(checked, [(0.4, 0.1, 1e-6)] * len(checked)).splitlines()
    del text[3]
    with pytest.raises(FigureError, match="missing"):
        saturation.read_log("\n".join(text), checked)


def test_missing_point_fails():
    checked = list(found().values())
    with pytest.raises(FigureError, match="no reading"):
        saturation.read_log(log_lines(checked, [(0.4, 0.1, 1e-6)] * len(checked), saturation.points()[:-1]), checked)


@pytest.mark.parametrize("line", ["saturation_device 0 0.4 failed 1e-6", "saturation_device 0 0.4 nan 1e-6",
                                  "saturation_device 0 0.4 0.1", "saturation_device 99 0.4 0.1 1e-6",
                                  "saturation_point 0.9 0.0 0"])
def test_garbled_line_fails(line):
    checked = list(found().values())
    text = log_lines(checked, [(0.4, 0.1, 1e-6)] * len(checked))
    with pytest.raises(FigureError):
        saturation.read_log(text + "\n" + line, checked)


def test_device_line_before_any_point_fails():
    checked = list(found().values())
    text = "saturation_device 0 0.4 0.1 1e-6\n" + log_lines(checked, [(0.4, 0.1, 1e-6)] * len(checked))
    with pytest.raises(FigureError):
        saturation.read_log(text, checked)
