"""Edits of SPICE netlist text that the benches need."""
from measure.common import MeasureError


def logical_lines(text):
    """Physical lines joined with their '+' continuations, each with the span it came from."""
    physical = text.splitlines()
    joined = []
    for number, line in enumerate(physical):
        if line.startswith("+") and joined:
            start, content = joined[-1]
            joined[-1] = (start, content + " " + line[1:])
        else:
            joined.append((number, line))
    spans = []
    for position, (start, content) in enumerate(joined):
        end = joined[position + 1][0] if position + 1 < len(joined) else len(physical)
        spans.append((start, end, content))
    return physical, spans


def strip_comment(line):
    """A line without its inline comment (';' anywhere, or ' $ ')."""
    line = line.split(";", 1)[0]
    return line.split(" $ ", 1)[0]


def insert_probe(text, subckt, instance, nets, tag):
    """Break the named nets at one instance of a subcircuit and put a loop probe in each break.

    On the instance line each net becomes NET_amp. Per net, Vprobe_TAG_NET runs from NET (loop side)
    to NET_amp (amplifier side) and Iprobe_TAG_NET injects into NET_amp; all start with zero AC.
    """
    physical, spans = logical_lines(text)
    inside = False
    found_subckt = False
    for start, end, content in spans:
        words = strip_comment(content).split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            inside = found_subckt = True
            continue
        if inside and keyword == ".ends":
            raise MeasureError(f"subcircuit {subckt} has no instance {instance}")
        if inside and keyword == instance.lower():
            nets = [net.lower() for net in nets]
            nodes = [word.lower() for word in words[1:] if "=" not in word][:-1]
            for net in nets:
                if nodes.count(net) != 1:
                    raise MeasureError(f"{instance} in {subckt} has net {net} {nodes.count(net)} times, not once")
            renamed = [words[0]]
            for position, word in enumerate(words[1:], start=1):
                is_node = position <= len(nodes)
                renamed.append(f"{word.lower()}_amp" if is_node and word.lower() in nets else word)
            probe = []
            for net in nets:
                probe.append(f"Vprobe_{tag}_{net} {net} {net}_amp DC 0 AC 0")
                probe.append(f"Iprobe_{tag}_{net} 0 {net}_amp DC 0 AC 0")
            lines = physical[:start] + [" ".join(renamed)] + probe + physical[end:]
            return "\n".join(lines) + "\n"
    if not found_subckt:
        raise MeasureError(f"no subcircuit {subckt} in the netlist")
    raise MeasureError(f"subcircuit {subckt} is not closed by .ends")
