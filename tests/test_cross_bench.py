import math
import os
import subprocess
import sys

import pytest

from simstep import acbench, cross, spice
from simstep import kit as kits
from simstep.kit import ROOT

KIT = kits.load("sky130")
CORNERS = {corner["name"]: corner for corner in KIT.cross_corners()}
LADDER = ROOT / "tests/cases/ac/ladder.spice"
FIGURES = ["range_db", "monotonic_states", "rms_att_error_db", "rms_phase_deg", "ref_il_db", "s11_max_db", "s22_max_db"]

# Stand-in ladder at any supply: 0.5 dB steps, 1.5 dB reference loss, 40 ohm input, 75 ohm output in state 20
LADDER_FIGURES = dict(range_db=15.5, monotonic_states=32, rms_att_error_db=0.0, rms_phase_deg=0.0, ref_il_db=1.5,
                      s11_max_db=20 * math.log10(10 / 90), s22_max_db=20 * math.log10(25 / 125))

# Section files, temperature and supply of each cross corner, by hand
INTENDED = {
    "ss_lowres": (["continuous/parameters_fet_ss.spice", "continuous/parameters_res_low.spice",
                   "continuous/parameters_cap_low.spice", "corners/ss.spice", "corners/ss/specialized_cells.spice",
                   "rescap/res_low__cap_low.spice", "rescap/res_low__cap_low__lin.spice"], ".temp 85", ".param vdd=1.62"),
    "ff_highres": (["continuous/parameters_fet_ff.spice", "continuous/parameters_res_high.spice",
                    "continuous/parameters_cap_high.spice", "corners/ff.spice", "corners/ff/specialized_cells.spice",
                    "rescap/res_high__cap_high.spice", "rescap/res_high__cap_high__lin.spice"], ".temp -40",
                   ".param vdd=1.98"),
}
SELECTORS = ("parameters_fet", "parameters_res", "parameters_cap", "corners/", "rescap/res_")


def deck(name, netlist="/nonexistent/att5.spice"):
    return cross.deck(KIT, CORNERS[name], netlist)


def swapped(name, **change):
    """The deck of a cross corner built on other sections, as a wrong header would give it."""
    corner = dict(CORNERS[name], **change)
    return acbench.deck(f"att5 at {name}", spice.model_header(KIT, corner), "/nonexistent/att5.spice")


