# Current mirror primitive

from elkar.tech import sky130

OUTPUT_LETTERS = "BCDEFGHIJKLMNOPQRSTUVWXYZ"


def _spread(first_count, second_count, first="A", second="B"):
    """Letters of two kinds interleaved as evenly as the counts allow."""
    total = first_count + second_count
    letters, placed = [], 0
    for index in range(total):
        due = -(-(index + 1) * first_count // total)
        if due > placed:
            letters.append(first)
            placed += 1
        else:
            letters.append(second)
    return "".join(letters)


def _spread_many(counts, letters):
    """Letters of several kinds interleaved as evenly as the counts allow, the earlier kind first on a tie."""
    total = sum(counts)
    placed = [0] * len(counts)
    order = []
    for index in range(total):
        lags = [(index + 1) * count / total - done for count, done in zip(counts, placed)]
        kind = max(range(len(counts)), key=lambda k: (placed[k] < counts[k], lags[k], -k))
        order.append(letters[kind])
        placed[kind] += 1
    return "".join(order)


def _unit_counts(output_units):
    if isinstance(output_units, bool):
        raise ValueError(f"output_units = {output_units!r} must be a whole number or a list of them")
    if isinstance(output_units, int):
        return [output_units]
    counts = list(output_units)
    if not counts or any(isinstance(count, bool) or not isinstance(count, int) for count in counts):
        raise ValueError(f"output_units = {output_units!r} must be a whole number or a list of them")
    if len(counts) > len(OUTPUT_LETTERS):
        raise ValueError(f"a mirror takes at most {len(OUTPUT_LETTERS)} outputs, not {len(counts)}")
    return counts


def mirror_pattern(reference_units, output_units):
    """Order of reference (A) and output (B, C, ...) units along the row, mirrored about its centre.

    Each unit is two fingers around one drain contact. output_units is the
    unit count of one output, or a list with the count of each output, which
    takes the letters B, C, D and on. Half of every even count goes to each
    side of the centre. The odd units sit in the middle, the reference's
    first and the outputs' alternately left and right of it.
    """
    counts = _unit_counts(output_units)
    if reference_units < 1 or min(counts) < 1:
        raise ValueError(f"a mirror needs at least one unit on each side, not {reference_units}:{output_units}")
    if len(counts) == 1:
        middle = ""
        if reference_units % 2:
            middle += "A"
        if counts[0] % 2:
            middle += "B"
        half = _spread(reference_units // 2, counts[0] // 2)
        return half + middle + half[::-1]

    letters = "A" + OUTPUT_LETTERS[:len(counts)]
    all_counts = [reference_units] + counts
    middle = "A" if reference_units % 2 else ""
    left = True
    for letter, count in zip(letters[1:], counts):
        if count % 2:
            middle = letter + middle if left else middle + letter
            left = not left
    half = _spread_many([count // 2 for count in all_counts], letters)
    return half + middle + half[::-1]


def _checked_pattern(pattern, letters, counts):
    if not isinstance(pattern, str):
        raise ValueError(f"pattern = {pattern!r} must be a string of unit letters")
    for letter, count in zip(letters, counts):
        if pattern.count(letter) != count:
            raise ValueError(f"pattern {pattern} must hold {count} unit(s) of {letter}")
    if len(pattern) != sum(counts):
        raise ValueError(f"pattern {pattern} holds letters other than {letters}")
    return pattern


def _local_nets(local_straps, names):
    if local_straps is True:
        return list(names)
    if local_straps is False:
        return []
    if isinstance(local_straps, str) or any(net not in names for net in local_straps):
        raise ValueError(f"local_straps = {local_straps!r} must be True, False or a list of the nets {names}")
    return list(local_straps)


def current_mirror(design, grid, mn, polarity, finger_width_um, length_um, reference_units=2, output_units=2,
                   dummies=1, reference_net="REF", output_net="OUT", gate_net="G", source_net="S", name="XMIRROR",
                   pattern=None, local_straps=False):
    """Place a mirror row whose reference and output units interleave on one diffusion.

    output_net is one net, or a list of nets with output_units a count for
    each or one count for all. pattern, when given, replaces the mirrored
    order with its own letters. local_straps, True or a list of nets, runs
    those straps only over their own units, which keeps a switching drain off
    the row-long straps beside it.
    """
    if isinstance(output_net, str):
        outputs = [output_net]
        counts = _unit_counts(output_units)
        if len(counts) != 1:
            raise ValueError(f"output_units = {output_units!r} must be one count for the one output {output_net}")
    else:
        outputs = list(output_net)
        counts = [output_units] * len(outputs) if isinstance(output_units, int) else _unit_counts(output_units)
        if len(counts) != len(outputs):
            raise ValueError(f"output_units = {output_units!r} must give one count for each of {outputs}")
    names = [reference_net] + outputs
    if len(set(names)) != len(names):
        raise ValueError(f"reference and output nets {names} must differ")
    if pattern is None:
        pattern = mirror_pattern(reference_units, counts if len(outputs) > 1 else counts[0])
    else:
        pattern = _checked_pattern(pattern, "A" + OUTPUT_LETTERS[:len(outputs)], [reference_units] + counts)
    drains = dict(zip("A" + OUTPUT_LETTERS, names))
    nets = [source_net]
    for letter in pattern:
        nets += [drains[letter], source_net]
    template = {"n": sky130.nmos_lvt, "p": sky130.pmos_lvt}[polarity]
    instance = template.generate(name=name, params={
        "finger_width_um": finger_width_um, "length_um": length_um, "nets": nets,
        "gates": [gate_net] * (len(nets) - 1), "source": source_net, "dummies": dummies,
        "local_nets": _local_nets(local_straps, names)})
    if design is not None:
        design.place(instance, grid, mn)
    legend = ", ".join(f"{letter} = {net}" for letter, net in zip("A" + OUTPUT_LETTERS, names))
    print(f"current_mirror {name}: {polarity}MOS W {finger_width_um} um x {2 * len(pattern)} fingers, L {length_um} um, "
          f"pattern {pattern} ({legend}), {dummies} dummy finger(s) at each end")
    return instance
