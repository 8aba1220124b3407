"""Merging the extracted fingers of each schematic instance (layout/merge_fingers.py)."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)

CHILD = """* child
.subckt child a b g vss
XM1 a g b vss sg13_lv_nmos w=8u l=0.13u ng=2   ; two 4 um fingers
XM2 a g b vss sg13_lv_nmos w=4u l=0.13u
XC1 a b cap_cmim w=8.1u l=8.1u
.ends child
"""
TOP = """* top
.subckt trecho_core p q g vss
XA p q g vss child
.ends trecho_core
"""
FINGER = "X{n} {d} g {s} vss sg13_lv_nmos ad={ad}p pd=1u as={as_}p ps=2u w=4u l=0.13u pre_layout=0"


def write(tmp_path, fingers):
    folder = tmp_path / "spice"
    folder.mkdir()
    (folder / "child.spice").write_text(CHILD)
    (folder / "trecho_core.spice").write_text(TOP)
    lines = ["* trecho_core, extracted by Magic", ".subckt trecho_core p q g vss"] + fingers
    lines += ["X9 p q cap_cmim l=8.1u w=8.1u", "Cw0 p q 1f", ".ends"]
    (tmp_path / "magic.spice").write_text("\n".join(lines) + "\n")
    return folder


def test_fingers_of_one_instance_become_one_device_and_separate_instances_stay(tmp_path):
    fingers = [FINGER.format(n=0, d="p", s="q", ad=1, as_=2), FINGER.format(n=1, d="q", s="p", ad=3, as_=4),
               FINGER.format(n=2, d="p", s="q", ad=5, as_=6)]
    folder = write(tmp_path, fingers)
    devices, count = merge_fingers.merge(tmp_path / "magic.spice", folder, tmp_path / "out.spice")
    text = (tmp_path / "out.spice").read_text()
    assert (devices, count) == (2, 3)
    merged = [line for line in text.splitlines() if line.startswith("Xxa_xm1")][0]
    single = [line for line in text.splitlines() if line.startswith("Xxa_xm2")][0]
    # the flipped finger's source area counts on the drain side: 1 + 4, and 2 + 3
    assert "ad=5e-12" in merged and "as=5e-12" in merged and "w=8e-06" in merged and "ng=2" in merged
    assert "w=4e-06" in single and "ng=1" in single and "ad=5e-12" in single
    assert "Cw0 p q 1f" in text and "X9 p q cap_cmim" in text


def test_a_finger_count_that_differs_fails(tmp_path):
    folder = write(tmp_path, [FINGER.format(n=0, d="p", s="q", ad=1, as_=1),
                              FINGER.format(n=1, d="p", s="q", ad=1, as_=1)])
    with pytest.raises(merge_fingers.MergeError, match="2 extracted fingers for 3"):
        merge_fingers.merge(tmp_path / "magic.spice", folder, tmp_path / "out.spice")


def test_a_device_on_other_nets_fails(tmp_path):
    fingers = [FINGER.format(n=k, d="p", s="q", ad=1, as_=1) for k in range(2)]
    fingers.append(FINGER.format(n=2, d="p", s="vss", ad=1, as_=1))
    folder = write(tmp_path, fingers)
    with pytest.raises(merge_fingers.MergeError, match="groups differ"):
        merge_fingers.merge(tmp_path / "magic.spice", folder, tmp_path / "out.spice")


def test_missing_and_garbled_inputs_fail(tmp_path):
    folder = write(tmp_path, [FINGER.format(n=0, d="p", s="q", ad="x", as_=1)])
    assert merge_fingers.main([str(tmp_path / "magic.spice"), str(folder), str(tmp_path / "out.spice")]) == 1
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(folder), str(tmp_path / "out.spice")]) == 1
    assert merge_fingers.main([str(tmp_path / "magic.spice")]) == 2
