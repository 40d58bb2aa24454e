import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import merge_parallel

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "merge_fingers.spice"
TOOL = ROOT / "tools" / "merge_parallel.py"


def instances(text):
    return [line for line in text.splitlines() if line[:1] in "xX"]


def test_known_fingers_merge():
    text, fingers, count = merge_parallel.merge(CASE.read_text())
    lines = instances(text)
    assert (fingers, count) == (7, 4)
    assert lines[0] == "X0 out a vss vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u m=3"
    assert lines[1].startswith("X3 ") and "m=" not in lines[1]
    assert lines[2] == "X4 tune b tune vss sg13_hv_nmos w=1u l=0.45u rfmode=1 m=3"
    assert lines[3].startswith("X6 out b ") and "m=" not in lines[3]
    assert lines[4] == "Xq1 vcc out a vss npn13g2 nx=2"
    assert "C0 out vss 1.5f" in text and text.count(".ends block") == 1


def test_order_of_fingers_does_not_matter():
    lines = CASE.read_text().splitlines()
    x1 = next(line for line in lines if line.startswith("X1 "))
    x3 = next(line for line in lines if line.startswith("X3 "))
    rest = [line for line in lines if line not in (x1, x3)]
    at = next(k for k, line in enumerate(rest) if line.startswith("X0 "))
    end = rest.index(".ends block")
    text, fingers, count = merge_parallel.merge("\n".join(rest[:at] + [x3] + rest[at:end] + [x1] + rest[end:]))
    assert (fingers, count) == (7, 4)
    assert "X3 out a vss vss sg13_hv_nmos ad=0.95p pd=5.38u as=2.1p ps=9u w=5u l=0.5u\n" in text
    assert "X0 out a vss vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u m=3" in text


@pytest.mark.parametrize("bad", [
    "X0 out a vss sg13_hv_nmos w=5u l=0.5u",                 # three nets
    "X0 out a vss vss sg13_hv_nmos w=5u l=0.5u m=two",       # m not a number
    "X0 out a vss vss sg13_hv_nmos w=5u l=0.5u m=0",
    "X0 out a vss vss sg13_hv_nmos w=5u 0.5u",               # a parameter without a name
])
def test_garbled_instance_fails(bad):
    with pytest.raises(merge_parallel.BadNetlist):
        merge_parallel.merge(f".subckt block a\n{bad}\n.ends block\n")


def test_fingers_of_two_subcircuits_stay_apart():
    one = "X0 out a vss vss sg13_hv_nmos w=5u l=0.5u"
    text, fingers, count = merge_parallel.merge(f".subckt p a\n{one}\n{one}\n.ends p\n.subckt q a\n{one}\n.ends q\n")
    assert (fingers, count) == (3, 2)
    assert text.count(f"{one} m=2") == 1


def test_netlist_without_subcircuit_fails():
    with pytest.raises(merge_parallel.BadNetlist):
        merge_parallel.merge("X0 out a vss vss sg13_hv_nmos w=5u l=0.5u\n")


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, TOOL, tmp_path / "absent.spice", tmp_path / "out.spice"],
                          capture_output=True, text=True)
    assert done.returncode != 0 and not (tmp_path / "out.spice").exists()


KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
DECK = """* merged against unmerged fingers
.lib {kit}/models/cornerMOShv.lib mos_tt
.include block.spice
vd d 0 1.5
vg g 0 1.2
xb d g block
.control
op
print i(vd)
.endc
.end
"""


def drain_current(folder, netlist):
    folder.mkdir()
    (folder / ".spiceinit").write_text(f"set ng_nomodcheck\nosdi {KIT}/osdi/psp103.osdi\n")
    (folder / "block.spice").write_text(netlist)
    (folder / "run.sp").write_text(DECK.format(kit=KIT))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    found = [line for line in done.stdout.splitlines() if line.strip().startswith("i(vd)")]
    assert done.returncode == 0 and len(found) == 1, done.stdout + done.stderr
    return float(found[0].split("=")[1])


def test_merged_fingers_carry_the_same_current(tmp_path):
    if shutil.which("ngspice") is None or not KIT.is_dir():
        pytest.fail("ngspice or the kit's ngspice models are missing")
    fingers = ".subckt block d g\n" + "".join(
        f"X{k} d g 0 0 sg13_hv_nmos w=5u l=0.5u\n" for k in range(4)) + "X9 d g 0 0 sg13_hv_nmos w=10u l=0.5u\n.ends block\n"
    merged, _, count = merge_parallel.merge(fingers)
    assert count == 2
    one = drain_current(tmp_path / "one", ".subckt block d g\nX0 d g 0 0 sg13_hv_nmos w=5u l=0.5u\n.ends block\n")
    wide = drain_current(tmp_path / "wide", ".subckt block d g\nX0 d g 0 0 sg13_hv_nmos w=10u l=0.5u\n.ends block\n")
    before = drain_current(tmp_path / "before", fingers)
    after = drain_current(tmp_path / "after", merged)
    assert after == pytest.approx(before, rel=1e-6)
    assert after == pytest.approx(4 * one + wide, rel=1e-6)
