"""The channel of whisper_tap without its phase generator, held in one phase by static lines."""
from pathlib import Path

ROOT = Path.cwd()
IBIAS_DEAD = 0.5e-6     # an amplifier fed less than this has no bias, as on the bias bench

# Closed lines of each static state, from wt_phasegen at sample 0 of the frame. Every other line is
# open, and each complement line takes the other rail.
STATES = {
    # E writes vin, O reads onto the x(n-7) cap, the summer holds on Cf B
    "a": ["e_i1", "e_w1", "e_fb", "o_i1", "c0_e", "c0_l", "c1_e", "c1_l", "c3_e", "c3_l", "c6_e",
          "ra", "ub"],
    # E reads into O's write cap and three coefficient caps, eight caps dump onto Cf A
    "b": ["e_i2", "e_r2", "o_i1", "o_fb", "c0_d", "c2_d", "c4_d", "c10_e", "c12_e", "c15_e", "ua",
          "rb"],
    # reset: both element feedback gates, every early gate, both Cf resets and x to vout
    "reset": ["e_fb", "o_fb"] + [f"c{index}_e" for index in range(19)] + ["ra", "rb", "sr"],
}

# The node whose charge each amplifier's loop holds in each state, None in a unity-gain loop. A
# bench puts the level resistor of a capacitive loop on it.
LOOPS = {
    "a": {"even": None, "odd": "vg_odd", "sum": "xsum.x"},
    "b": {"even": "vg_even", "odd": None, "sum": "xsum.x"},
    "reset": {"even": None, "odd": None, "sum": None},
}
AMPLIFIERS = ["even", "odd", "sum"]
OUTPUT = {"even": "even", "odd": "odd", "sum": "vout"}     # the net each amplifier drives
MODE = "fast"
PORTS = (["vin", "vref", "vout", "mode"]
         + [f"{pin}_{amplifier}" for amplifier in AMPLIFIERS for pin in ("plus", "out")]
         + ["even", "odd", "vdd", "vss"])


def statements(text, name):
    """Statements of subcircuit NAME, continuation lines joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    start = next(index for index, line in enumerate(lines)
                 if line.lower().startswith(".subckt") and line.split()[1] == name)
    end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    return lines[start], lines[start + 1:end]


def split(statement):
    """Name, nets, subcircuit and parameters of an instance statement."""
    fields = statement.split()
    params = [field for field in fields if "=" in field]
    nets = [field for field in fields[1:] if "=" not in field]
    return fields[0], nets[:-1], nets[-1], params


def summer_probe():
    """wt_summer with its amplifier's plus input and output on ports of their own.

    The summer's amplifier drives vout inside the cell, so a loop-gain injection or a noise-gain
    source has nowhere else to go. Every other statement is the cell's own.
    """
    header, body = statements((ROOT / "cells" / "wt_summer.sp").read_text(), "wt_summer")
    amplifiers = [index for index, line in enumerate(body) if split(line)[2] == "wt_amp"]
    if len(amplifiers) != 1:
        raise ValueError(f"wt_summer holds {len(amplifiers)} wt_amp instances, one expected")
    fields = body[amplifiers[0]].split()
    fields[1], fields[3] = "amp_plus", "amp_out"
    body[amplifiers[0]] = " ".join(fields)
    ports = header.split()[2:]
    return "\n".join([f".subckt wt_summer_probe {' '.join(ports)} amp_plus amp_out"] + body + [".ends"])


def channel(state):
    """The channel subcircuit channel_STATE with every line at its static level.

    Ports: vin vref vout mode, then plus_A out_A for each amplifier A (its plus input and output pin,
    apart from the net it drives), then even odd, vdd vss. wt_bias feeds each amplifier through a
    sense source vsense_ib_A.
    """
    closed = set(STATES[state])
    _, body = statements((ROOT / "cells" / "whisper_tap.sp").read_text(), "whisper_tap")
    body = [split(statement) for statement in body]
    lines = {nets[3]: nets[4] for _, nets, kind, _ in body if kind.startswith("wt_lvlshift")}
    unknown = closed - set(lines)
    if unknown:
        raise ValueError(f"no such line in whisper_tap: {sorted(unknown)}")
    level = {}
    for line, complement in lines.items():
        if line != MODE:
            level[line], level[complement] = ("line_on", "line_off") if line in closed else ("line_off", "line_on")

    kept, kinds = [], set()
    for name, nets, kind, params in body:
        if kind in ("wt_phasegen", "wt_pgood") or kind.startswith("wt_lvlshift"):
            continue
        kinds.add(kind)
        nets = [level.get(net, net) for net in nets]
        if kind == "wt_amp":
            amplifier = next(amplifier for amplifier, net in OUTPUT.items() if net == nets[2])
            nets[0], nets[2], nets[3] = f"plus_{amplifier}", f"out_{amplifier}", f"amp_{nets[3]}"
        elif kind == "wt_summer":
            kind = "wt_summer_probe"
            nets[5] = f"amp_{nets[5]}"
            nets += ["plus_sum", "out_sum"]
        elif kind == "wt_bias":
            nets[0] = "mode"
            nets[1:4] = [f"source_{net}" for net in nets[1:4]]
        elif kind not in ("wt_delay_bank", "cparasitic"):
            raise ValueError(f"whisper_tap holds an unexpected {kind}")
        kept.append(" ".join([name] + nets + [kind] + params))
    if kinds != {"wt_amp", "wt_summer", "wt_bias", "wt_delay_bank", "cparasitic"}:
        raise ValueError("whisper_tap lacks a block that the phases need")

    # Lines hang on sources of their own rather than on vdd: in a long instance line ngspice takes
    # a late node named like the parameter vdd for the parameter, and leaves that gate floating.
    kept += ["vline_on line_on vss {vdd}", "vline_off line_off vss 0"]

    # bias current sense
    for amplifier in AMPLIFIERS:
        kept.append(f"vsense_ib_{amplifier} source_ib_{amplifier} amp_ib_{amplifier} 0")

    return "\n".join([f".subckt channel_{state} {' '.join(PORTS)}"] + kept + [".ends"])


def library(states=STATES):
    """The summer probe and one channel subcircuit for each state."""
    return "\n\n".join([summer_probe()] + [channel(state) for state in states]) + "\n"


def instance(name, state, nets):
    """A channel_STATE instance; NETS maps port names to nets, the rest keep the port's name."""
    return f"x{name} " + " ".join(nets.get(port, port) for port in PORTS) + f" channel_{state}"


if __name__ == "__main__":
    print(library(), end="")
