import importlib.util
import pathlib

import pytest

PATH = pathlib.Path(__file__).resolve().parent.parent / "doc" / "standby_split.py"
spec = importlib.util.spec_from_file_location("standby_split", PATH)
standby_split = importlib.util.module_from_spec(spec)
spec.loader.exec_module(standby_split)

NETLIST = """* deck
.subckt inverter a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.1 as=0.1 pd=1 ps=1  $ pull-down
.ends
.subckt pair a y vdd vss
xfirst a mid vdd vss inverter
xsecond mid y vdd vss inverter
ccap mid vss 1f
.ends
.subckt core a y vdd vss
xcolumn1 a y vdd vss pair
xdecoder y z vdd vss inverter
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
xcore in out vdd 0 core
xcontrol out 0 0 vc vc z sky130_fd_sc_hd__inv_1
xbench in 0 vdrive 0 inverter
.control
run
.endc
"""


def values(vds, current, vbs=0.0, ibd=0.0, ibs=0.0):
    return {"id": current, "vds": vds, "vbs": vbs, "ibd": ibd, "ibs": ibs}


def test_flatten_names_every_device_under_the_roots():
    subckts, top = standby_split.parse([NETLIST])
    devices = standby_split.flatten(subckts, top, ["xcore", "xcontrol"])
    paths = [".".join(path) for path, *_ in devices]
    assert paths == ["xcore.xcolumn1.xfirst.xp", "xcore.xcolumn1.xfirst.xn", "xcore.xcolumn1.xsecond.xp",
                     "xcore.xcolumn1.xsecond.xn", "xcore.xdecoder.xp", "xcore.xdecoder.xn",
                     "xcontrol.x0", "xcontrol.x1"]
    assert devices[1][2] == ["xcore.xcolumn1.mid", "in", "0", "0"]
    assert devices[5][2] == ["xcore.z", "out", "0", "0"]
    assert devices[0][3]["ad"] == "0.29"
    assert devices[6][4] == ("xcontrol", "sky130_fd_sc_hd__inv_1")
    assert devices[0][4] is None
    assert standby_split.vector(*devices[7][:2]) == "@m.xcontrol.x1.msky130_fd_pr__pfet_01v8_hvt"


def test_flatten_fails_on_a_missing_instance_or_subcircuit():
    subckts, top = standby_split.parse([NETLIST])
    with pytest.raises(standby_split.SplitError):
        standby_split.flatten(subckts, top, ["xcore", "xnone"])
    broken = NETLIST.replace("xsecond mid y vdd vss inverter", "xsecond mid y vdd vss nosuch")
    with pytest.raises(standby_split.SplitError):
        standby_split.flatten(*standby_split.parse([broken]), ["xcore"])
    short = NETLIST.replace("xsecond mid y vdd vss inverter", "xsecond mid y vdd inverter")
    with pytest.raises(standby_split.SplitError):
        standby_split.flatten(*standby_split.parse([short]), ["xcore"])


def test_power_counts_channel_and_junctions_whatever_their_sign():
    assert standby_split.power(values(1.5, 2e-9)) == pytest.approx(3e-9)
    assert standby_split.power(values(-1.5, 2e-9)) == pytest.approx(3e-9)
    # reverse-biased drain junction, vbd = vbs - vds = -2 V
    assert standby_split.power(values(2.0, 0.0, ibd=-1e-9)) == pytest.approx(2e-9)
    assert standby_split.power(values(1.0, 1e-9, vbs=-0.5, ibd=-1e-9, ibs=-4e-9)) == pytest.approx(1e-9 + 1.5e-9 + 2e-9)


def test_read_values_takes_every_parameter_and_fails_without_one():
    devices = [(["xcore", "xn"], "sky130_fd_pr__nfet_01v8", [], {}, None)]
    name = "@m.xcore.xn.msky130_fd_pr__nfet_01v8"
    text = "\n".join(f"{name}[{param}] = {value}" for param, value in
                     zip(standby_split.PARAMS, ("1e-9", "1.95", "0", "-2e-12", "0")))
    assert standby_split.read_values(text, devices) == [values(1.95, 1e-9, ibd=-2e-12)]
    with pytest.raises(standby_split.SplitError):
        standby_split.read_values(text.replace(f"{name}[vds] = 1.95\n", ""), devices)
    with pytest.raises(standby_split.SplitError):
        standby_split.read_values(text.replace("= 1.95", "= nan?"), devices)


def test_device_deck_prints_before_the_end_of_the_control_block():
    subckts, top = standby_split.parse([NETLIST])
    devices = standby_split.flatten(subckts, top, ["xcore"])
    deck = standby_split.device_deck(NETLIST, devices)
    lines = deck.splitlines()
    prints = [line for line in lines if line.startswith("print @m.")]
    assert sum(line.count("@m.") for line in prints) == 6 * len(standby_split.PARAMS)
    assert lines.index(prints[-1]) + 1 == lines.index(".endc")
    with pytest.raises(standby_split.SplitError):
        standby_split.device_deck(NETLIST.replace(".endc", ""), devices)


def test_split_sums_by_device_name_and_picks_the_largest_device():
    subckts, top = standby_split.parse([NETLIST])
    devices = standby_split.flatten(subckts, top, ["xcore", "xcontrol"])
    leak = [values(2.0, 1e-9), values(2.0, 4e-9), values(1.0, 6e-9), values(2.0, 3e-9),
            values(2.0, 7e-9), values(-2.0, 2e-9), values(2.0, 5e-9), values(0.0, 1e-6)]
    table = standby_split.split(devices, leak, 2.0, {})
    assert table[("column", "xfirst.xp")]["ua"] == pytest.approx(0.001)
    assert table[("column", "xsecond.xp")]["ua"] == pytest.approx(0.003)
    assert table[("column", "xfirst.xn")]["top"] == pytest.approx((0.004, 2.0, 4.0))
    assert table[("decoder", "xn")]["ua"] == pytest.approx(0.002)
    cell = table[("control", "(inv_1)")]
    assert cell["ua"] == pytest.approx(0.005)
    assert len(cell["owners"]) == 1
    # the same two devices in the other order keep the larger one
    swapped = standby_split.split(devices, leak[:6] + [values(0.0, 1e-6), values(2.0, 5e-9)], 2.0, {})
    assert swapped[("control", "(inv_1)")]["top"] == pytest.approx((0.005, 2.0, 5.0))


