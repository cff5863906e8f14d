import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PROBES = {"VQA", "VQB"}
RENAMED = {"QA": "IA", "QB": "IB"}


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
