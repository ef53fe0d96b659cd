"""Device generation"""

import os
import stat

import pytest

from skitile import kit, magic


def test_device_is_drawn_once(tmp_path):
    print("drawing one nfet twice")
    first = magic.generate("nfet_01v8", cache=tmp_path, w=1.0, l=0.15, nf=2, guard=0)
    stamp = first.stat().st_mtime_ns
    second = magic.generate("nfet_01v8", cache=tmp_path, w=1, l=0.15, nf=2, guard=0)
    assert first == second and second.stat().st_mtime_ns == stamp
    assert first.read_bytes()[2:4] == b"\x00\x02"  # a GDS HEADER record


def test_parameter_sets_get_their_own_names():
    one = magic.cell_name("nfet_01v8", {"w": 1.0, "l": 0.15, "nf": 2})
    assert one == magic.cell_name("nfet_01v8", {"nf": 2, "l": 0.15, "w": 1})
    assert one != magic.cell_name("nfet_01v8", {"w": 1.0, "l": 0.15, "nf": 4})
    assert one != magic.cell_name("pfet_01v8", {"w": 1.0, "l": 0.15, "nf": 2})


@pytest.mark.parametrize("device, parameters, words", [
    ("nfet_01v8", {"w": 0.41, "l": 0.15, "nf": 1}, "w = 0.41 um is below the kit's least 0.42"),
    ("pfet_01v8", {"w": 1.0, "l": 0.14, "nf": 1}, "l = 0.14 um is below the kit's least 0.15"),
    ("cap_mim_m3_1", {"w": 31.0, "l": 10.0}, "w = 31 um is above the generator's most 30"),
    ("nfet_01v8", {"w": 1.0, "l": 0.15, "nf": 0}, "no whole count of fingers"),
    ("nfet_01v8", {"l": 0.15, "nf": 1}, "nfet_01v8 needs w"),
    ("nfet_lvt", {"w": 1.0, "l": 0.15}, "unknown device 'nfet_lvt'"),
])
def test_bad_parameters_stop_and_leave_nothing(tmp_path, device, parameters, words):
    print(f"refusing {device} {parameters}")
    with pytest.raises(magic.GenerationError, match=words):
        magic.generate(device, cache=tmp_path, **parameters)
    assert list(tmp_path.iterdir()) == []


def test_unset_pdk_root_stops(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        magic.generate("nfet_01v8", cache=tmp_path, w=1.0, l=0.15, nf=1)
    assert list(tmp_path.iterdir()) == []


def test_pdk_root_without_the_kit_stops(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="holds no sky130A"):
        magic.generate("nfet_01v8", cache=tmp_path / "cache", w=1.0, l=0.15, nf=1)
    assert not (tmp_path / "cache").exists()


def test_failed_magic_run_leaves_nothing(tmp_path, monkeypatch):
    print("running a stand-in magic that fails")
    fake = tmp_path / "bin" / "magic"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'Error: stand-in failure'\nexit 1\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    cache = tmp_path / "cache"
    with pytest.raises(magic.GenerationError, match="Magic did not draw"):
        magic.generate("nfet_01v8", cache=cache, w=1.0, l=0.15, nf=1)
    assert list(cache.iterdir()) == []


def test_missing_magic_stops(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(magic.GenerationError, match="magic is not on PATH"):
        magic.generate("nfet_01v8", cache=tmp_path / "cache", w=1.0, l=0.15, nf=1)
    assert list((tmp_path / "cache").iterdir()) == []
