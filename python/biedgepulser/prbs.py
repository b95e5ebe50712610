"""PRBS9 reference sequence"""

SEED = (0, 0, 0, 0, 0, 0, 0, 0, 1)
PERIOD = 511


def prbs9(count, seed=SEED):
    """The first count bits of the register's output Q9, for x^9 + x^5 + 1.

    seed holds Q1 to Q9. Each clock sends Q9, shifts Q1 to Q8 up by one and
    takes Q9 xor Q5 into Q1.
    """
    state = [int(bit) for bit in seed]
    if len(state) != 9 or any(bit not in (0, 1) for bit in state):
        raise ValueError(f"a PRBS9 seed is nine bits, got {seed}")
    if not any(state):
        raise ValueError("an all-zero seed locks the register")
    if count < 0:
        raise ValueError(f"count of {count}")
    bits = []
    for _ in range(count):
        bits.append(state[8])
        state = [state[8] ^ state[4]] + state[:8]
    return bits
