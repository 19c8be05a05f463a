# ------------------------------------------------------------------------------
# test_bench_wiring.py    loop benches wired exactly as the top level
# ------------------------------------------------------------------------------
"""loop_dm and loop_cm repeat the instances and wire loads of the top level,
because their probes sit on nets inside it. Apart from the probe nets, each
copy must equal netlist/vanlin.sp instance for instance.
"""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# probe nets of each bench, and the top-level net that each one splits
PROBES = {
    "loop_dm": {"otap": "outp", "otan": "outn"},
    "loop_cm": {"vcmo": "vcmc", "vcmi": "vcmc"},
}


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def instances(lines, renames):
    """Subcircuit instances as {name: (nets..., cell, parameters...)}."""
    found = {}
    for line in lines:
        words = line.split()
        if not words[0].upper().startswith("X"):
            continue
        name = words[0].lower()
        if name in found:
            raise ValueError(f"instance {name} appears twice")
        found[name] = tuple(renames.get(word.lower(), word.lower()) for word in words[1:])
    return found


def top_level(text):
    lines = logical_lines(text)
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt vanlin "))
    end = next(i for i, line in enumerate(lines) if i > start and line.lower().startswith(".ends"))
    return instances(lines[start + 1:end], {})


def bench(text, probes):
    return instances(logical_lines(text), {"0": "vss", **probes})


def differences(top, copy):
    lines = []
    for name in sorted(set(top) | set(copy)):
        if top.get(name) != copy.get(name):
            lines.append(f"{name}: top {top.get(name)} bench {copy.get(name)}")
    return lines


# ------------------------------------------------------------------------------
# The benches
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(PROBES))
def test_loop_bench_equals_top_level(name):
    top = top_level((ROOT / "netlist" / "vanlin.sp").read_text())
    copy = bench((ROOT / "benches" / f"{name}.sp").read_text(), PROBES[name])
    assert top, "no instances read from netlist/vanlin.sp"
    assert differences(top, copy) == []


# ------------------------------------------------------------------------------
# The comparison itself
# ------------------------------------------------------------------------------

TOP = """
.subckt vanlin inp outp vss
Xcore  inp outp
+      vss core
Xwire  outp vss cparasitic c=30f   ; routing
.ends vanlin
"""


def test_equal_copy_passes():
    copy = "Xcore inp otap 0 core\nXwire outp 0 cparasitic c=30f\n"
    assert differences(top_level(TOP), bench(copy, {"otap": "outp"})) == []


@pytest.mark.parametrize("copy", [
    "Xcore inp otap 0 core\nXwire outp 0 cparasitic c=20f\n",
    "Xcore inp otap 0 core\n",
    "Xcore inp otap 0 core\nXwire outp 0 cparasitic c=30f\nXwire2 inp 0 cparasitic c=5f\n",
    "Xcore otap inp 0 core\nXwire outp 0 cparasitic c=30f\n",
])
def test_changed_copy_fails(copy):
    assert differences(top_level(TOP), bench(copy, {"otap": "outp"})) != []


def test_duplicate_instance_fails():
    with pytest.raises(ValueError):
        bench("Xa 1 2 r\nXa 1 2 r\n", {})
