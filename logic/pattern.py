# Flop pattern classes

def is_long(q):
    return any(q[k] == 1 and q[k + 1] == 0 for k in range(7))


def is_correct(q):
    return q[0] == 0 and q[1] == 0 and q[5] == 1 and q[6] == 1


def is_harmonic(q):
    return q[2] == 1 or q[4] == 0


def is_inside(early, late):
    return early == 0 and late == 1


def pack(bits):
    return sum((int(bit) & 1) << index for index, bit in enumerate(bits))
