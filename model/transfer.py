from model.search import GROUP_UNITS, OFF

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
