# DEM selection models

import random

ELEMENTS = 8
STAGES = 3


class CountError(ValueError):
    pass


def check_count(count, cycle):
    if isinstance(count, bool) or not isinstance(count, int):
        raise CountError(f"cycle {cycle}: count {count!r} is not a whole number")
    if not 0 <= count <= ELEMENTS:
        raise CountError(f"cycle {cycle}: count {count} is outside 0 to {ELEMENTS}")
    return count


def checked(counts):
    return [check_count(count, cycle) for cycle, count in enumerate(counts, start=1)]


def run_from(start, count):
    return sorted((start + k) % ELEMENTS for k in range(count))


def bit_reverse(value, bits=STAGES):
    result = 0
    for _ in range(bits):
        result = (result << 1) | (value & 1)
        value >>= 1
    return result


class Selector:
    """One model's state, giving one clock's selection at a time."""

    def __init__(self):
        self.cycle = 0

    def select(self, count):
        self.cycle += 1
        return self.choose(check_count(count, self.cycle))

    def choose(self, count):
        raise NotImplementedError


class DerSelector(Selector):
    def __init__(self, seed):
        super().__init__()
        self.generator = random.Random(seed)

    def choose(self, count):
        return sorted(self.generator.sample(range(ELEMENTS), count))


class ClaSelector(Selector):
    def choose(self, count):
        clock = self.cycle - 1
        return sorted(cla_position(position, clock) for position in range(count))


class IlaSelector(Selector):
    def __init__(self, step):
        super().__init__()
        self.step = step
        self.pointers = [0] * (ELEMENTS + 1)

    def choose(self, count):
        selection = run_from(self.pointers[count], count)
        self.pointers[count] = (self.pointers[count] + self.step(count)) % ELEMENTS
        return selection


class DwaSelector(Selector):
    def __init__(self):
        super().__init__()
        self.pointer = 0

    def choose(self, count):
        selection = run_from(self.pointer, count)
        self.pointer = (self.pointer + count) % ELEMENTS
        return selection


def rotation_step(count):
    return 1


def addition_step(count):
    return count


def selections(selector, counts):
    return [selector.select(count) for count in checked(counts)]


def der(counts, seed):
    """Dynamic element randomization, section 3.1 of the paper.

    Each clock a seeded generator draws the count's elements at random from all eight.
    """
    return selections(DerSelector(seed), counts)


def cla_position(element, clock):
    """Position of an element after the swap network of Figure 4 at a clock, section 3.2.

    The first stage swaps the upper and lower four every clock, the second swaps pairs
    within each half every second clock and the third swaps neighbours every fourth clock.
    """
    return element ^ bit_reverse(clock % ELEMENTS)


def cla(counts):
    """Clocked level averaging, section 3.2 of the paper.

    A count of x takes the elements at positions 0 to x - 1, as Table 1 does.
    """
    return selections(ClaSelector(), counts)


def ila(counts, step):
    return selections(IlaSelector(step), counts)


def ila_rotation(counts):
    """Individual level averaging by rotation, section 3.3 of the paper.

    Each input level keeps its own start, which moves on by one element each time the level occurs.
    """
    return ila(counts, rotation_step)


def ila_addition(counts):
    """Individual level averaging by addition, section 3.3 of the paper.

    Each input level keeps its own start, which moves on past the elements the level just used.
    """
    return ila(counts, addition_step)


def dwa(counts):
    """Data weighted averaging, section 3.4 of the paper.

    One pointer for all levels: each selection starts at the element after the last one used.
    """
    return selections(DwaSelector(), counts)
