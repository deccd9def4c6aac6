from dataclasses import replace
from pathlib import Path

import pytest

from haber_lume.headroom import (
    MARKER, Review, ReviewError, amp_set, build_deck, check_amp_set, deck_prints, flatten, orient, read_design,
    read_review, review_devices, worst,
)

CASES = Path(__file__).parent / "cases"

# operating point of the case chain, volts
VOLTAGES = {
    "0": 0.0, "vdd": 1.2, "inp": 0.9,
    "xdut.ap": 0.4, "xdut.eqp": 0.4, "xdut.ib_sf": 0.5, "xdut.ib_amp": 0.6, "xdut.ib_slc": 0.6,
    "xdut.xcore.xbias_vbn": 0.6, "xdut.xcore.xbias_xcore_sn1": 0.1, "xdut.xcore.xbias_xcore_snc": 0.1,
    "xdut.xcore.xbias_xcore_sfc": 0.9, "xdut.xcore.xbias_xcore_ampc": 0.2, "xdut.xcore.vcp": 0.8,
}


@pytest.fixture(scope="module")
def circuit():
    subckts, top = read_design(CASES / "headroom_cells.spice", CASES / "headroom_bench.sp")
    return flatten(subckts, top)


def operating_values(devices, vds=0.3, vdsat=0.1):
    return {device.path: [vds, vdsat, VOLTAGES.get(device.drain.name, 0.5), VOLTAGES.get(device.source.name, 0.5)]
            for device in devices}


def reviewed(circuit):
    return {item.device.path: item for item in review_devices(circuit, operating_values(circuit.devices))}


def log_for(devices, skip=None, text=None):
    lines = ["Doing analysis at TEMP = 27.000000", "cm_op_mv = 400"]
    for device in devices:
        if device.path == skip:
            continue
        values = text if text is not None and device is devices[0] else "0.3 0.1 0.5 0.4"
        lines.append(f"review {device.path} {values}")
    return "\n".join(lines) + "\n"


# FLATTENING
def test_devices_of_the_blocks_only(circuit):
    paths = {device.path for device in circuit.devices}
    assert "xdut.xcore.x0" in paths
    assert "xdut.xamp.xcore.xmp1" in paths
    assert "xdut.xbank.xms" in paths
    assert not any(".xi0a." in path for path in paths)
    assert "xdut.xcore.x12" not in paths
    assert len(paths) == len(circuit.devices) == 28


def test_nets_named_as_ngspice_knows_them(circuit):
    devices = {device.path: device for device in circuit.devices}
    pair = devices["xdut.xamp.xcore.xmp1"]
    assert (pair.drain.name, pair.gate.name, pair.source.name) == ("xdut.on", "xdut.eqp", "xdut.xamp.xcore.tail")
    assert pair.block == "post_amp"
    assert pair.cells == ("haber_lume", "post_amp", "post_amp_core")

    tail = devices["xdut.xamp.xcore.xmpt"]
    assert tail.gate.name == "xdut.ib_amp"
    assert {"ibias", "ib_amp"} <= tail.gate.aliases
    assert tail.source.name == "vdd"

    extracted = devices["xdut.xcore.x0"]
    assert extracted.gate.name == "xdut.xcore.xbias_vbn"
    assert "vbn" in extracted.gate.aliases
    assert extracted.bulk.name == "0"
    assert devices["xdut.xcore.x11"].bulk.name == "xdut.xcore.well_5_5_24_9_dw"


def test_logic_nets_and_rails(circuit):
    assert circuit.logic_nets == {"xdut.xbank.sel0"}
    assert circuit.rails == {"vdd", "0"}


