"""Per-transistor threshold offsets for one mismatch sample, written into copies of the subcircuits."""

import re
import zlib

import numpy as np

from bench.fits import joined_lines

SIGMA = 0.015
DEVICE = re.compile(r"^[nN]\w*$")


class MismatchError(Exception):
    pass


def library(texts):
    """Subcircuits by name: their .subckt words and body lines, from netlist texts.

    A netlist may repeat a subcircuit that two cells instantiate; the copies must be equal.
    """
    found, current = {}, None
    for text in texts:
        for line in joined_lines(text):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                if len(words) < 2:
                    raise MismatchError(f"a .subckt line without a name: {line!r}")
                current = (words[1].lower(), {"header": words[2:], "body": []})
            elif keyword.startswith(".ends"):
                if current is None:
                    raise MismatchError(f"{line!r} closes no subcircuit")
                name, cell = current
                if name in found and found[name] != cell:
                    raise MismatchError(f"subcircuit {name} is defined twice, differently")
                found[name] = cell
                current = None
            elif current is not None:
                current[1]["body"].append(words)
    if current is not None:
        raise MismatchError(f"subcircuit {current[0]} has no .ends")
    return found


def instance_subckt(words):
    """The subcircuit an X line instantiates: the last word before its parameters."""
    plain = [word for word in words[1:] if "=" not in word]
    if not plain:
        raise MismatchError(f"instance {words[0]} names no subcircuit")
    return plain[-1].lower()


def draw(seed, path, sigma=SIGMA):
    """One device's offset, from the sample's seed and the device's path alone.

    Seeding each device from its own path gives it the same value in every deck of the sample,
    whatever else that deck holds.
    """
    generator = np.random.default_rng([seed, zlib.crc32(path.encode())])
    return float(generator.normal(0.0, sigma))


def flattened(cells, tops, seed, overrides=None):
    """Copies of every subcircuit under the given top instances, one copy an instance path.

    tops maps an instance name to its subcircuit. Each device line of a copy gets its own
    delvtrand; overrides maps a device path to a fixed offset in place of the drawn one.
    Returns the copies' text, the top subcircuit names to instantiate, and the offsets by path.
    """
    overrides = dict(overrides or {})
    written, offsets, names = [], {}, {}

    def copy(subckt, path):
        if subckt not in cells:
            raise MismatchError(f"no netlist defines {subckt} (at {path})")
        name = f"{subckt}__{path.replace('.', '_')}"
        lines = [" ".join([".subckt", name, *cells[subckt]["header"]])]
        for words in cells[subckt]["body"]:
            device = words[0].lower()
            if device.startswith("x"):
                child = instance_subckt(words)
                child_name = copy(child, f"{path}.{device}")
                index = max(i for i, word in enumerate(words) if "=" not in word and i > 0)
                words = words[:index] + [child_name] + words[index + 1:]
            elif DEVICE.match(words[0]):
                device_path = f"{path}.{device}"
                value = overrides.pop(device_path, None)
                if value is None:
                    value = draw(seed, device_path)
                offsets[device_path] = value
                words = words + [f"delvtrand={value:.6g}"]
            lines.append(" ".join(words))
        lines.append(f".ends {name}")
        written.append("\n".join(lines))
        return name

    for instance, subckt in tops.items():
        names[instance] = copy(subckt.lower(), instance.lower())
    if overrides:
        raise MismatchError(f"no device at {', '.join(sorted(overrides))}")
    return "\n\n".join(written) + "\n", names, offsets
