# ----------------------------------------------------------------------------
# channel_driven.py  channel netlist with the sequencer outputs as pins
# ----------------------------------------------------------------------------

"""Writes channel_driven, the channel of netlist/channel.spice without its co-simulated sequencer.

The sequencer's output nets (the buffer inputs) become pins after the analog ones, in the order of
the sequencer's output vector, so a bench can drive the kit buffers and level shifters from
recorded sequencer outputs without the co-simulation's 1 ns step limit."""

import argparse
import pathlib
import re
import sys

ANALOG_PINS = ["AVDD", "DVDD", "VSS", "IN", "VREF", "VPRE", "VTEST", "BUSN", "BUSP"]
BRIDGE_MODELS = ("adc_bridge", "dac_bridge", "d_cosim")


class NetlistError(Exception):
    pass


def statements(text):
    """Logical lines of a SPICE text, with continuation lines joined, as (first line, text) pairs."""
    joined = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+") and joined:
            joined[-1][1].append(line[1:])
        else:
            joined.append((number, [line]))
    return [(number, " ".join(parts)) for number, parts in joined]


def driven(text, source="netlist"):
    lines = statements(text)
    headers = [k for k, (_, line) in enumerate(lines) if re.match(r"\.subckt\s+channel\s", line, re.I)]
    ends = [k for k, (_, line) in enumerate(lines) if re.match(r"\.ends\s+channel\s*$", line, re.I)]
    if len(headers) != 1 or len(ends) != 1 or ends[0] < headers[0]:
        raise NetlistError(f"{source}: no single .subckt channel ... .ends channel")
    first, last = headers[0], ends[0]
    pins = lines[first][1].split()[2:]
    if [pin.upper() for pin in pins[:len(ANALOG_PINS)]] != ANALOG_PINS:
        raise NetlistError(f"{source}: channel pins start {' '.join(pins[:len(ANALOG_PINS)])}, not {' '.join(ANALOG_PINS)}")

    outputs = None
    body = []
    for number, line in lines[first + 1:last]:
        words = line.split()
        if not words:
            body.append(line)
            continue
        if words[0].lower().startswith("a"):
            vectors = re.findall(r"\[([^\]]*)\]", line)
            model = words[-1]
            if model == "pin_output":
                if len(vectors) != 2:
                    raise NetlistError(f"{source}:{number}: output bridge without two vectors")
                outputs = vectors[1].split()
            continue
        if words[0].lower() == ".model" and any(kind in line for kind in BRIDGE_MODELS):
            continue
        body.append(line)
    if not outputs:
        raise NetlistError(f"{source}: no output bridge (model pin_output) in channel")
    used = " ".join(body)
    for net in outputs:
        if not re.search(rf"\s{re.escape(net)}\s", f" {used} "):
            raise NetlistError(f"{source}: sequencer output {net} drives nothing in channel")

    header = [".subckt channel_driven " + " ".join(ANALOG_PINS)]
    for k in range(0, len(outputs), 6):
        header.append("+ " + " ".join(outputs[k:k + 6]))
    return "\n".join(header + body + [".ends channel_driven", ""])


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="channel_driven")
    parser.add_argument("source")
    parser.add_argument("output")
    options = parser.parse_args(arguments)
    source = pathlib.Path(options.source)
    if not source.is_file():
        print(f"channel_driven: {source}: no such file", file=sys.stderr)
        return 1
    try:
        text = driven(source.read_text(), str(source))
    except NetlistError as error:
        print(f"channel_driven: {error}", file=sys.stderr)
        return 1
    output = pathlib.Path(options.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
