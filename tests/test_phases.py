# Counter state q0..q9 that the self-correcting feedback needs 17 clocks to clear
ILLEGAL_START = (1, 1, 0, 1, 1, 0, 1, 0, 0, 1)


# COUNTER MODEL

def next_state(state):
    shifted = [1 - state[9]] + list(state[:-1])
    shifted[6] = state[5] & (state[1] | state[6])
    shifted[7] = state[6] | (state[0] & state[7])
    return tuple(shifted)


def legal_sequence():
    states = []
    state = (0,) * 10
    for _ in range(20):
        states.append(state)
        state = tuple([1 - state[9]] + list(state[:-1]))
    return states


# SELF-CORRECTION

def test_counter_model_recovers():
    legal = set(legal_sequence())
    assert ILLEGAL_START not in legal
    for index, state in enumerate(legal_sequence()):
        assert next_state(state) == legal_sequence()[(index + 1) % 20]
    worst = 0
    for code in range(1024):
        state = tuple((code >> bit) & 1 for bit in range(10))
        steps = 0
        while state not in legal:
            state = next_state(state)
            steps += 1
            assert steps <= 20, f"state {code:010b} does not recover within one cycle"
        worst = max(worst, steps)
    assert worst == 17


def test_forced_state_is_a_worst_case():
    legal = set(legal_sequence())
    state, steps = ILLEGAL_START, 0
    while state not in legal:
        state = next_state(state)
        steps += 1
    assert steps == 17


# The recovery bench takes a state as legal when neighbouring stages change at most once
def test_legal_states_change_once():
    states = [tuple((code >> bit) & 1 for bit in range(10)) for code in range(1024)]
    changing_once = {state for state in states if sum(a != b for a, b in zip(state, state[1:])) <= 1}
    assert changing_once == set(legal_sequence())
