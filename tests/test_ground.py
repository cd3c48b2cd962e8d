import importlib.util
import os
import subprocess
import sys
import types
from dataclasses import dataclass

import pytest

from simstep import ground, netlist
from simstep import kit as kits
from simstep.kit import ROOT
from simstep import layout
from simstep.layout import primitive

CASES = ROOT / "tests" / "cases" / "ground"
SCRIPT = ROOT / "benches" / "ground.py"
KIT = kits.load("sky130")
DESIGN = netlist.load_design(KIT, CASES / "design.toml")


def text(name):
    return (CASES / f"{name}.spice").read_text()


def feet(name, design=DESIGN):
    return {foot.name: foot for foot in ground.design_feet(KIT, design, name)}


def block_feet(design=DESIGN, cells=("stepa", "stepb")):
    return {(cell, foot.name): ground.in_block(cell, foot) for cell in cells
            for foot in ground.design_feet(KIT, design, cell)}


def returns(name, netlist_text=None):
    return ground.returns(KIT, text(name) if netlist_text is None else netlist_text, name, feet(name))


# HAND ANSWERS
# stepa, Ssh1: the fingers' sources vss__t0 and vss__t1 joined are node A, so R9 (5 ohm) between them carries
# nothing. A bridge lies between A and vss__n1 (P): A-B 1, A-C 2, B-P 2, C-P 1, B-C 1. With 1 A into A and P at
# 0 V, the node equations give V_B = 4/7 V_A and V_C = 3/7 V_A, and A's equation 5/7 V_A = 1, so V_A = 1.4 V.
# With R10's 0.01 ohm to the port, 1.41 ohm.
# stepa, Ssh2: 1 and 3 ohm in parallel (0.75) and 0.64 ohm to the port, 1.39 ohm.
# stepb, Rp1: the foot segments' ends vss__f0 and vss__f1 through 0.5 ohm each (0.25) and 0.95 ohm, 1.2 ohm.
# stepb, Rp2: vss__f2 and vss__f3 through 1 ohm each, 0.5 ohm.
# switch_2: two 0.8 ohm pieces in parallel, 0.4 ohm; array_5_2x2: two 0.6 ohm pieces, 0.3 ohm.
# So the feet are 1.41 - 0.4 = 1.01 and 1.39 - 0.4 = 0.99 ohm in stepa, 1.2 - 0.3 = 0.9 and 0.5 - 0.3 = 0.2 in
# stepb.
# att5: stepa's two networks end on vss__pa and vss__pb, with 0.3 ohm from pa and 0.5 ohm from pb to the port and
# 0.4 ohm between them. From pa: 0.3 in parallel with 0.9 is 0.225 ohm; from pb: 0.5 in parallel with 0.7 is
# 0.291667 ohm. stepb's both end on vss__pc, 0.2 ohm from the port.
CELL_OHM = {"stepa": {"Ssh1": 1.41, "Ssh2": 1.39}, "stepb": {"Rp1": 1.2, "Rp2": 0.5}}
INSIDE_OHM = {("switch", 2): 0.4, ("array", (5.0, 2, 2)): 0.3}
SHARE_OHM = {("stepa", "Ssh1"): 0.225, ("stepa", "Ssh2"): 0.35 / 1.2, ("stepb", "Rp1"): 0.2, ("stepb", "Rp2"): 0.2}


def test_bridge_by_hand():
    flat = ground.read(KIT, text("stepa"), "stepa")
    assert ground.resistance(flat, ["vss__t0", "vss__t1"], "vss__n1") == pytest.approx(1.4, rel=1e-9)


@pytest.mark.parametrize("name", ["stepa", "stepb"])
def test_cell_feet_by_hand(name):
    assert returns(name) == pytest.approx(CELL_OHM[name], rel=1e-9)


@pytest.mark.parametrize("kind, size", list(INSIDE_OHM))
def test_primitives_by_hand(kind, size):
    found = ground.inside(KIT, text(primitive.name_of(kind, size)), kind, size)
    assert found == pytest.approx(INSIDE_OHM[kind, size], rel=1e-9)


def test_design_feet():
    found = ground.design_feet(KIT, DESIGN, "stepb")
    assert [(foot.name, foot.kind, foot.net, foot.count, foot.size) for foot in found] == [
        ("Rp1", "array", "na", 4, (5.0, 2, 2)), ("Rp2", "array", "nb", 4, (5.0, 2, 2))]
    assert [(foot.name, foot.net, foot.count) for foot in ground.design_feet(KIT, DESIGN, "stepa")] == [
        ("Ssh1", "p1", 2), ("Ssh2", "p2", 2)]


