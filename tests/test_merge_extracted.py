import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import merge_extracted  # noqa: E402
from merge_extracted import NetlistError, merge, number  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
DRAWN = os.path.join(CASES, "merge_drawn.spice")
SCHEMATIC = os.path.join(CASES, "merge_schematic.sp")


def drawn_text():
    with open(DRAWN) as handle:
        return handle.read()


def write(tmp_path, text):
    path = tmp_path / "drawn.spice"
    path.write_text(text)
    return str(path)


def parse(text):
    devices, capacitors, fringes = {}, {}, {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        params = dict(word.split("=") for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        if words[0].startswith("cfringe"):
            fringes[tuple(sorted(nodes[:2]))] = number(nodes[2])
        elif words[0].startswith("c"):
            capacitors[tuple(sorted(nodes[:2]))] = number(nodes[2])
        else:
            devices[words[0]] = (nodes, params)
    return devices, capacitors, fringes


def merged(path=DRAWN):
    text, kept, found, added = merge(path, SCHEMATIC, "pair")
    devices, capacitors, fringes = parse(text)
    assert sum(fringes.values()) == pytest.approx(added)
    return devices, capacitors, kept, found, fringes


@pytest.mark.parametrize("text, value", [("5u", 5e-6), ("0.60688m", 6.0688e-4), ("1meg", 1e6),
                                         ("92.6p", 92.6e-12), ("1e15", 1e15), ("1.2e-15", 1.2e-15)])
def test_numbers(text, value):
    assert number(text) == pytest.approx(value)


def test_fingers_become_the_schematic_devices():
    devices, _, _, _, _ = merged()
    assert devices["xm1"] == (["out", "inp", "tail", "vss", "sg13_lv_nmos"],
                              {"w": "8u", "l": "0.13u", "ng": "4", "pre_layout": "0"})
    assert devices["xm2"][0] == ["vdd", "inn", "tail", "vss", "sg13_lv_nmos"]
    assert devices["xvar"] == (["vb", "inp", "vb", "vdd", "sg13_lv_pmos"],
                               {"w": "10u", "l": "0.5u", "ng": "2", "pre_layout": "0"})
    assert devices["xdummy_tail"] == (["tail", "tail", "tail", "vss", "sg13_lv_nmos"],
                                      {"w": "4u", "l": "0.13u", "ng": "2", "pre_layout": "0"})
    assert devices["xr"][0] == ["vb", "vdd", "vss", "rhigh"]
    assert sorted(name for name in devices if name.startswith("xcc")) == [f"xcc_{k}" for k in range(1, 5)]
    # the model computes the junctions from w and ng
    assert not any(key in params for _, params in devices.values() for key in ("as", "ad", "ps", "pd"))


def test_symmetric_units_keep_their_own_plates():
    devices, _, _, _, _ = merged()
    for unit in ("xu1", "xu2"):
        cap_nets, _ = devices[f"{unit}_xcap"]
        switch_nets, switch = devices[f"{unit}_xswitch"]
        assert cap_nets[:2] == ["out", f"{unit}_plate"]
        assert switch_nets[:4] == [f"{unit}_plate", "inn", "inp", "vss"]
        assert switch["ng"] == "2"


def test_every_capacitor_is_kept_on_the_mapped_nets():
    _, capacitors, kept, found, _ = merged()
    assert kept == pytest.approx(found) and found == pytest.approx(26.25e-15)
    assert capacitors[("out", "vss")] == pytest.approx(4e-15)
    assert capacitors[("inn", "tail")] == pytest.approx(1.2e-15)
    assert capacitors[("inp", "net_9_9")] == pytest.approx(0.25e-15)
    plates = sorted(value for ends, value in capacitors.items() if ends[0].startswith("xu") or ends[1].startswith("xu"))
    assert plates == pytest.approx([3e-15, 5e-15])


def test_other_fingers_fringe_is_added():
    # 2e-10 F/m a gate edge on nmos, 1e-10 on pmos, for every finger but the one the model keeps
    _, _, _, _, fringes = merged()
    assert fringes == pytest.approx({
        ("inp", "out"): 3 * 2e-6 * 2e-10, ("inp", "tail"): 3 * 2e-6 * 2e-10,
        ("inn", "vdd"): 3 * 2e-6 * 2e-10, ("inn", "tail"): 3 * 2e-6 * 2e-10,
        ("inp", "vb"): 2 * 5e-6 * 1e-10,
        ("inn", "xu1_plate"): 2e-6 * 2e-10, ("inn", "xu2_plate"): 2e-6 * 2e-10, ("inn", "inp"): 4 * 2e-6 * 2e-10})


@pytest.mark.parametrize("reverse", [False, True])
def test_line_order_does_not_matter(tmp_path, reverse):
    lines = drawn_text().splitlines()
    body = [line for line in lines[2:-1]]
    body = body[::-1] if reverse else body[1:] + body[:1]
    devices, capacitors, _, _, _ = merged(write(tmp_path, "\n".join(lines[:2] + body + lines[-1:]) + "\n"))
    reference, reference_capacitors, _, _, _ = merged()
    assert sorted(devices) == sorted(reference)
    assert devices["xm1"] == reference["xm1"] and devices["xvar"] == reference["xvar"]
    assert sum(capacitors.values()) == pytest.approx(sum(reference_capacitors.values()))


@pytest.mark.parametrize("old, new", [
    ("X2 out inp tail vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=2u l=0.13u",
     "X2 out inp tail vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=2u l=0.15u"),
    ("X5 tail inn vdd vss sg13_lv_nmos", "X5 tail inn vdd vss sg13_lv_pmos"),
])
def test_fingers_that_disagree_fail(tmp_path, old, new):
    text = drawn_text()
    assert old in text
    with pytest.raises(NetlistError, match="disagree"):
        merged(write(tmp_path, text.replace(old, new)))


@pytest.mark.parametrize("old, new, message", [
    ("X3 tail inp out vss", "* X3", "fingers"),
    ("X12 inn vb cap_cmim l=10u", "X12 inn vb cap_cmim l=5u", "area"),
    ("X17 out net_5_1", "X17 inp net_5_1", "assignment"),
    ("Rfloat0 net_9_9 0 1e15", "R1 inn vb 12.5", "wire resistance"),
    ("X16 vb vdd vss rhigh", "X16 vb vdd vss rfancy", "no rule"),
])
def test_layouts_that_differ_fail(tmp_path, old, new, message):
    text = drawn_text()
    assert old in text
    with pytest.raises(NetlistError, match=message):
        merged(write(tmp_path, text.replace(old, new, 1)))


@pytest.mark.parametrize("text", ["", "not a netlist\n", drawn_text()[:900], drawn_text().replace(".ends pair", ""),
                                  drawn_text().replace(".subckt pair", ".subckt other")])
def test_missing_or_garbled_input_fails(tmp_path, text):
    output = tmp_path / "merged.spice"
    assert merge_extracted.main([write(tmp_path, text), SCHEMATIC, "pair", str(output)]) == 1
    assert not output.exists()


def test_missing_file_fails(tmp_path):
    output = tmp_path / "merged.spice"
    assert merge_extracted.main([str(tmp_path / "none.spice"), SCHEMATIC, "pair", str(output)]) == 1
    assert merge_extracted.main([DRAWN, str(tmp_path / "none.sp"), "pair", str(output)]) == 1
    assert not output.exists()


def test_written_netlist(tmp_path):
    output = tmp_path / "merged.spice"
    assert merge_extracted.main([DRAWN, SCHEMATIC, "pair", str(output)]) == 0
    text = output.read_text()
    assert re.search(r"^\.subckt pair inp inn out tail vdd vss$", text, re.M)
    assert text.rstrip().endswith(".ends pair")
