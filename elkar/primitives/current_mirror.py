# Current mirror primitive

from elkar.tech import sky130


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


def mirror_pattern(reference_units, output_units):
    """Order of reference (A) and output (B) units along the row, mirrored about its centre.

    Each unit is two fingers around one drain contact. An odd unit count of
    either device puts one of its units in the middle.
    """
    if reference_units < 1 or output_units < 1:
        raise ValueError(f"a mirror needs at least one unit on each side, not {reference_units}:{output_units}")
    middle = ""
    if reference_units % 2:
        middle += "A"
    if output_units % 2:
        middle += "B"
    half = _spread(reference_units // 2, output_units // 2)
    return half + middle + half[::-1]


def current_mirror(design, grid, mn, polarity, finger_width_um, length_um, reference_units=2, output_units=2,
                   dummies=1, reference_net="REF", output_net="OUT", gate_net="G", source_net="S", name="XMIRROR"):
    """Place a mirror row whose reference and output units interleave on one diffusion."""
    pattern = mirror_pattern(reference_units, output_units)
    drains = {"A": reference_net, "B": output_net}
    nets = [source_net]
    for letter in pattern:
        nets += [drains[letter], source_net]
    template = {"n": sky130.nmos_lvt, "p": sky130.pmos_lvt}[polarity]
    instance = template.generate(name=name, params={
        "finger_width_um": finger_width_um, "length_um": length_um, "nets": nets,
        "gates": [gate_net] * (len(nets) - 1), "source": source_net, "dummies": dummies})
    design.place(instance, grid, mn)
    print(f"current_mirror {name}: {polarity}MOS W {finger_width_um} um x {2 * len(pattern)} fingers, L {length_um} um, "
          f"pattern {pattern} (A = {reference_net}, B = {output_net}), {dummies} dummy finger(s) at each end")
    return instance