def test_block_share_by_hand():
    block = ground.returns(KIT, text("att5"), "att5", block_feet())
    for (cell, foot), share in SHARE_OHM.items():
        assert ground.block_share(block[cell, foot], CELL_OHM[cell][foot]) == pytest.approx(share, rel=1e-9)


# FEET AGAINST ONE OHM

def test_feet_on_each_side_of_one_ohm():
    inside = INSIDE_OHM["switch", 2]
    found = {name: ground.foot_resistance(ohm, inside) for name, ohm in returns("stepa").items()}
    assert found["Ssh1"] == pytest.approx(1.01, rel=1e-9) and found["Ssh1"] > 1.0
    assert found["Ssh2"] == pytest.approx(0.99, rel=1e-9) and found["Ssh2"] < 1.0


def rows(swap=False):
    """Rows of both cells, measured on the stand-ins; the model is off by 0.01 ohm on stepa and 0.05 on stepb's Rp2."""
    block = ground.returns(KIT, text("att5"), "att5", block_feet())
    stepa = text("stepa")
    if swap:
        stepa = stepa.replace("p1", "tmp").replace("p2", "p1").replace("tmp", "p2")
    cells = {"stepa": returns("stepa", stepa), "stepb": returns("stepb")}
    model = {"Ssh1": 1.0, "Ssh2": 1.0, "Rp1": 0.9, "Rp2": 0.25}
    inside = {"stepa": INSIDE_OHM["switch", 2], "stepb": INSIDE_OHM["array", (5.0, 2, 2)]}
    return [ground.Row(cell, foot, ohm, inside[cell], block[cell, foot], model[foot], 1e-10)
            for cell in cells for foot, ohm in cells[cell].items()]


def values(found):
    return {name: float(value) for name, value in found}


EXPECTED = {"stepa_foot_ohm": 1.01, "stepa_vss_ohm": 0.35 / 1.2, "stepa_model_pct": 100 * 0.01 / 0.99,
            "stepb_foot_ohm": 0.9, "stepb_vss_ohm": 0.2, "stepb_model_pct": 25.0}


def test_figures_by_hand():
    found = ground.figures(rows())
    assert [name for name, _ in found] == list(EXPECTED)
    assert values(found) == pytest.approx(EXPECTED, rel=1e-5)


def test_greatest_whichever_comes_first():
    assert values(ground.figures(rows()[::-1])) == pytest.approx(EXPECTED, rel=1e-5)


def test_greatest_whichever_foot_holds_it():
    # p1 and p2 swap names, so the 1.41 ohm return is Ssh2's and the greatest stays 1.01 ohm
    swapped = {row.foot: row.foot_ohm for row in rows(swap=True) if row.cell == "stepa"}
    assert swapped == pytest.approx({"Ssh1": 0.99, "Ssh2": 1.01}, rel=1e-9)
    assert values(ground.figures(rows(swap=True)))["stepa_foot_ohm"] == pytest.approx(1.01, rel=1e-5)


# WHAT IS A FOOT

def test_fingers_are_joined():
    flat = ground.read(KIT, text("stepa"), "stepa")
    assert ground.resistance(flat, ["vss__t0"], "vss") > 1.41 + 0.1
    assert ground.resistance(flat, ["vss__t1"], "vss") > 1.41 + 0.1
    assert sorted(ground.shunt_arms(KIT, flat)["switch", "p1"].terminals) == ["vss__t0", "vss__t1"]


def test_bias_resistors_and_bodies_on_vss_are_ignored():
    bare = "\n".join(line for line in text("stepa").splitlines() if "xhigh" not in line)
    bare = bare.replace("p1__a1 vss__n1 sky130", "p1__a1 sub sky130").replace("p2 vss__n2 sky130", "p2 sub sky130")
    assert "vss__n1 sky130" not in bare and "xhigh" not in bare
    assert returns("stepa", bare) == pytest.approx(returns("stepa"), rel=1e-12)
    flat = ground.read(KIT, text("stepa"), "stepa")
    assert set(ground.shunt_arms(KIT, flat)) == {("switch", "p1"), ("switch", "p2")}


def test_gate_capacitor_is_no_switch():
    extra = text("stepa").replace(".ends", "X99 p3 gc vss__t2 bc sky130_fd_pr__nfet_01v8 w=5 l=1\n.ends")
    assert returns("stepa", extra) == pytest.approx(CELL_OHM["stepa"], rel=1e-9)


