"""Eight-phase spacing from edge times, and per-instance copies of a netlist's subcircuits."""

import re

import numpy as np

PHASES = 8
LANES = 4


class PhaseError(ValueError):
    pass


# Spacing arithmetic

def cycle_spacings(edges, start=0.0, cycles=1):
    """Spacings (s) of the eight phases in each whole cycle after start, one row a cycle; fewer than
    cycles rows raise.

    edges[k] holds the rising-edge times of phase k. A cycle runs from one ph0 edge to the next, and
    its row is ph1 - ph0, ph2 - ph1, ..., ph0(next) - ph7. Every other phase must rise exactly once in
    the cycle and in phase order, so a missing, doubled or swapped edge raises.
    """
    if len(edges) != PHASES:
        raise PhaseError(f"{len(edges)} phases given, {PHASES} expected")
    edges = [np.asarray(times, dtype=float) for times in edges]
    for phase, times in enumerate(edges):
        if times.ndim != 1 or not np.all(np.isfinite(times)):
            raise PhaseError(f"ph{phase} edges are not a list of finite times")
        if np.any(np.diff(times) <= 0):
            raise PhaseError(f"ph{phase} edges do not increase")
    anchors = edges[0][edges[0] >= start]
    if anchors.size < 2:
        raise PhaseError(f"only {anchors.size} ph0 edges after {start:.4g} s: no whole cycle")

    rows = []
    for begin, end in zip(anchors[:-1], anchors[1:]):
        times = [begin]
        for phase in range(1, PHASES):
            inside = edges[phase][(edges[phase] > begin) & (edges[phase] < end)]
            if inside.size != 1:
                raise PhaseError(f"ph{phase} rises {inside.size} times in the cycle from {begin:.5g} s")
            times.append(float(inside[0]))
        times.append(end)
        steps = np.diff(times)
        if np.any(steps <= 0):
            raise PhaseError(f"phases out of order in the cycle from {begin:.5g} s")
        rows.append(steps)
    if len(rows) < cycles:
        raise PhaseError(f"{len(rows)} whole cycles after {start:.4g} s, {cycles} needed")
    return np.array(rows)


def spacing_deviations(edges, start=0.0, cycles=1):
    """Each of the eight spacings less T/8 (s), averaged over the whole cycles after start.

    Mismatch is static, so each spacing is averaged over the cycles; T/8 of each cycle is taken from
    that cycle's own period, so the eight deviations sum to zero.
    """
    rows = cycle_spacings(edges, start, cycles)
    periods = rows.sum(axis=1, keepdims=True)
    return (rows - periods / PHASES).mean(axis=0)


def spacing_error(edges, start=0.0, cycles=1):
    """Largest |spacing - T/8| (s) of the eight phases, each spacing averaged over the whole cycles
    after start."""
    return float(np.max(np.abs(spacing_deviations(edges, start, cycles))))


def lane_deviations(lanes, start=0.0, cycles=1):
    """Spacing deviations (s) of each lane, one row of eight a lane; lanes[lane][k] holds the rising
    edges of that lane's phase k."""
    if len(lanes) < 1:
        raise PhaseError("no lanes given")
    return np.array([spacing_deviations(edges, start, cycles) for edges in lanes])


def _seed_table(deviations):
    """Deviations as an array of seeds by lanes by eight spacings; a seed may give one row of eight
    or one row a lane."""
    rows = []
    for row in deviations:
        try:
            row = np.asarray(row, dtype=float)
        except (TypeError, ValueError) as error:
            raise PhaseError(f"a seed's spacing deviations are not a table: {error}") from error
        row = row[np.newaxis] if row.ndim == 1 else row
        if row.ndim != 2 or row.shape[0] < 1 or row.shape[1] != PHASES or not np.all(np.isfinite(row)):
            raise PhaseError(f"a seed needs {PHASES} finite spacing deviations for each lane")
        rows.append(row)
    if not rows:
        raise PhaseError("no seeds given")
    if len({row.shape for row in rows}) != 1:
        raise PhaseError("the seeds give different numbers of lanes")
    return np.array(rows)


def worst_lane(deviations):
    """Lane and value (s) of the largest |spacing - T/8| of one seed; deviations holds one row of eight
    a lane."""
    table = _seed_table([deviations])[0]
    errors = np.abs(table).max(axis=1)
    lane = int(np.argmax(errors))
    return lane, float(errors[lane])