def test_top_instance_must_be_there(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("no dut here\nVdd vdd 0 1.2\n.end\n")
    with pytest.raises(ReviewError):
        read_design(CASES / "headroom_cells.spice", deck)


# ORIENTATION
def test_source_tied_to_bulk(circuit):
    devices = {device.path: device for device in circuit.devices}
    mirror = orient(devices["xdut.xcore.x5"])
    assert (mirror.drain.name, mirror.source.name) == ("xdut.xcore.xbias_xcore_ampc", "0")
    pair = orient(devices["xdut.xcore.x11"])
    assert pair.source.name == "xdut.xcore.well_5_5_24_9_dw"


def test_floating_source_by_voltage(circuit):
    devices = {device.path: device for device in circuit.devices}
    cascode = orient(devices["xdut.xcore.x4"], VOLTAGES)
    assert (cascode.drain.name, cascode.source.name) == ("xdut.ib_sf", "xdut.xcore.xbias_xcore_sfc")
    follower = orient(devices["xdut.xbuffer.xmfp"], VOLTAGES)
    assert (follower.drain.name, follower.source.name) == ("vdd", "xdut.ap")


# ROLES
@pytest.mark.parametrize("path, role", [
    ("xdut.xcore.x0", "diode"),
    ("xdut.xbuffer.xmref", "diode"),
    ("xdut.xcore.x1", "self_cascode_bottom"),
    ("xdut.xcore.x9", "self_cascode_bottom"),
    ("xdut.xcore.x4", "cascode"),
    ("xdut.xcore.x6", "cascode"),
    ("xdut.xcore.x5", "current_source"),
    ("xdut.xcore.x8", "current_source"),
    ("xdut.xamp.xcore.xmpt", "current_source"),
    ("xdut.xamp.xcore.xmn1", "current_source"),
    ("xdut.xamp.xcore.xmp1", "signal_pair"),
    ("xdut.xbank.xms", "switch"),
    ("xdut.xcore.x10", "dummy"),
    ("xdut.xcore.x13", "start_up"),
    ("xdut.xbuffer.xmfp", "other"),
])
def test_role(circuit, path, role):
    assert reviewed(circuit)[path].role == role


# WORST MARGIN
def test_worst_in_either_order(circuit):
    device = circuit.devices[0]
    low, high = Review(device, "other", 0.2, 0.15), Review(device, "other", 0.4, 0.1)
    assert worst([low, high]) is low
    assert worst([high, low]) is low
    assert worst([high, low]).margin == pytest.approx(0.05)


def test_worst_of_nothing_raises():
    with pytest.raises(ReviewError):
        worst([])


# LOG
def test_log_read(circuit):
    values = read_review(log_for(circuit.devices), circuit.devices)
    assert values["xdut.xcore.x0"] == [0.3, 0.1, 0.5, 0.4]
    assert len(values) == len(circuit.devices)


def test_device_missing_from_log_raises(circuit):
    with pytest.raises(ReviewError, match="no value"):
        read_review(log_for(circuit.devices, skip="xdut.xamp.xcore.xmp2"), circuit.devices)


@pytest.mark.parametrize("text", ["nan 0.1 0.5 0.4", "0.3 -nan 0.5 0.4", "0.3 0.1x 0.5 0.4", "0.3 0.1 0.5", ""])
def test_garbled_value_raises(circuit, text):
    with pytest.raises(ReviewError):
        read_review(log_for(circuit.devices, text=text), circuit.devices)


def test_device_reviewed_twice_raises(circuit):
    log = log_for(circuit.devices) + f"review {circuit.devices[0].path} 0.3 0.1 0.5 0.4\n"
    with pytest.raises(ReviewError, match="twice"):
        read_review(log, circuit.devices)


# DECK
def test_review_lines_after_the_marker(circuit):
    template = (CASES / "headroom_bench.sp").read_text()
    deck = build_deck(template, circuit.devices).splitlines()
    first = next(i for i, line in enumerate(deck) if line.startswith("let review_vds"))
    assert deck[first - 2] == MARKER
    assert deck[first] == "let review_vds = @n.xdut.xbuffer.xmfp.nsg13_lv_nmos[vds]"
    assert sum(line.startswith('echo "review ') for line in deck) == len(circuit.devices)
    assert deck.index('echo "edges 0 0.6"') > first


def test_deck_prints_pass_through():
    template = (CASES / "headroom_bench.sp").read_text()
    log = "Note: no compatibility mode\nnetlist: small chain\ncm_op_mv = 401.2\nreview xdut.x 1 2 3 4\nedges 0 0.6\n"
    assert deck_prints(template, log) == ["netlist: small chain", "cm_op_mv = 401.2", "edges 0 0.6"]


# AMP SET
def test_amp_set_members(circuit):
    members = {item.device.path for item in amp_set(review_devices(circuit, operating_values(circuit.devices)))}
    assert members == {
        "xdut.xamp.xcore.xmpt", "xdut.xamp.xcore.xmp1", "xdut.xamp.xcore.xmp2",
        "xdut.xcore.x3", "xdut.xcore.x4", "xdut.xcore.x5", "xdut.xcore.x6", "xdut.xcore.x7",
        "xdut.xbuffer.xmsp", "xdut.xslicer.xmpt",
    }


@pytest.mark.parametrize("left_out", ["xdut.xamp.xcore.xmpt", "xdut.xamp.xcore.xmp2", "xdut.xcore.x7", "xdut.xcore.x3"])
def test_amp_set_lacking_a_member_raises(circuit, left_out):
    members = amp_set(review_devices(circuit, operating_values(circuit.devices)))
    with pytest.raises(ReviewError):
        check_amp_set([item for item in members if item.device.path != left_out])


def test_empty_amp_set_raises():
    with pytest.raises(ReviewError):
        check_amp_set([])


# CAL_MUX AND TRIM_DAC
TRIMMED_CELLS = """* Small chain with a calibration mux and a trim DAC
.include {cases}/headroom_cells.spice

.subckt cal_mux inp inn cal gp gn vdd vss
Xinv calb cal vdd vss sg13g2_inv_1
Xpass inp gp vdd vss vdd vss cal_gate
Xdummy inn gp vss vdd vdd vss cal_gate
.ends cal_mux

.subckt cal_gate a b on off vdd vss
XMn a on b vss sg13_lv_nmos w=8u l=0.13u ng=4
XMp a off b vdd sg13_lv_pmos w=48u l=0.13u ng=12
.ends cal_gate

.subckt trim_dac op on trim_sign trim0 ibias vdd vss
Xref a a c ibias vdd vss trim_reference
Xis signb trim_sign vdd vss sg13g2_inv_1
Xp0 opsel0 trim0 trim_sign vdd vss sg13g2_nand2_1
Xn0 onsel0 trim0 signb vdd vss sg13g2_nand2_1
XS0 d0 c vdd vdd sg13_lv_pmos w=1u l=10u ng=1
XS1 s1 c vdd vdd sg13_lv_pmos w=1u l=10u ng=1
XP0 op opsel0 s0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XN0 on onsel0 s0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XD0 vss trim0 s0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XD1 vss trim0 s1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XC0 s0 cas d0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
.ends trim_dac

.subckt trim_reference a ai c ibias vdd vss
XM0 a ibias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
XM1 a b vss vss sg13_lv_nmos w=2u l=2u ng=1
XM2 c ai b vss sg13_lv_nmos w=4u l=0.5u ng=1
XR b vss vss rppd w=0.5u l=100u b=0
XCc a vss cap_cmim w=8u l=8u
XM3 c c vdd vdd sg13_lv_pmos w=32u l=10u ng=64
.ends trim_reference

.subckt sg13g2_nand2_1 Y A B VDD VSS
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN1 net1 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN0 Y A net1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
.ends sg13g2_nand2_1

.subckt haber_lume inp code0 cal trim_sign trim0 vdd vss
Xbuffer gp ap ib_sf vdd vss sf_buffer
Xbank ap eqp code0 vdd vss cap_bank
Xcore eqp ib_sf ib_amp ib_slc vdd vss gm_core
Xamp eqp eqn op on ib_amp vdd vss post_amp
Xslicer op on ib_slc vdd vss slicer
Xcal inp inp cal gp gn vdd vss cal_mux
Xtrim op on trim_sign trim0 ib_amp vdd vss trim_dac
.ends haber_lume
"""

TRIMMED_BENCH = """Small chain with trim pins
.include trimmed_cells.spice
Vdd vdd 0 1.2
Vin inp 0 0.9
Vcal cal 0 0
Vsign trim_sign 0 0
Vt0 trim0 0 0
Xdut inp 0 cal trim_sign trim0 vdd 0 haber_lume
"""


@pytest.fixture(scope="module")
def trimmed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("trimmed")
    (folder / "trimmed_cells.spice").write_text(TRIMMED_CELLS.format(cases=CASES.resolve()))
    (folder / "trimmed_bench.sp").write_text(TRIMMED_BENCH)
    subckts, top = read_design(folder / "trimmed_cells.spice", folder / "trimmed_bench.sp")
    circuit = flatten(subckts, top)
    return review_devices(circuit, operating_values(circuit.devices))


@pytest.mark.parametrize("path, role", [
    ("xdut.xcal.xpass.xmn", "switch"),
    ("xdut.xcal.xpass.xmp", "switch"),
    ("xdut.xcal.xdummy.xmn", "switch"),
    ("xdut.xtrim.xref.xm0", "current_source"),
    ("xdut.xtrim.xref.xm1", "other"),
    ("xdut.xtrim.xref.xm2", "other"),
    ("xdut.xtrim.xref.xm3", "diode"),
    ("xdut.xtrim.xs0", "current_source"),
    ("xdut.xtrim.xs1", "current_source"),
    ("xdut.xtrim.xc0", "cascode"),
    ("xdut.xtrim.xp0", "switch"),
    ("xdut.xtrim.xn0", "switch"),
    ("xdut.xtrim.xd0", "switch"),
])
def test_trimmed_role(trimmed, path, role):
    assert {item.device.path: item.role for item in trimmed}[path] == role


def test_trim_dac_sources_join_the_amp_set(trimmed):
    members = {item.device.path for item in amp_set(trimmed)}
    assert {"xdut.xtrim.xref.xm0", "xdut.xtrim.xs0", "xdut.xtrim.xs1"} <= members
    assert not members & {"xdut.xtrim.xref.xm1", "xdut.xtrim.xref.xm2", "xdut.xtrim.xref.xm3", "xdut.xtrim.xp0",
                          "xdut.xtrim.xc0"}
    assert not any(".xcal." in path for path in members)


def test_trim_dac_without_sources_raises(trimmed):
    others = [replace(item, role="other") if item.device.block == "trim_dac" else item for item in trimmed]
    with pytest.raises(ReviewError, match="trim_dac"):
        amp_set(others)
