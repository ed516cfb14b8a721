# ---------------------------------------------------------------------------
# test_command_benches.py   the decks that headroom.sh and track_offset.sh write
# ---------------------------------------------------------------------------
# Each bench runs in a scratch project whose cells/sv_core.spice is a test
# case with distinct sizes. SIGNOFF_HEADER names no file, so ngspice stops
# on the include and the bench must exit non-zero; the deck it wrote is then
# read for the sizes of every kit finger.
import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"



def run_bench(tmp_path, bench, sizes=CASES / "core_sizes.spice"):
    (tmp_path / "cells").mkdir()
    (tmp_path / "bench").mkdir()
    (tmp_path / "run").mkdir()
    shutil.copy(sizes, tmp_path / "cells" / "sv_core.spice")
    for cell in ("sv_bias.spice", "sv_buffer.spice"):
        (tmp_path / "cells" / cell).write_text("* empty\n")
    for script in (bench, "core_track.sh"):
        shutil.copy(ROOT / "bench" / script, tmp_path / "bench" / script)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"),
               SIGNOFF_HEADER=str(tmp_path / "no_header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "no_netlist.spice"))
    result = subprocess.run(["sh", f"bench/{bench}"], cwd=tmp_path, env=env,
                            capture_output=True, text=True, timeout=120)
    return result, tmp_path / "run"


def fingers(deck):
    """Kit instance name -> (model, W, L) from a written deck."""
    found = {}
    for line in deck.read_text().splitlines():
        m = re.match(r"^(X\w+)\s.*sky130_fd_pr__(\w+)\s+W=(\S+)\s+L=(\S+)", line)
        if m:
            found[m.group(1).lower()] = (m.group(2), m.group(3), m.group(4))
    return found


def test_headroom_writes_each_devices_sizes_as_numbers(tmp_path):
    result, run = run_bench(tmp_path, "headroom.sh")
    assert result.returncode != 0          # no kit header, so ngspice failed
    got = fingers(run / "headroom.sp")
    want = {"n": ("nfet_01v8_lvt", "5.5", "1.1"), "cn": ("nfet_01v8_lvt", "10", "0.3"),
            "p": ("pfet_01v8", "20", "0.25"), "cp": ("pfet_01v8_lvt", "21", "0.5")}
    names = {"xmn1": "n", "xmn2": "n", "xmn3": "n", "xmn4": "n", "xmcna": "cn", "xmcnb": "cn",
             "xmp1": "p", "xmp2": "p", "xmcp1": "cp", "xmcp2": "cp"}
    assert set(got) == set(names)
    for name, kind in names.items():
        assert got[name] == want[kind], name


def test_track_offset_writes_mp1_and_mn2_sizes_as_numbers(tmp_path):
    result, run = run_bench(tmp_path, "track_offset.sh")
    assert result.returncode != 0
    got = fingers(run / "track_offset.sp")
    assert got == {"xmp": ("pfet_01v8", "20", "0.25"), "xmn": ("nfet_01v8_lvt", "5.5", "1.1")}


@pytest.mark.parametrize("bench", ["headroom.sh", "track_offset.sh"])
def test_missing_size_fails_before_any_deck(tmp_path, bench):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text((CASES / "core_sizes.spice").read_text().replace(".param lp  = 0.25", "* lp removed"))
    work = tmp_path / "work"
    work.mkdir()
    result, run = run_bench(work, bench, sizes=garbled)
    assert result.returncode != 0
    assert "no .param lp" in result.stderr
    assert not list(run.glob("*.sp"))


@pytest.mark.parametrize("bench", ["headroom.sh", "track_offset.sh"])
def test_failed_simulation_fails_the_bench(tmp_path, bench):
    result, _ = run_bench(tmp_path, bench)
    assert result.returncode != 0
    assert not any(re.match(r"^[a-z0-9_]+_mv = ", line) for line in result.stdout.splitlines())
