import pathlib
import re
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
SCRIPT = ROOT / "layout/sink_array.py"
SEQUENTIAL = HERE / "cases/sink_array_sequential.patch"
UNITS = 16
MET1_LABEL = (68, 5)
GROUPS = ((0, 1), tuple(range(4)), tuple(range(8)), tuple(range(16)))

# A misplaced unit moves a group's centroid by at least a pitch over the group's size (11.5 / 8 um);
# 0.01 um covers the 1 nm grid only.
CENTROID_UM = 0.01
# At the knee 12 units switch: 12 x 0.01 fF x 3.3 V on 10 pF is 0.04 mV, 0.04 LSB of segment 2.
COUPLING_FF = 0.01


class LayoutError(Exception):
    pass


# READERS
def draw(script, gds):
    subprocess.run([sys.executable, str(script), str(gds)], check=True, timeout=120)
    if not gds.is_file():
        raise LayoutError(f"{script} wrote no {gds}")


def en_labels(gds):
    """Each unit's EN label position in um; every EN0 to EN15 once, on met1 labels."""
    if not pathlib.Path(gds).is_file():
        raise LayoutError(f"no GDS at {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    if len(layout.top_cells()) != 1:
        raise LayoutError(f"{gds} has {len(layout.top_cells())} top cells")
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text() and re.fullmatch(r"EN\d+", shape.text_string):
                name = shape.text_string
                if (info.layer, info.datatype) != MET1_LABEL:
                    raise LayoutError(f"{name} is on {info.layer}/{info.datatype}, not on met1 labels")
                if name in found:
                    raise LayoutError(f"{name} is labelled twice")
                text = shape.text.transformed(shapes.trans())
                found[name] = (text.x * layout.dbu, text.y * layout.dbu)
            shapes.next()
    names = [f"EN{unit}" for unit in range(UNITS)]
    missing = [name for name in names if name not in found]
    extra = sorted(set(found) - set(names))
    if missing or extra:
        raise LayoutError(f"EN labels missing: {missing}; not in the array: {extra}")
    return {unit: found[f"EN{unit}"] for unit in range(UNITS)}


def centroid_offsets(labels):
    """Each switched group's centroid less the centre of the units' labels, in um."""
    xs = [x for x, _ in labels.values()]
    ys = [y for _, y in labels.values()]
    centre = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
    offsets = {}
    for group in GROUPS:
        x = sum(labels[unit][0] for unit in group) / len(group)
        y = sum(labels[unit][1] for unit in group) / len(group)
        offsets[group] = (x - centre[0], y - centre[1])
    return offsets


def check_centroids(labels):
    offsets = centroid_offsets(labels)
    off = {group: offset for group, offset in offsets.items() if max(map(abs, offset)) > CENTROID_UM}
    if off:
        raise LayoutError("; ".join(f"units {group[0]} to {group[-1]} centred {x:+.3f}, {y:+.3f} um off"
                                    for group, (x, y) in off.items()))
    return offsets


def capacitors(text):
    """Capacitance between each pair of nets in fF, from a Magic netlist."""
    scale = {"": 1e15, "f": 1.0, "a": 1e-3, "p": 1e3}
    caps = {}
    for line in text.splitlines():
        if line[:1] not in ("C", "c"):
            continue
        match = re.fullmatch(r"C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([fap]?)", line.strip())
        if not match:
            raise LayoutError(f"unread capacitor line: {line}")
        pair = tuple(sorted(match.group(1, 2)))
        caps[pair] = caps.get(pair, 0.0) + float(match.group(3)) * scale[match.group(4)]
    if not caps:
        raise LayoutError("the netlist holds no capacitor")
    return caps


def couplings(text, net):
    """Each unit's EN and en_bar coupling to one net, in fF."""
    caps = capacitors(text)
    figures = {}
    for unit in range(UNITS):
        pair = []
        for name in (f"EN{unit}", f"xu{unit}_en_bar"):
            if not re.search(rf"\s{name}\s", text):
                raise LayoutError(f"no net {name} in the netlist")
            key = tuple(sorted((name, net)))
            if key not in caps:
                raise LayoutError(f"no capacitor between {name} and {net}")
            pair.append(caps[key])
        figures[unit] = tuple(pair)
    return figures


# CENTROID
@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    gds = tmp_path_factory.mktemp("drawn") / "sink_array.gds"
    draw(SCRIPT, gds)
    return en_labels(gds)


def test_drawn_groups_share_the_array_centre(drawn):
    offsets = check_centroids(drawn)
    for group, (x, y) in offsets.items():
        print(f"units {group[0]} to {group[-1]}: centroid {x:+.4f}, {y:+.4f} um from the centre")


def test_sequential_copy_fails_the_centroid_check(tmp_path):
    assert SEQUENTIAL.read_text().startswith("This is a deliberate test bug")
    copy = tmp_path / "sink_array.py"
    shutil.copy(SCRIPT, copy)
    subprocess.run(["patch", "-s", str(copy), str(SEQUENTIAL)], check=True, timeout=30)
    draw(copy, tmp_path / "sink_array.gds")
    labels = en_labels(tmp_path / "sink_array.gds")
    assert [unit for unit, _ in sorted(labels.items(), key=lambda item: item[1])] == list(range(UNITS))
    with pytest.raises(LayoutError) as error:
        check_centroids(labels)
    print(error.value)
    for group in GROUPS[:3]:
        assert f"units {group[0]} to {group[-1]} centred" in str(error.value)


def label_gds(path, texts):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("sink_array")
    for name, x, layer in texts:
        top.shapes(layout.layer(*layer)).insert(db.Text(name, x * 1000, 0))
    layout.write(str(path))
    return path


def test_missing_doubled_or_misplaced_labels_fail(tmp_path):
    good = [(f"EN{unit}", 10 * unit, MET1_LABEL) for unit in range(UNITS)]
    assert len(en_labels(label_gds(tmp_path / "good.gds", good))) == UNITS
    cases = {
        "missing": (good[1:], r"missing: \['EN0'\]"),
        "doubled": (good + [("EN7", 500, MET1_LABEL)], "EN7 is labelled twice"),
        "extra": (good + [("EN16", 500, MET1_LABEL)], r"not in the array: \['EN16'\]"),
        "metal2": (good[:-1] + [("EN15", 150, (69, 5))], "EN15 is on 69/5"),
    }
    for name, (texts, message) in cases.items():
        with pytest.raises(LayoutError, match=message):
            en_labels(label_gds(tmp_path / f"{name}.gds", texts))
    with pytest.raises(LayoutError, match="no GDS"):
        en_labels(tmp_path / "absent.gds")


# COUPLING TO RAMP
@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """Magic's extraction of a fresh GDS, in a project copy of its own."""
    root = tmp_path_factory.mktemp("extract")
    for name in ("signoff/sink_array.toml", "signoff/sink_array.limits.toml", "circuits/sink_array.sp"):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, root / name)
    (root / "build/layout").mkdir(parents=True)
    draw(SCRIPT, root / "build/layout/sink_array.gds")
    result = subprocess.run(["signoff", "extract", "signoff/sink_array.toml", "sink_array"], cwd=root,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return (root / "build/extracted/sink_array.spice").read_text()


def test_en_and_en_bar_couple_equally_to_ramp(extracted):
    figures = couplings(extracted, "RAMP")
    print("\nunit  EN-RAMP fF  en_bar-RAMP fF  difference fF")
    for unit, (en, en_bar) in figures.items():
        print(f"{unit:4d}  {en:10.4f}  {en_bar:14.4f}  {en - en_bar:+13.4f}")
    worst = max(figures, key=lambda unit: abs(figures[unit][0] - figures[unit][1]))
    print(f"worst: unit {worst}, {figures[worst][0] - figures[worst][1]:+.4f} fF")
    off = {unit: en - en_bar for unit, (en, en_bar) in figures.items() if abs(en - en_bar) > COUPLING_FF}
    assert not off, f"EN less en_bar coupling to RAMP over {COUPLING_FF} fF: {off}"


NETLIST = """.subckt sink_array RAMP EN0
X0 a EN0 b AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X1 a xu0_en_bar b AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
C0 EN0 RAMP 1.5e-16
C1 RAMP EN0 0.05f
C2 xu0_en_bar RAMP 0.2f
.ends
"""


def test_coupling_reader_known_answer():
    caps = capacitors(NETLIST)
    assert caps[("EN0", "RAMP")] == pytest.approx(0.2)
    assert caps[("RAMP", "xu0_en_bar")] == pytest.approx(0.2)


@pytest.mark.parametrize("text, message", [
    ("", "no capacitor"),
    (NETLIST.replace("0.05f", "0.05 ff"), "unread capacitor line"),
    (NETLIST.replace("C2 xu0_en_bar RAMP 0.2f\n", ""), "no capacitor between xu0_en_bar and RAMP"),
])
def test_coupling_reader_fails_on_what_it_cannot_read(text, message):
    with pytest.raises(LayoutError, match=message):
        couplings(text, "RAMP")
