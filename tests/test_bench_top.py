import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PROBES = {"VQA", "VQB"}
RENAMED = {"QA": "IA", "QB": "IB"}
BRANCH_OFF = ROOT / "benches" / "branch.sp"


def subcircuit(path, name):
    text = path.read_text()
    match = re.search(rf"^\.subckt {name}\b(.*?)^\.ends", text, re.M | re.S)
    assert match, f"{name} is not in {path}"
    lines = []
    for line in match.group(1).splitlines():
        line = line.split(";")[0].strip()
        if line and not line.startswith("*"):
            lines.append(line.split())
    return lines


def ports(path, name):
    match = re.search(rf"^\.subckt {name}\s+(.*)$", path.read_text(), re.M)
    assert match, f"{name} is not in {path}"
    return match.group(1).split()


def with_branch_restored(lines, top):
    """The copy's lines with XGM's VPG connection taken from the top, after checking that it is on VDD."""
    order = ports(ROOT / "ip" / "transconductor.spice", "mlm_transconductor")
    gate, supply = 1 + order.index("VPG"), 1 + order.index("VDD")
    original = next(words for words in top if words[0].upper() == "XGM")
    restored = []
    for words in lines:
        if words[0].upper() == "XGM":
            assert words[gate] == words[supply], f"XGM's VPG port is on {words[gate]}, not on its VDD net {words[supply]}"
            words = words[:gate] + [original[gate]] + words[gate + 1:]
        restored.append(words)
    return restored


def without_probes(lines):
    kept = []
    for words in lines:
        if words[0].upper() in PROBES:
            continue
        kept.append([RENAMED.get(word, word) for word in words])
    return kept


def test_twotone_copy_of_the_top_differs_only_by_its_probes():
    top = subcircuit(ROOT / "ip" / "mixer.spice", "mlm_mixer")
    copy = subcircuit(ROOT / "benches" / "twotone.sp", "mlm_mixer_probed")
    assert sorted(without_probes(copy)) == sorted(top)
    assert {words[0] for words in copy} >= PROBES


def test_a_changed_top_is_noticed(tmp_path):
    text = (ROOT / "ip" / "mixer.spice").read_text().replace("c=30f ; VCM", "c=40f ; VCM")
    changed = tmp_path / "mixer.spice"
    changed.write_text(text)
    copy = subcircuit(ROOT / "benches" / "twotone.sp", "mlm_mixer_probed")
    assert sorted(without_probes(copy)) != sorted(subcircuit(changed, "mlm_mixer"))


def test_branch_copy_of_the_top_differs_only_by_the_gate_of_mp():
    top = subcircuit(ROOT / "ip" / "mixer.spice", "mlm_mixer")
    copy = subcircuit(BRANCH_OFF, "mlm_mixer_branch_off")
    assert sorted(with_branch_restored(copy, top)) == sorted(top)
    assert sorted(copy) != sorted(top)


def test_a_changed_branch_copy_is_noticed(tmp_path):
    top = subcircuit(ROOT / "ip" / "mixer.spice", "mlm_mixer")
    text = BRANCH_OFF.read_text()
    changed = tmp_path / "branch.sp"
    changed.write_text(text.replace("VCM VDD VDD VSS mlm_transconductor", "VCM VPG VDD VSS mlm_transconductor"))
    with pytest.raises(AssertionError, match="VPG port"):
        with_branch_restored(subcircuit(changed, "mlm_mixer_branch_off"), top)
    changed.write_text(text.replace("XWPG VPG VSS cparasitic c=15f", "XWPG VPG VSS cparasitic c=25f"))
    assert sorted(with_branch_restored(subcircuit(changed, "mlm_mixer_branch_off"), top)) != sorted(top)


def bench_lines(path):
    """Element lines outside subcircuits and .control, the .param lines, and the tran line."""
    elements, params, tran, inside = [], [], [], False
    for raw in path.read_text().splitlines()[1:]:
        line = raw.split(";")[0].strip()
        lower = line.lower()
        if lower.startswith((".subckt", ".control")):
            inside = True
        elif lower.startswith((".ends", ".endc")):
            inside = False
        elif lower.startswith("tran "):
            tran.append(line)
        elif lower.startswith(".param"):
            params.append(line)
        elif line and not inside and not line.startswith(("*", ".")):
            elements.append(line.split())
    return elements, params, tran


def without_suffix(words, suffix="_off"):
    return [word[:-len(suffix)] if word.lower().endswith(suffix) else word for word in words]


def test_branch_bench_has_the_two_tone_stimulus():
    twotone, twotone_params, twotone_tran = bench_lines(ROOT / "benches" / "twotone.sp")
    branch, params, tran = bench_lines(BRANCH_OFF)
    assert params == twotone_params and tran == twotone_tran

    # The two-tone bench's MN saturation probes are no part of the stimulus.
    stimulus = sorted(words for words in twotone if words[0][0].upper() != "X" and not words[0].upper().startswith("VMNS"))
    dut = next(words for words in twotone if words[0].upper() == "XDUT")

    off = [without_suffix(words) for words in branch if words[0].upper().endswith("_OFF")]
    kept = [words for words in branch if not words[0].upper().endswith("_OFF")]
    supply = [words for words in stimulus if words[0].upper() == "VDD"]
    assert sorted(words for words in kept if words[0].upper() not in ("XDUT", "XOFF")) == stimulus
    assert sorted(off + supply) == stimulus
    assert [words for words in kept if words[0].upper() == "XDUT"] == [dut[:-1] + ["mlm_mixer"]]
    copy = [words for words in kept if words[0].upper() == "XOFF"]
    assert [without_suffix(words[:-1]) + words[-1:] for words in copy] == [["XOFF", *dut[1:-1], "mlm_mixer_branch_off"]]
