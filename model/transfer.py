import numpy as np

from model.search import G1, G2, G4, G8, G16, GROUP_UNITS, OFF

LSB_BITS = 5


def group_bit(group):
    return LSB_BITS + GROUP_UNITS[group].bit_length() - 1


# output current at a code: the idle current plus every element the code turns on
def code_current(code, group_map, idle, cell_currents, lsb_currents):
    total = idle
    for cell, group in enumerate(group_map):
        if group in GROUP_UNITS and group != OFF and (code >> group_bit(group)) & 1:
            total += cell_currents[cell]
    for bit in range(LSB_BITS):
        if (code >> bit) & 1:
            total += lsb_currents[bit]
    return total


def transfer_curve(codes, group_map, idle, cell_currents, lsb_currents):
    return [code_current(code, group_map, idle, cell_currents, lsb_currents) for code in codes]


# the registered outputs of code_map for one code, as bit masks
def code_map_outputs(group_map, code):
    data = enable = 0
    for cell, group in enumerate(group_map):
        if group in GROUP_UNITS and group != OFF:
            enable |= 1 << cell
            data |= ((code >> group_bit(group)) & 1) << cell
    return data, enable, code & ((1 << LSB_BITS) - 1)


CODE_BITS = 10
CODES = 1 << CODE_BITS

# The drawn common-centroid order before calibration: G16 from cells 0 to 15, G8 from 16 to 23, G4
# from 24 to 27, G2 from 28 and 29, G1 from cell 30, and the spares 31 to 35 off.
FIXED_MAP = [G16] * 16 + [G8] * 8 + [G4] * 4 + [G2] * 2 + [G1] + [OFF] * 5


# current of each code bit: the LSB bits, then each group's summed cells
def bit_weights(group_map, cell_currents, lsb_currents):
    weights = list(lsb_currents)
    for group in (G1, G2, G4, G8, G16):
        weights.append(sum(current for cell, current in enumerate(cell_currents) if group_map[cell] == group))
    return np.array(weights, dtype=float)


def code_bits(codes):
    codes = np.asarray(codes)
    return (codes[..., None] >> np.arange(CODE_BITS)) & 1


# output current of every code, above the idle current
def levels(group_map, cell_currents, lsb_currents):
    return code_bits(np.arange(CODES)) @ bit_weights(group_map, cell_currents, lsb_currents)
