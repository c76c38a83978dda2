STEPS = (32, 12, 4, 1)

# DREG0..DREG3 of one cycle for q comparators above their thresholds
CYCLE_REGISTERS = {
    0: (0, 0, 1, 1),
    1: (0, 0, 1, 0),
    2: (0, 1, 0, 0),
    3: (1, 1, 0, 0),
}


def ideal_registers(x):
    residue = x - 64
    registers = []
    for step in STEPS:
        high = residue > step
        above = residue > 0
        low = residue < -step
        registers += [int(high), int(above), int(not above), int(low)]
        residue -= (high + above + (not low) - 1.5) * step
    return registers


def registers_for_levels(levels):
    registers = []
    for level in levels:
        registers += CYCLE_REGISTERS[level]
    return registers


def bits(text):
    return [int(character) for character in text if character in "01"]
