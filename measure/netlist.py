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


def subckt_elements(text, subckt):
    """The words of every element line inside one subcircuit."""
    inside = found = False
    elements = []
    for _, _, content in logical_lines(text)[1]:
        words = strip_comment(content).split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subckt.lower()
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside and not keyword.startswith((".", "*")):
            elements.append(words)
    if not found:
        raise MeasureError(f"no subcircuit {subckt} in the netlist")
    return elements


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


def mos_nodes(words):
    """Drain, gate, source and bulk of a kit MOS instance line, or None for any other line."""
    if len(words) < 6 or not words[0].lower().startswith("x"):
        return None
    nodes = [word.lower() for word in words[1:] if "=" not in word]
    if len(nodes) != 5 or not any(kind in nodes[-1] for kind in ("nmos", "pmos")):
        return None
    return nodes[:4]


def split_at_amplifier(text, subckt, net, control, tag):
    """Break a net of a flat subcircuit at the amplifier's own transistors and put a loop probe in the break.

    The amplifier's transistors are the MOS devices with drain or source on the net whose gate is neither the
    control net nor a net driven from it (the range switches and their inverter). Their terminal on the net
    becomes NET_amp; the probe is the same as insert_probe's.
    """
    physical, spans = logical_lines(text)
    net, control = net.lower(), control.lower()
    body = None
    for index, (start, end, content) in enumerate(spans):
        words = strip_comment(content).split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            body = index
            break
    if body is None:
        raise MeasureError(f"no subcircuit {subckt} in the netlist")
    lines = []
    for start, end, content in spans[body + 1:]:
        words = strip_comment(content).split()
        if words and words[0].lower() == ".ends":
            break
        lines.append((start, end, words))
    else:
        raise MeasureError(f"subcircuit {subckt} is not closed by .ends")
    devices = [(start, end, words, mos_nodes(words)) for start, end, words in lines]
    devices = [device for device in devices if device[3]]
    driven = {control}
    for _, _, _, (drain, gate, source, _) in devices:
        if gate == control:
            driven |= {drain, source} - {"vdd", "vss", "0"}
    edits = {}
    for start, end, words, (drain, gate, source, bulk) in devices:
        if net in (drain, source) and gate not in driven:
            renamed = [words[0]]
            position = 0
            for word in words[1:]:
                if "=" not in word and position < 4:
                    position += 1
                    if position in (1, 3) and word.lower() == net:
                        word = f"{net}_amp"
                renamed.append(word)
            edits[start] = (end, " ".join(renamed))
    if not edits:
        raise MeasureError(f"no amplifier transistor on {net} in {subckt}")
    result = []
    number = 0
    while number < len(physical):
        if number in edits:
            end, line = edits[number]
            result.append(line)
            number = end
        else:
            result.append(physical[number])
            number += 1
    closing = next(index for index in range(len(result)) if result[index].split()[:1] and result[index].split()[0].lower() == ".ends"
                   and index > spans[body][0])
    probe = [f"Vprobe_{tag}_{net} {net} {net}_amp DC 0 AC 0", f"Iprobe_{tag}_{net} 0 {net}_amp DC 0 AC 0"]
    return "\n".join(result[:closing] + probe + result[closing:]) + "\n"
