STATES = 127
POSITIONS = 8 * STATES
GATED_PHASE = 0b00001111
GATED_COUNT = 0b00000000


def counter_states():
    """count7..count1 as a 7-bit int for each step of the shift register from 0000000."""
    state = [0] * 7
    words = []
    for _ in range(STATES):
        words.append(sum(bit << (6 - k) for k, bit in enumerate(reversed(state))))
        state = [state[5] ^ state[6]] + [1 - bit for bit in state[:6]]
    return words


COUNTER = counter_states()

# phase k is high while tdc_k is in the first half of its own cycle; tdc_k lags tdc0 by k eighths
PHASE_WORDS = [sum(1 << k for k in range(8) if (eighth - k) % 8 < 4) for eighth in range(8)]


def words(position):
    """Phase and count words (bit k = phase k, count k) that the flops and counter show at a ring position in eighths."""
    half_cycles, rest = divmod(int(position) % POSITIONS, 4)
    eighth = rest if half_cycles % 2 else rest + 4
    step, level = divmod(half_cycles % (2 * STATES), 2)
    return PHASE_WORDS[eighth], (COUNTER[step] << 1) | level
