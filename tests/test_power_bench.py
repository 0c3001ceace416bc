"""The power bench names each block's supply devices: its lists must match the circuits."""
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent
PFET = "sky130_fd_pr__pfet_g5v0d10v5"


def cards(path):
    """The netlist's cards, continuations joined, comments dropped, lower case."""
    joined = []
    for line in path.read_text().splitlines():
        line = line.split("$")[0].rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [card.lower().split() for card in joined]


def subcircuits():
    found = {}
    for path in [*sorted((ROOT / "circuits").glob("*.sp")), ROOT / "benches/group_load.sp"]:
        name = None
        for card in cards(path):
            if card[0] == ".subckt":
                name = card[1]
                found[name] = {"ports": card[2:], "devices": []}
            elif card[0].startswith(".ends"):
                name = None
            elif name and not card[0].startswith("."):
                found[name]["devices"].append(card)
    return found


def bench_lists():
    lists = {}
    text = (ROOT / "benches/power.sp").read_text().lower()
    for name, words in re.findall(r"^set (\w+) = \( ([^)]*) \)", text, re.M):
        lists[name] = words.split()
    return lists


def supply_devices(devices, rail):
    """Each device on the rail, by what the bench counts: 'pfet' (source and bulk on the rail),
    'load' (a poly resistor's head), 'plate' (a MIM plate), 'bulk' (a PMOS bulk alone) or 'other'."""
    kinds = {}
    for card in devices:
        name, nodes = card[0], card[1:]
        if rail not in nodes:
            continue
        model = next((word for word in nodes if word.startswith("sky130_")), None)
        if model == PFET:
            drain, _, source, bulk = nodes[:4]
            if source == rail and bulk == rail and drain != rail:
                kinds[name] = "pfet"
            elif rail not in (drain, source) and bulk == rail:
                kinds[name] = "bulk"
            else:
                kinds[name] = "other"
        elif model and model.startswith("sky130_fd_pr__res_high_po") and nodes[0] == rail \
                and rail not in nodes[1:3]:
            kinds[name] = "load"
        elif model == "sky130_fd_pr__cap_mim_m3_1" and nodes[1] == rail:
            kinds[name] = "plate"
        else:
            kinds[name] = "other"
    return kinds


def counted(kinds, kind):
    return sorted(name for name, found in kinds.items() if found == kind)


def test_each_block_names_every_pfet_on_avdd():
    blocks = subcircuits()
    lists = bench_lists()
    for block, listed in [("bias_mirror", "bias_pfets"), ("ramp_core", "core_pfets"),
                          ("ramp_buffer", "buffer_pfets"), ("comparator", "column_pfets"),
                          ("ls_1v8_3v3", "shifter_pfets")]:
        kinds = supply_devices(blocks[block]["devices"], "avdd")
        assert counted(kinds, "pfet") == sorted(lists[listed]), block


def test_nothing_else_draws_from_avdd():
    blocks = subcircuits()
    lists = bench_lists()
    comparator = supply_devices(blocks["comparator"]["devices"], "avdd")
    assert counted(comparator, "load") == sorted(lists["column_loads"])
    assert counted(supply_devices(blocks["bias_mirror"]["devices"], "avdd"), "plate") == ["xc1", "xc2"]
    for block in ["bias_mirror", "ramp_core", "ramp_buffer", "comparator", "ls_1v8_3v3"]:
        kinds = supply_devices(blocks[block]["devices"], "avdd")
        assert counted(kinds, "other") == [], block
        if block != "bias_mirror":
            assert counted(kinds, "plate") == [], block
        if block != "comparator":
            assert counted(kinds, "load") == [], block


def test_the_readout_holds_the_named_blocks():
    blocks = subcircuits()
    lists = bench_lists()
    readout = {card[0]: card[-1] for card in blocks["readout"]["devices"] if "avdd" in card[1:]}
    shifters = sorted(name[len("xls_"):] for name, cell in readout.items() if cell == "ls_1v8_3v3")
    assert shifters == sorted(lists["shifters"])
    assert sorted(name for name, cell in readout.items() if cell == "comparator") == \
        ["xcol0", "xcol1", "xcol2", "xcol3"]
    assert {name: cell for name, cell in readout.items()
            if cell not in ("ls_1v8_3v3", "comparator")} == {"xgen": "ramp_gen", "xbuf": "ramp_buffer",
                                                             "xgroup": "group_load"}
    generator = {card[0]: card[-1] for card in blocks["ramp_gen"]["devices"]}
    assert generator == {"xbias": "bias_mirror", "xsink": "sink_array", "xcore": "ramp_core"}


def test_the_group_load_is_counted():
    blocks = subcircuits()
    lists = bench_lists()
    inputs = sorted(card[0] for card in blocks["group_load"]["devices"] if card[-1] == "switch_line_input")
    assert inputs == sorted(lists["group_inputs"])
    kinds = supply_devices(blocks["switch_line_input"]["devices"], "avdd")
    assert counted(kinds, "pfet") == sorted(lists["group_pfets"])
    # The two dummies have both channel ends on AVDD, so they draw nothing but gate charge
    assert counted(kinds, "other") == ["xdpix", "xdramp"]
    assert counted(kinds, "load") == [] and counted(kinds, "plate") == []
    on_avdd = [card for card in blocks["group_load"]["devices"] if "avdd" in card[1:]]
    assert all(card[-1] == "switch_line_input" for card in on_avdd)