def test_array_walked_back_to_its_top_net():
    flat = ground.read(KIT, text("att5"), "att5")
    group = ground.shunt_arms(KIT, flat)["array", "xstepb_na"]
    assert group.devices == {"X13", "X14", "X15", "X16"}
    assert sorted(group.terminals) == ["vss__b0", "vss__b1"]


# FAILURES

def test_missing_vss_fails():
    with pytest.raises(ground.GroundError, match="vss is not a port of stepa"):
        returns("stepa", text("stepa").replace("cb vdd vss\n", "cb vdd gnd\n"))


def test_no_shunt_arm_fails():
    bare = "\n".join(line for line in text("stepa").splitlines() if " gs1 " not in line and " gs2 " not in line)
    with pytest.raises(ground.GroundError, match="no shunt arm"):
        returns("stepa", bare)


def test_design_foot_missing_from_the_netlist_fails():
    bare = "\n".join(line for line in text("stepa").splitlines() if " gs2 vss" not in line)
    with pytest.raises(ground.GroundError, match="no switch from p2 to vss, where the design has Ssh2"):
        returns("stepa", bare)


def test_shunt_arm_the_design_lacks_fails():
    extra = text("stepa").replace(".ends", "X99 p3 gs3 vss__t2 bs3 sky130_fd_pr__nfet_01v8 w=10 l=0.15\n.ends")
    with pytest.raises(ground.GroundError, match="a switch from p3 ends on vss"):
        returns("stepa", extra)


def test_block_with_a_cell_the_design_lacks_fails():
    with pytest.raises(ground.GroundError, match="an? array from xstepb_na ends on vss"):
        ground.returns(KIT, text("att5"), "att5", block_feet(cells=("stepa",)))


def test_finger_count_against_the_design():
    bare = "\n".join(line for line in text("stepa").splitlines() if not line.startswith("X3 "))
    with pytest.raises(ground.GroundError, match="has 1 fingers, where the design's Ssh1 has 2"):
        returns("stepa", bare)


def test_segment_count_against_the_design():
    design = {"cell": {"stepb": dict(DESIGN["cell"]["stepb"], shunt={"series": 1, "parallel": 2})}}
    with pytest.raises(ground.GroundError, match="has 4 segments, where the design's Rp1 has 2"):
        ground.returns(KIT, text("stepb"), "stepb", feet("stepb", design))


def test_switch_with_drain_and_source_on_vss_fails():
    extra = text("stepa").replace(".ends", "X99 vss__t2 gs3 vss__t3 bs3 sky130_fd_pr__nfet_01v8 w=10 l=0.15\n.ends")
    with pytest.raises(ground.GroundError, match="X99 has its drain and source on vss"):
        returns("stepa", extra)


def test_node_off_the_port_net_fails():
    flat = ground.read(KIT, text("stepa"), "stepa")
    with pytest.raises(ground.GroundError, match="p1 is not joined to vss"):
        ground.resistance(flat, ["vss__t0", "p1"], "vss")


def test_primitive_with_a_finger_missing_fails():
    bare = "\n".join(line for line in text("switch_2").splitlines() if not line.startswith("X1 "))
    with pytest.raises(ground.GroundError, match="1 fingers on s, not 2"):
        ground.inside(KIT, bare, "switch", 2)


@pytest.mark.parametrize("old, new, match", [
    ("R4 vss__t0 vss__b 1", "R4 vss__t0 vss__b one", "value 'one'"),
    ("R4 vss__t0 vss__b 1", "R4 vss__t0 vss__b nan", "value nan"),
    ("R4 vss__t0 vss__b 1", "R4 vss__t0 vss__b -1", "value -1"),
    ("R4 vss__t0 vss__b 1", "R4 vss__t0 vss__b", "fields"),
    ("R4 vss__t0 vss__b 1", "R4 vss__t0 vss__b inf", "value inf"),
    ("C0 p1 vss 1e-15", "C0 p1 vss 1f", "value '1f'"),
    ("C0 p1 vss 1e-15", "L0 p1 vss 1e-9", "cannot read 'L0'"),
    ("X3 vss__t1 gs1 p1 bs1 sky130_fd_pr__nfet_01v8", "X3 vss__t1 gs1 p1 bs1", "names no device model"),
    ("X3 vss__t1 gs1 p1 bs1 sky130_fd_pr__nfet_01v8", "X3 vss__t1 p1 bs1 sky130_fd_pr__nfet_01v8", "3 nodes"),
    ("X1 rfin p1__a1 vss__n1 sky130", "X1 rfin p1__a1 sky130", "2 nodes"),
    ("w=10 l=0.15\nX3", "w=10 l=0.15 extra\nX3", "'extra' after its parameters"),
    ("R13 vss__n2\n+ vss 0.64", "R13 vss__n2\n+ vss 0.64 0.1", "4 fields"),
    ("X2 p1__a1 gs1 vss__t0 bs1 sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=0.15",
     "X2 p1__a1 gs1 vss__t0 bs1 sky130_fd_pr__nfet_01v8 w=ten l=0.15", "w=ten"),
    ("X2 p1__a1 gs1 vss__t0 bs1 sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=0.15",
     "X2 p1__a1 gs1 vss__t0 bs1 sky130_fd_pr__nfet_01v8 l=0.15", "no w"),
    (".ends stepa", "", "no .ends"),
    (".subckt stepa", ".subckt stepb", "subcircuit stepb where stepa"),
    (".ends stepa", ".ends stepa\n.subckt stepa a\n.ends stepa", "second subcircuit"),
    (".ends stepa", ".ends stepa\nR99 a b 1", "outside the subcircuit"),
    (".ends stepa", ".ends stepa\n.ends stepa", ".ends with no subcircuit"),
    ("* stepa", "+ stepa", "continuation line"),
    (".ends stepa", ".include other.spice\n.ends stepa", "cannot read '.include'"),
])
def test_garbled_netlist_fails(old, new, match):
    assert old in text("stepa")
    with pytest.raises(ground.GroundError, match=match):
        returns("stepa", text("stepa").replace(old, new, 1))


