"""Seeded threshold mismatch on a netlist: delvtrand on every device inside its subcircuits."""

import re

import numpy as np

_NFIN = re.compile(r"\bnfin\s*=\s*(\{[^}]*\}|\S+)", re.I)
_DELVT = re.compile(r"\bdelvtrand\s*=", re.I)
_PARAMETER = re.compile(r"^\{\s*([A-Za-z_]\w*)\s*\}$")


class MismatchError(ValueError):
    pass


def device_sigma(vth_sigma, nfin):
    """Threshold sigma of a device of nfin fins, from the sigma of a two-fin device."""
    if not np.isfinite(vth_sigma) or vth_sigma < 0:
        raise MismatchError(f"vth_sigma {vth_sigma} is not a sigma")
    if not np.isfinite(nfin) or nfin <= 0:
        raise MismatchError(f"nfin {nfin} is not positive")
    return vth_sigma * np.sqrt(2.0 / nfin)


def _split(line):
    """Code and trailing '$' comment of one netlist line."""
    code, mark, comment = line.partition("$")
    return code.rstrip(), (mark + comment) if mark else ""


def _join(code, comment):
    return f"{code} {comment}" if comment else code


def _parameters(tokens):
    found = {}
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            found[key.strip().lower()] = value.strip()
    return found


def _fins(text, line, parameters=None):
    match = _NFIN.search(text)
    if not match:
        raise MismatchError(f"device line without nfin: {line.strip()}")
    value = match.group(1)
    named = _PARAMETER.match(value)
    if named:
        if parameters is None:
            return None
        key = named.group(1).lower()
        if key not in parameters:
            raise MismatchError(f"nfin parameter {key} has no value: {line.strip()}")
        value = parameters[key]
    try:
        return float(value)
    except ValueError as error:
        raise MismatchError(f"nfin {value!r} is not a number: {line.strip()}") from error


def _subcircuits(lines):
    """Name, line range and devices of each subcircuit, in file order."""
    found, name, first = {}, None, None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise MismatchError(f"nested .subckt at line {index + 1}")
            if len(words) < 2:
                raise MismatchError(f"unnamed .subckt at line {index + 1}")
            name, first = words[1].lower(), index
        elif keyword == ".ends":
            if name is None:
                raise MismatchError(f".ends without .subckt at line {index + 1}")
            found[name] = (first, index)
            name = None
    if name is not None:
        raise MismatchError(f".subckt {name} has no .ends")
    return found


def apply(netlist, seed, vth_sigma):
    """The netlist with delvtrand added to every device line inside a subcircuit.

    A device whose nfin is a subcircuit parameter ({nfin}) gets a parameter of its own for delvtrand,
    and each instance of that subcircuit passes its own draw, sized from the instance's nfin. A
    device of fixed size in a subcircuit placed twice gets one draw for both places, so the draws are
    independent only for blocks placed once in a bench.
    """
    if not isinstance(netlist, str):
        raise MismatchError("the netlist must be text")
    generator = np.random.default_rng(seed)
    lines = netlist.splitlines()
    blocks = _subcircuits(lines)
    inside = {index: name for name, (first, last) in blocks.items() for index in range(first + 1, last)}

    # devices whose size is a parameter
    deferred = {}
    for index, name in sorted(inside.items()):
        code, _ = _split(lines[index])
        if code.strip()[:1].upper() == "N" and _fins(code, lines[index]) is None:
            deferred.setdefault(name, []).append(code.split()[0])

    result = list(lines)
    for index, line in enumerate(lines):
        code, comment = _split(line)
        words = code.split()
        if not words or index not in inside:
            continue
        if _DELVT.search(code):
            raise MismatchError(f"device already carries delvtrand: {line.strip()}")
        kind = words[0][:1].upper()
        if kind == "N":
            fins = _fins(code, line)
            if fins is None:
                value = "{" + f"dvt_{words[0].lower()}" + "}"
            else:
                value = f"{generator.normal(0.0, device_sigma(vth_sigma, fins)):.6e}"
            result[index] = _join(f"{code} delvtrand={value}", comment)
        elif kind == "X":
            target = next((word.lower() for word in reversed(words[1:]) if "=" not in word), None)
            if target in deferred:
                parameters = _parameters(words[1:])
                if "nfin" not in parameters:
                    raise MismatchError(f"instance of {target} without nfin: {line.strip()}")
                fins = _fins("nfin=" + parameters["nfin"], line)
                draws = [f"dvt_{device.lower()}={generator.normal(0.0, device_sigma(vth_sigma, fins)):.6e}"
                         for device in deferred[target]]
                result[index] = _join(" ".join([code] + draws), comment)

    # defaults of the new parameters
    for name, devices in deferred.items():
        first = blocks[name][0]
        code, comment = _split(result[first])
        result[first] = _join(code + "".join(f" dvt_{device.lower()}=0" for device in devices), comment)
    text = "\n".join(result)
    return text + "\n" if netlist.endswith("\n") else text