def test_closure_fails_when_the_devices_miss_the_supply_current():
    table = {("column", "xsense.xbufp"): {"ua": 1.0}, ("decoder", "xdp"): {"ua": 0.5},
             ("control", "xpip"): {"ua": 0.2}}
    standby_split.check_closure(table, [({"column", "decoder"}, 1.51), ({"control"}, 0.2005)])
    with pytest.raises(standby_split.SplitError):
        standby_split.check_closure(table, [({"column", "decoder"}, 3.0)])
    with pytest.raises(standby_split.SplitError):
        standby_split.check_closure(table, [({"control"}, 0.4)])
    # a small supply may miss by 3 nA, not by 4
    standby_split.check_closure(table, [({"control"}, 0.2025)])
    with pytest.raises(standby_split.SplitError):
        standby_split.check_closure(table, [({"control"}, 0.204)])
    with pytest.raises(standby_split.SplitError):
        standby_split.check_closure(table, [({"control"}, 0.196)])


def test_labels_of_the_drawn_pair_and_the_columns():
    names = {"x7": "xsense_xbufp", "x9": "xreplica_xref_rw3", "x11": "xcell12_xn1"}
    pfet = "sky130_fd_pr__pfet_01v8"
    assert standby_split.label(["xcore", "xpair", "x7"], pfet, None, names) == ("column", "xsense.xbufp")
    assert standby_split.label(["xcore", "xpair", "x9"], pfet, None, names) == ("replica_column", "xref_rw3")
    assert standby_split.label(["xcore", "xpair", "x11"], pfet, None, names) == ("column", "xcell.xn1")
    assert standby_split.label(["xcore", "xpair", "x5"], pfet, None, names)[1].startswith("drawn device x5")
    assert standby_split.label(["xcore", "xcolumn4", "xcell12", "xn1"], pfet, None, {}) == ("column", "xcell.xn1")
    assert standby_split.label(["xcore", "xdecoder", "xrow3", "xrdp"], pfet, None, {}) == ("decoder", "xrow.xrdp")
    assert standby_split.label(["xcontrol", "xsaep"], pfet, None, {}) == ("control", "xsaep")
    assert standby_split.owner(["xcore", "xpair", "x7"], None, names) == "xpair.xsense_xbufp"


def test_pair_names_match_fingers_and_leave_dummies_out():
    schematic = """.subckt column_pair sae vdd vss
xsense_xtail xsense_tail sae vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15
xcell0_xr1 xcell0_rs xcell0_qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
"""
    extracted = """.subckt column_pair sae vdd vss
X0 vss sae xsense_tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
X1 xsense_tail sae vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
X2 net_3_4 xcell0_qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
"""
    names = standby_split.pair_names(schematic, standby_split.parse([extracted])[0])
    assert names == {"x0": "xsense_xtail", "x1": "xsense_xtail", "x2": "xcell0_xr1"}


def test_groups_take_every_label_and_fail_on_a_stranger():
    table = {("column", "xsense.xtail"): {"ua": 0.1}, ("column", "xsense.xbufp"): {"ua": 1.0},
             ("column", "xsense.xqpb"): {"ua": 0.5}, ("column", "xsense.xsetp"): {"ua": 0.05},
             ("column", "xcell.xn1"): {"ua": 0.6}, ("column", "xwrite.xdp"): {"ua": 0.01},
             ("decoder", "xrow.xrdp"): {"ua": 0.02}, ("decoder", "xdummy.xrdp"): {"ua": 0.03},
             ("wa_bias", "xfo"): {"ua": 0.004},
             ("replica_column", "xenc_p"): {"ua": 0.003}, ("control", "xpip"): {"ua": 0.2}}
    sums = standby_split.grouped(table)
    assert sums == pytest.approx({
        "latch dout buffers": 1.0, "latch hold stages": 0.55, "latch comparators": 0.1, "cells": 0.6,
        "column periphery": 0.01, "row drivers": 0.05,
        "replica column and wa_bias": 0.007, "control": 0.2})
    with pytest.raises(standby_split.SplitError):
        standby_split.grouped({("xbench", "xp"): {"ua": 1.0}})
    with pytest.raises(standby_split.SplitError):
        standby_split.grouped({("decoder", "xdsel_low2p"): {"ua": 0.14}})


def test_figure_takes_the_printed_value_and_fails_without_it():
    text = "idd_ua = 3.7e+00\nmacro_idd_ua   =  4.0e+00\n"
    assert standby_split.figure(text, "idd_ua") == pytest.approx(3.7)
    assert standby_split.figure(text, "macro_idd_ua") == pytest.approx(4.0)
    with pytest.raises(standby_split.SplitError):
        standby_split.figure(text, "control_idd_ua")
    with pytest.raises(standby_split.SplitError):
        standby_split.figure("idd_ua = nan?\n", "idd_ua")


def test_supply_reads_the_deck_parameter():
    assert standby_split.supply("* run\n.param vdd=1.95\n") == pytest.approx(1.95)
    with pytest.raises(standby_split.SplitError):
        standby_split.supply("* run at ff\n.temp 85\n")
