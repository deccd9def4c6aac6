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