def test_empty_netlist_fails():
    with pytest.raises(ground.GroundError, match="no subcircuit stepa"):
        returns("stepa", "* nothing here\n")


def test_model_error_is_in_percent_of_the_feet_size():
    assert ground.model_error(1.1, 1.0) == pytest.approx(10.0)
    assert ground.model_error(0.9, 1.0) == pytest.approx(10.0)
    assert ground.model_error(-0.11, -0.1) == pytest.approx(10.0)
    assert ground.model_error(0.1, -0.1) == pytest.approx(200.0)
    with pytest.raises(ground.GroundError, match="no error in percent"):
        ground.model_error(1.0, 0.0)
    with pytest.raises(ground.GroundError, match="nan ohm"):
        ground.model_error(1.0, float("nan"))


@dataclass
class Return:
    ohm: float
    henry: float


def test_model_that_misses_a_foot_fails():
    found = ground.design_feet(KIT, DESIGN, "stepa")
    with pytest.raises(ground.GroundError, match="the model gives feet Ssh1 of stepa"):
        ground.model_of(found, {"Ssh1": Return(1.0, 1e-10)}, "stepa")
    with pytest.raises(ground.GroundError, match="nan ohm"):
        ground.model_of(found, {"Ssh1": Return(1.0, 1e-10), "Ssh2": Return(float("nan"), 1e-10)}, "stepa")


def test_no_rows_fail():
    with pytest.raises(ground.GroundError, match="no foot"):
        ground.figures([])


# THE BENCH

def load_bench():
    spec = importlib.util.spec_from_file_location("ground_bench", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


MODEL = {"stepa": {"Ssh1": Return(1.0, 2e-10), "Ssh2": Return(1.0, 3e-10)},
         "stepb": {"Rp1": Return(0.9, 1e-10), "Rp2": Return(0.25, 1e-10)}}


@pytest.fixture
def bench(monkeypatch, tmp_path):
    """The bench module with the stand-in netlists in place of signoff extract and a stand-in return model."""
    module = load_bench()
    extracted = []

    def cell(kit, build, name, folder):
        extracted.append(name)
        return text(name)

    def part(kit, kind, size, folder):
        extracted.append(primitive.name_of(kind, size))
        return text(primitive.name_of(kind, size))

    monkeypatch.setattr(module, "extract_cell", cell)
    monkeypatch.setattr(module, "extract_primitive", part)
    model = types.ModuleType("simstep.layout.returns")
    model.of_cell = lambda kit, design, name: MODEL[name]
    monkeypatch.setitem(sys.modules, "simstep.layout.returns", model)
    monkeypatch.setattr(layout, "returns", model, raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "att5.spice"))
    return module, extracted


def test_bench_prints_the_figures(bench, capsys):
    bench, extracted = bench
    assert bench.main([str(CASES / "design.toml"), str(CASES / "nobuild")]) == 0
    out, err = capsys.readouterr()
    found = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}
    assert found == pytest.approx(EXPECTED, rel=1e-5)
    assert list(found) == list(EXPECTED)
    assert extracted == ["stepa", "switch_2", "stepb", "array_5_2x2"]
    table = [line.split()[1:] for line in err.splitlines()]
    assert table[0][:2] == ["cell", "foot"]
    assert [row[:2] for row in table[1:]] == [["stepa", "Ssh1"], ["stepa", "Ssh2"], ["stepb", "Rp1"], ["stepb", "Rp2"]]
    assert float(table[2][8]) == pytest.approx(0.3)      # nH


