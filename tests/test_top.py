"""The oscillator-only top level must stay the oscillator part of the whole IP."""

from pathlib import Path

TOP = Path(__file__).resolve().parents[1] / "spice" / "oravo.spice"


def body(name):
    lines, inside = [], False
    for line in TOP.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside, ports = True, words[2:]
            continue
        if inside and words[:1] == [".ends"]:
            return ports, lines
        if inside and words and not line.startswith("*"):
            lines.append(" ".join(words))
    raise AssertionError(f"no subckt {name} in {TOP}")


def test_oscillator_is_the_ip_without_dividers():
    osc_ports, osc = body("oravo_osc")
    ip_ports, ip = body("oravo")
    assert ip_ports == osc_ports + ["div2p", "div2n", "div4p", "div4n"]
    assert ip[:len(osc)] == osc
    assert [line.split()[-1] for line in ip[len(osc):]] == ["divwires", "divreset", "div2", "div2"]