def replaced(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


# SECTIONS OF EACH CROSS CORNER

@pytest.mark.parametrize("name", sorted(INTENDED))
def test_deck_selects_exactly_the_intended_sections(name):
    files, temp, supply = INTENDED[name]
    lines = deck(name).split("\n")
    library = KIT.model_library.parent
    selecting = [line for line in lines if line.startswith(".include") and any(part in line for part in SELECTORS)]
    assert selecting == [f".include {library / file}" for file in files]
    assert [line for line in lines if line.startswith(".temp")] == [temp]
    assert [line for line in lines if "vdd=" in line.replace(" ", "")] == [supply]
    assert not any(word in line for line in lines for word in ("_nom", "typical", "_tt", "/tt"))
    corner = CORNERS[name]
    assert cross.sections(deck(name)) == {key: corner[key] for key in cross.QUANTITIES}
    assert cross.differences(deck(name), corner) == []


def test_locked_corners_read_back_as_their_own_sections():
    for corner in KIT.corners():
        text = acbench.deck("att5", spice.model_header(KIT, corner), "/nonexistent/att5.spice")
        expected = {"res": "typ", "cap": "typ"} if corner["process"] == "tt" else {}
        assert cross.sections(text) == {key: corner.get(key) for key in cross.QUANTITIES} | expected


@pytest.mark.parametrize("name, change, told", [
    ("ss_lowres", dict(res="high", cap="high"), ["res high in place of low", "cap high in place of low"]),
    ("ss_lowres", dict(res="high"), ["res high in place of low"]),
    ("ss_lowres", dict(cap="high"), ["cap high in place of low"]),
    ("ss_lowres", dict(process="ff"), ["process ff in place of ss"]),
    ("ss_lowres", dict(temp=27), ["temp 27.0 in place of 85"]),
    ("ss_lowres", dict(vdd=1.98), ["vdd 1.98 in place of 1.62"]),
    ("ff_highres", dict(res="low", cap="low"), ["res low in place of high", "cap low in place of high"]),
    ("ff_highres", dict(res="low"), ["res low in place of high"]),
    ("ff_highres", dict(cap="low"), ["cap low in place of high"]),
    ("ff_highres", dict(process="ss"), ["process ss in place of ff"]),
    ("ff_highres", dict(temp=-39), ["temp -39.0 in place of -40"]),
    ("ff_highres", dict(vdd=1.62), ["vdd 1.62 in place of 1.98"]),
])
def test_deck_on_swapped_sections_is_told_apart(name, change, told):
    assert cross.differences(swapped(name, **change), CORNERS[name]) == told


@pytest.mark.parametrize("deck_of, corner", [("ss_lowres", "ff_highres"), ("ff_highres", "ss_lowres")])
def test_one_cross_corner_is_told_from_the_other(deck_of, corner):
    assert len(cross.differences(deck(deck_of), CORNERS[corner])) == len(cross.QUANTITIES)


def test_passives_of_the_locked_corners_are_told_from_the_cross_ones():
    ss_hot = next(corner for corner in KIT.corners() if corner["name"] == "ss_hot")
    text = acbench.deck("att5", spice.model_header(KIT, ss_hot), "/nonexistent/att5.spice")
    assert cross.differences(text, CORNERS["ss_lowres"]) == ["res high in place of low", "cap high in place of low"]


# GARBLED OR MISSING LINES

LIBRARY = str(KIT.model_library.parent)


@pytest.mark.parametrize("old, new, message", [
    (f".include {LIBRARY}/continuous/parameters_fet_ss.spice\n", "", "includes 0 parameters_fet files, not one"),
    (f".include {LIBRARY}/rescap/res_low__cap_low__lin.spice\n", "", "includes 0 rescap_lin files, not one"),
    ("parameters_fet_ss.spice", "parameters_fet_ss.spic", "includes 0 parameters_fet files, not one"),
    ("parameters_fet_ss.spice", "parameters_fet_sss.spice", "parameters_fet_sss.spice does not exist"),
    ("rescap/res_low__cap_low.spice", "rescap/res_low__cap_lo.spice", "res_low__cap_lo.spice does not exist"),
    (f".include {LIBRARY}/corners/ss.spice", ".include", "cannot read the include line '.include'"),
    (f".include {LIBRARY}/corners/ss.spice", f".include {LIBRARY}/corners/ss.spice extra",
     "cannot read the include line"),
    ("corners/ss.spice", "corners/ff.spice", "disagree on the process corner (parameters_fet ss, corners ff"),
    ("parameters_res_low.spice", "parameters_res_high.spice",
     "disagree on the res corner (parameters_res high, rescap low, rescap_lin low)"),
    (f".include {LIBRARY}/continuous/parameters_cap_low.spice",
     f".include {LIBRARY}/continuous/parameters_cap_low.spice\n.include {LIBRARY}/continuous/parameters_cap_high.spice",
     "includes 2 parameters_cap files, not one"),
    (".temp 85\n", "", "has 0 .temp lines, not one"),
    (".temp 85\n", ".temp 85\n.temp 27\n", "has 2 .temp lines, not one"),
    (".temp 85\n", ".temp hot\n", "cannot read '.temp hot'"),
    (".param vdd=1.62\n", "", "has 0 .param vdd lines, not one"),
    (".param vdd=1.62\n", ".param vdd=1.62V\n", "cannot read '.param vdd=1.62V'"),
    (".param vdd=1.62\n", ".param vdd=1.62 vdd=1.98\n", "cannot read '.param vdd=1.62 vdd=1.98'"),
    (".temp 85\n", ".temp 85\n.lib /nonexistent/models.lib ff\n", "a .lib line selects a section"),
    (".temp 85\n", ".temp 85\n.options temp=27\n", "an .option line sets the temperature"),
])
def test_garbled_or_missing_line_fails(old, new, message):
    with pytest.raises(acbench.BenchError) as error:
        cross.sections(replaced(deck("ss_lowres"), old, new))
    assert message in str(error.value)


def test_run_refuses_a_deck_on_other_sections(tmp_path, monkeypatch):
    # Planted: the model header of every corner comes out with high passives
    header = spice.model_header
    monkeypatch.setattr(spice, "model_header", lambda kit, corner: header(kit, dict(corner, res="high", cap="high")))
    with pytest.raises(acbench.BenchError, match="ss_lowres selects res high in place of low; cap high in place of low"):
        cross.run(KIT, LADDER, tmp_path / "run")
    assert not (tmp_path / "run").exists()


# THE SCRIPT

def script(tmp_path, **environment):
    told = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    told |= {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(LADDER)} | environment
    done = subprocess.run([sys.executable, "benches/cross.py"], capture_output=True, text=True, cwd=ROOT, env=told,
                          timeout=300)
    return done.returncode, done.stdout, done.stderr


def test_script_prints_every_figure_at_both_corners(tmp_path):
    code, output, errors = script(tmp_path, SIGNOFF_NETLIST=str(LADDER))
    assert code == 0, errors
    printed = dict(line.split(" = ") for line in output.strip().split("\n"))
    assert list(printed) == [f"{corner}_{name}" for corner in ("ss_lowres", "ff_highres") for name in FIGURES]
    for corner in ("ss_lowres", "ff_highres"):
        for name in FIGURES:
            assert float(printed[f"{corner}_{name}"]) == pytest.approx(LADDER_FIGURES[name], abs=1e-5), name
        ran = (tmp_path / "run" / corner / "deck.sp").read_text()
        assert cross.differences(ran, CORNERS[corner]) == []
        assert f".include {LADDER}\n" in ran


@pytest.mark.parametrize("name", ["SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_script_without_its_variable_fails(tmp_path, name):
    told = {"SIGNOFF_NETLIST": str(LADDER)} | {name: ""}
    code, output, errors = script(tmp_path, **told)
    assert code == 1 and output == ""
    assert errors.strip().count("\n") == 0 and f"{name} not set" in errors


def test_script_on_a_missing_netlist_prints_no_figure(tmp_path):
    code, output, errors = script(tmp_path, SIGNOFF_NETLIST=str(tmp_path / "att5.spice"))
    assert code == 1 and output == ""
    assert errors.strip().count("\n") == 0 and "ngspice failed" in errors


def test_script_on_a_broken_netlist_line_prints_no_figure(tmp_path):
    netlist = tmp_path / "att5.spice"
    netlist.write_text(replaced(LADDER.read_text(), "Rin in vss 40\n", "Rin in vss 40\nXbroken in vss nosuchcell\n"))
    code, output, errors = script(tmp_path, SIGNOFF_NETLIST=str(netlist))
    assert code == 1 and output == ""
    assert errors.strip().count("\n") == 0 and "ngspice failed" in errors


def test_script_that_fails_at_the_second_corner_prints_no_figure(tmp_path):
    # Planted: a source that only the 1.98 V supply of ff_highres drives out of range
    netlist = tmp_path / "att5.spice"
    netlist.write_text(replaced(LADDER.read_text(), "Rin in vss 40\n", "Rin in vss 40\nBfail fail vss V = sqrt(1.8 - V(vdd))\n"))
    code, output, errors = script(tmp_path, SIGNOFF_NETLIST=str(netlist))
    assert code == 1 and output == ""
    assert "cross: ss_lowres ran in" in errors
    assert errors.strip().split("\n")[-1].startswith("cross: ngspice failed") and "ff_highres" in errors


# SECOND SIMULATION
# The cross bench builds its own decks, so at a locked corner they must give the figures that signoff's own ac bench
# gives on the same netlist: the committed schematic att5 at ss_hot.

def signoff_ac(corner):
    done = subprocess.run(["signoff", "sim", "tests/cases/cross/att5_schematic.toml", "ac", "--schematic", "--corner",
                           corner], capture_output=True, text=True, cwd=ROOT, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    posted = ROOT / "build" / "signoff" / "att5_schematic.sim.ac" / "spec" / "ac" / corner / "post.log"
    return dict(line.split(" = ") for line in posted.read_text().splitlines())


def test_deck_at_a_locked_corner_gives_the_ac_bench_figures(tmp_path):
    corner = next(corner for corner in KIT.corners() if corner["name"] == "ss_hot")
    netlist = ROOT / "views" / "sky130" / "att5.spice"
    ours = dict(acbench.measure(cross.deck(KIT, corner, netlist), tmp_path / "ss_hot"))
    theirs = signoff_ac("ss_hot")
    assert ours.keys() == theirs.keys()
    for name in ours:
        assert float(ours[name]) == pytest.approx(float(theirs[name]), abs=2e-6), name

    # the same netlist with the resistors swapped to low moves the figures far past that agreement
    swapped = dict(acbench.measure(cross.deck(KIT, dict(corner, res="low", cap="low"), netlist), tmp_path / "low"))
    assert abs(float(swapped["range_db"]) - float(theirs["range_db"])) > 0.01
