# Switch pair primitive

from elkar.tech import sky130


def switch_pair(design, grid, mn, finger_width_um, length_um, fingers=1, dummies=1, drains=("OUTP", "OUTN"),
                gates=("SWP", "SWN"), source_net="COM", polarity="n", name="XSWITCH"):
    """Place two matched switches on one diffusion, the first left of the shared source column and the second right.

    Each switch has `fingers` fingers. With an odd count the row ends on the
    drains, with an even count on the source. With no design the row is only
    generated, so that a generator can read its size first.
    """
    if fingers < 1:
        raise ValueError(f"fingers = {fingers} must be at least 1")
    nets = [source_net if (column - fingers) % 2 == 0 else drains[0 if column < fingers else 1]
            for column in range(2 * fingers + 1)]
    instance = {"n": sky130.nmos_lvt, "p": sky130.pmos_lvt}[polarity].generate(name=name, params={
        "finger_width_um": finger_width_um, "length_um": length_um, "nets": nets,
        "gates": [gates[0]] * fingers + [gates[1]] * fingers, "source": source_net, "dummies": dummies})
    if design is None:
        return instance
    design.place(instance, grid, mn)
    print(f"switch_pair {name}: columns {' '.join(nets)}, {fingers} finger(s) of W {finger_width_um} um per switch, "
          f"{dummies} dummy finger(s) at each end")
    return instance