def test_bench_fails_when_the_model_misses_a_foot(bench, capsys, monkeypatch):
    bench, _ = bench
    monkeypatch.setitem(MODEL, "stepb", {"Rp1": Return(0.9, 1e-10)})
    assert bench.main([str(CASES / "design.toml"), str(CASES / "nobuild")]) == 1
    out, err = capsys.readouterr()
    assert out == "" and len(err.splitlines()) == 1 and "the model gives feet Rp1 of stepb" in err


def test_bench_fails_when_an_extraction_fails(bench, capsys, monkeypatch):
    bench, _ = bench
    from simstep.sizing import extracted

    def broken(kit, kind, size, folder):
        raise extracted.ExtractionError(f"signoff extract failed on {primitive.name_of(kind, size)} with exit 1")

    monkeypatch.setattr(bench, "extract_primitive", broken)
    assert bench.main([str(CASES / "design.toml"), str(CASES / "nobuild")]) == 1
    out, err = capsys.readouterr()
    assert out == "" and err == "ground: signoff extract failed on switch_2 with exit 1\n"


def test_bench_fails_on_a_block_without_the_cells(bench, capsys, monkeypatch):
    bench, _ = bench
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "stepa.spice"))
    assert bench.main([str(CASES / "design.toml"), str(CASES / "nobuild")]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "subcircuit stepa where att5 was expected" in err


def run_script(tmp_path, *arguments, **changes):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_NETLIST=str(CASES / "att5.spice"))
    for name, value in changes.items():
        if value is None:
            environment.pop(name)
        else:
            environment[name] = value
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, cwd=ROOT,
                          env=environment)


@pytest.mark.parametrize("missing", ["SIGNOFF_DIR", "SIGNOFF_NETLIST"])
def test_missing_environment_fails_without_figures(tmp_path, missing):
    done = run_script(tmp_path, str(CASES / "design.toml"), str(tmp_path), **{missing: None})
    assert done.returncode == 1 and done.stdout == ""
    assert missing in done.stderr and len(done.stderr.splitlines()) == 1


def test_missing_build_fails_without_figures(tmp_path):
    done = run_script(tmp_path, str(CASES / "design.toml"), str(tmp_path / "nobuild"))
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr.startswith("ground: ") and "stepa.gds" in done.stderr


def test_missing_design_fails_without_figures(tmp_path):
    done = run_script(tmp_path, str(tmp_path / "none.toml"), str(tmp_path))
    assert done.returncode == 1 and done.stdout == ""
    assert "none.toml" in done.stderr


# RETURN INDUCTANCE IN SERIES

def test_each_foot_terminal_gets_its_share_of_the_inductance():
    # stepa's Ssh1 has two source terminals and Ssh2 two: each on an inductor of twice the foot's value, so that the
    # two in parallel make the foot's
    found = ground.with_inductance(KIT, text("stepa"), "stepa", feet("stepa"), {"Ssh1": 100e-12, "Ssh2": 10e-12})
    inductors = [line.split() for line in found.splitlines() if line.startswith("Lreturn")]
    assert sorted(float(words[3]) for words in inductors) == pytest.approx([20e-12, 20e-12, 200e-12, 200e-12])
    moved = {words[2] for words in inductors}
    assert moved == {"vss__t0", "vss__t1", "vss__t2", "vss__t3"}
    body = found.split(".ends")[0]
    assert all(f"{words[1]}" in body for words in inductors)
    # the bias resistor that ends on vss__t0 and vss__t1 keeps its own node
    assert "X7 c gs1 vss__t0 " in found and "X8 bs1 vss__t1 vss__t1 " in found


@pytest.mark.parametrize("henry", [0.0, -1e-12, float("nan")])
def test_a_return_inductance_that_is_not_positive_fails(henry):
    with pytest.raises(ground.GroundError, match="return inductance"):
        ground.with_inductance(KIT, text("stepa"), "stepa", feet("stepa"), {"Ssh1": henry, "Ssh2": 10e-12})


def test_inductance_for_a_netlist_without_the_designs_feet_fails():
    with pytest.raises(ground.GroundError):
        ground.with_inductance(KIT, text("stepb"), "stepb", feet("stepa"), {"Ssh1": 1e-12, "Ssh2": 1e-12})