def spacing_sigma(deviations):
    """Sigma (s) of one spacing over seeds and lanes; deviations[seed] holds that seed's eight
    deviations, or eight for each lane.

    Each spacing's mean over the seeds (the seed-free error plus sampling) is removed first, lane by
    lane. The eight deviations of a lane sum to zero, so the pool has seven degrees of freedom a lane
    and seed, less seven a lane for the means.
    """
    table = _seed_table(deviations)
    seeds, lanes, _ = table.shape
    if seeds < 2:
        raise PhaseError("two or more seeds are needed for a sigma")
    scale = np.abs(table).max(axis=2)
    if np.any(np.abs(table.sum(axis=2)) > 1e-6 * np.maximum(scale, 1e-15)):
        raise PhaseError("a lane's spacing deviations do not sum to zero")
    spread = table - table.mean(axis=0)
    return float(np.sqrt(np.sum(spread ** 2) / ((PHASES - 1) * lanes * (seeds - 1))))


def spacing_rms(deviations):
    """Root mean square (s) of every spacing deviation of every seed and lane, the seed-free error
    included."""
    return float(np.sqrt(np.mean(_seed_table(deviations) ** 2)))


def worst(errors):
    """Seed and value of the largest spacing error; errors maps seed to error."""
    if not errors:
        raise PhaseError("no seeds to take the worst of")
    values = {seed: float(value) for seed, value in errors.items()}
    if not all(np.isfinite(value) and value >= 0 for value in values.values()):
        raise PhaseError("a spacing error is negative or not finite")
    seed = max(values, key=values.get)
    return seed, values[seed]


# Netlist copies

def _is_instance_of(words, cell):
    target = next((word for word in reversed(words[1:]) if "=" not in word), None)
    return target is not None and target.lower() == cell.lower()


def subcircuit(netlist, cell):
    """The lines of one subcircuit, .subckt to .ends."""
    lines = netlist.splitlines()
    first = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if first is None and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            first = index
        elif first is not None and words[0].lower() == ".ends":
            return lines[first:index + 1]
    raise PhaseError(f"no complete .subckt {cell} in the netlist")


def copy_name(cell, index):
    return f"{cell}_copy{index}"


def copies(netlist, cell, count):
    """count copies of one subcircuit, named cell_copy0 ... so that each can take its own mismatch."""
    block = subcircuit(netlist, cell)
    text = []
    for index in range(count):
        words = block[0].split()
        header = " ".join([words[0], copy_name(cell, index)] + words[2:])
        ends = block[-1].split()
        footer = ".ends" if len(ends) == 1 else f".ends {copy_name(cell, index)}"
        text += [header] + block[1:-1] + [footer, ""]
    return "\n".join(text)


def split_instances(netlist, parent, cell):
    """The netlist with each instance of cell inside parent pointed at its own copy of cell, in order,
    and the copies appended. The original subcircuit stays for any other user."""
    lines = netlist.splitlines()
    block = subcircuit(netlist, parent)
    first = next(index for index, line in enumerate(lines) if line.strip() == block[0].strip())
    last = first + len(block) - 1
    count = 0
    for index in range(first + 1, last):
        code, mark, comment = lines[index].partition("$")
        words = code.split()
        if words and words[0][:1].upper() == "X" and _is_instance_of(words, cell):
            position = max(k for k, word in enumerate(words) if word.lower() == cell.lower())
            words[position] = copy_name(cell, count)
            lines[index] = " ".join(words) + (f" {mark}{comment}" if mark else "")
            count += 1
    if count == 0:
        raise PhaseError(f"{parent} places no {cell}")
    return "\n".join(lines) + "\n\n" + copies(netlist, cell, count) + "\n"


def point_instances(body, cell, names):
    """A deck body with the k-th instance of cell placed as names[k]; the counts must agree."""
    lines = body.splitlines()
    count = 0
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0][:1].upper() == "X" and _is_instance_of(words, cell):
            if count >= len(names):
                raise PhaseError(f"more than {len(names)} instances of {cell}")
            position = max(k for k, word in enumerate(words) if word.lower() == cell.lower())
            words[position] = names[count]
            lines[index] = " ".join(words)
            count += 1
    if count != len(names):
        raise PhaseError(f"{count} instances of {cell}, {len(names)} names")
    return "\n".join(lines)


_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)


def subcircuit_names(netlist):
    return [name.lower() for name in _SUBCKT.findall(netlist)]
