import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "pm_cal.sp"
BLOCKS = ["caldac_bias", "caldac_array", "caldac_calota", "caldac_div", "caldac_iv"]

# Nets that the mode switches, and nets with no DC path (held gates, DUMP stacks and the start-up
# kick), get no nodeset. The OTA's narrow Miller plate floats in the burst mode but keeps the
# nodeset, because without a start there KLU finds its switch's matrix singular at ss_cold_high.
SWITCHED_TOP = re.compile(r"^(0|avdd|dvdd|vss|high|low|ret|slot|presetsrc|widesrc|preset|wide"
                          r"|on0|on16|cal0|cal16|trk([1-9]|1[0-6]))$")
SWITCHED_INNER = re.compile(
    r"\.(held|dump1|dump2|trk_h|trk_n|xshtrk\.inb)$"
    r"|^xbias\.kick$"
    r"|^xarray\.xcell(0|16)\.(on_h|on_n|cal_h|cal_n|xshon\.inb|xshcal\.inb)$"
    r"|^xota\.(pre|pre_n|xshpre\.inb|wide_h|wide_n|xshwide\.inb|tailcal|sourcecal"
    r"|casp|casn|mirror|tailpre|sourcepre)$")

SECTION = ("* NODESETS\n", "* END OF NODESETS\n")
CONTROL = ("* NODESET NETS\n", "* END OF NODESET NETS\n")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subckts(paths):
    subckts = {}
    name = None
    for path in paths:
        for line in logical_lines(path.read_text()):
            words = line.split()
            if words[0].lower() == ".subckt":
                name = words[1].lower()
                subckts[name] = ([w.lower() for w in words[2:] if "=" not in w], [])
            elif words[0].lower() == ".ends":
                name = None
            elif name and not words[0].startswith("."):
                subckts[name][1].append([w.lower() for w in words if "=" not in w])
    return subckts


def element_nets(words, subckts):
    if words[0].startswith("x"):
        cell = words[-1]
        return cell, words[1:-1]
    return None, words[1:3]


def flatten(prefix, cell, subckts, nets):
    ports, elements = subckts[cell]
    for words in elements:
        child, connections = element_nets(words, subckts)
        for net in connections:
            if net not in ports and net not in ("0", "vss"):
                nets.add(f"{prefix}.{net}")
        if child in subckts:
            flatten(f"{prefix}.{words[0]}", child, subckts, nets)


def nodeset_nets(deck_text, subckts):
    nets = set()
    for line in logical_lines(deck_text):
        words = [w.lower() for w in line.split() if "=" not in w]
        if words[0].startswith("x") and words[-1] in subckts and words[0] != "xblock":
            nets.update(words[1:-1])
            flatten(words[0], words[-1], subckts, nets)
    kept = [net for net in nets if "." in net and not SWITCHED_INNER.search(net)]
    kept += [net for net in nets if "." not in net and not SWITCHED_TOP.match(net)]
    return sorted(kept)


def wrap(prefix, words, width=96):
    lines, line = [], prefix
    for word in words:
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return "\n".join(lines) + "\n"


def render(nets):
    section = SECTION[0]
    section += "* Written by benches/gen_pm_cal_nodesets.py from the block netlists. The control block\n"
    section += "* fills ns1 onwards from the PRESET operating point, in the order of its net list.\n"
    section += wrap(".param ns_on=0", [f"ns{i}=0" for i in range(1, len(nets) + 1)])
    section += ".if (ns_on == 1)\n"
    section += wrap(".nodeset", [f"v({net})={{ns{i}}}" for i, net in enumerate(nets, 1)])
    section += ".endif\n" + SECTION[1]
    control = CONTROL[0] + wrap("foreach net", nets) + CONTROL[1]
    return section, control


def replace(text, markers, body):
    start = text.index(markers[0])
    end = text.index(markers[1]) + len(markers[1])
    return text[:start] + body + text[end:]


def main():
    text = DECK.read_text()
    subckts = read_subckts([ROOT / "analog" / f"{block}.spice" for block in BLOCKS])
    nets = nodeset_nets(text, subckts)
    if not nets:
        sys.exit("no nets found in the deck")
    section, control = render(nets)
    text = replace(text, SECTION, section)
    text = replace(text, CONTROL, control)
    DECK.write_text(text)
    print(f"{len(nets)} nets")


if __name__ == "__main__":
    main()
