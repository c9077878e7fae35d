import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parents[1]

# top ports as the stability bench ties them
BENCH_NETS = {"vss": "0", "trim0": "lo", "trim1": "lo", "trim2": "lo", "trim3": "lo",
              "trim4": "t4", "preset": "pre"}
AMPLIFIER = "xamp"


def instances(text, subckt=None):
    """Instance lines (X...) of a deck, or of one subcircuit in it, as lower-case token tuples
    with continuation lines joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $ ")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    inside = subckt is None
    found = []
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt" and subckt and words[1] == subckt:
            inside = True
            continue
        if words[0] == ".ends" and inside and subckt:
            break
        if inside and words[0].startswith("x"):
            found.append(tuple(words))
    if not found:
        raise ValueError(f"no instances found{' in ' + subckt if subckt else ''}")
    return found


def top_as_bench(top):
    """The top's instances with its ports renamed to the bench's nets and VBP split."""
    out = []
    for words in top:
        nets = []
        for w in words[1:]:
            if w == "vbp":
                w = "vbpa" if words[0] == AMPLIFIER else "vbpl"
            nets.append(BENCH_NETS.get(w, w))
        out.append((words[0], *nets))
    return sorted(out)


def differences(top_text, bench_text):
    expected = set(top_as_bench(instances(top_text, "khatrip")))
    seen = set(instances(bench_text))
    return sorted(expected - seen), sorted(seen - expected)


def test_stability_bench_has_the_tops_instances():
    top = (ROOT / "spice" / "khatrip.sp").read_text()
    bench = (ROOT / "benches" / "stability.sp").read_text()
    missing, extra = differences(top, bench)
    assert not missing and not extra, f"missing {missing}, extra {extra}"


def test_a_changed_wire_load_is_found():
    top = (ROOT / "spice" / "khatrip.sp").read_text()
    bench = (ROOT / "benches" / "stability.sp").read_text()
    changed = re.sub(r"(xcw_vbp\s+VBP\s+VSS\s+\S+\s+w=)3\.2", r"\g<1>6.4", top)
    assert changed != top
    missing, extra = differences(changed, bench)
    assert missing and extra


def test_a_block_on_the_wrong_side_of_the_split_is_found():
    top = (ROOT / "spice" / "khatrip.sp").read_text()
    bench = (ROOT / "benches" / "stability.sp").read_text()
    moved = bench.replace("xsu   VDDA 0 VBPL", "xsu   VDDA 0 VBPA")
    assert moved != bench
    missing, extra = differences(top, moved)
    assert missing and extra


def test_a_deck_without_the_top_fails():
    try:
        instances("* nothing here\n.end\n", "khatrip")
    except ValueError:
        return
    raise AssertionError("an empty deck was read as a netlist")
