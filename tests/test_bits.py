import numpy as np
import pytest

from model.bits import compare, decide, prbs, prbs7

PERIOD = prbs7(127)
UI = 62.5e-12


def brute_force_errors(received, rotation):
    return sum(bit != PERIOD[(index + rotation) % 127] for index, bit in enumerate(received))


def rotated(rotation, count):
    return [PERIOD[(index + rotation) % 127] for index in range(count)]


# PRBS7

def test_prbs7_first_bits():
    assert prbs7(14) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]


def test_prbs7_recurrence():
    sequence = prbs7(400)

    assert all(sequence[n] == sequence[n - 7] ^ sequence[n - 6] for n in range(7, 400))


def test_prbs7_period():
    sequence = prbs7(3 * 127)
    windows = {tuple(sequence[n:n + 7]) for n in range(127)}

    assert sequence[:127] == sequence[127:254] == sequence[254:]
    assert sum(sequence[:127]) == 64
    assert len(windows) == 127
    assert (0,) * 7 not in windows


def test_prbs7_seeds_are_rotations():
    for seed in (0x01, 0x40, 0x55):
        errors, _, _ = compare(prbs7(127, seed), PERIOD)
        assert errors == 0
    assert prbs7(127, 0x01) != PERIOD


@pytest.mark.parametrize("seed", [0, 0x80, -1])
def test_prbs7_bad_seed(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed)


# COMPARE

@pytest.mark.parametrize("rotation", [0, 1, 63, 126])
def test_compare_finds_rotation(rotation):
    assert compare(rotated(rotation, 300), PERIOD) == (0, 300, rotation)


def test_compare_short_run():
    assert compare(rotated(40, 20), PERIOD) == (0, 20, 40)


def test_compare_counts_every_error():
    received = rotated(17, 3 * 127)
    for index in (0, 130, 131, 380):
        received[index] ^= 1

    assert compare(received, PERIOD) == (4, 381, 17)


def test_compare_inverted_data():
    # an inverted m-sequence agrees with its best rotation in 63 of 127 bits
    received = [1 - bit for bit in rotated(9, 254)]
    errors, compared, _ = compare(received, PERIOD)

    assert (errors, compared) == (2 * 63, 254)


@pytest.mark.parametrize("first, second, winner", [
    ((10, 150), (90, 104), 10),
    ((10, 104), (90, 150), 90),
    ((90, 150), (10, 104), 90),
    ((90, 104), (10, 150), 10),
])
def test_compare_best_of_two_rotations(first, second, winner):
    # the run switches rotation part way, and the longer part must win
    (rotation_a, length_a), (rotation_b, length_b) = first, second
    received = rotated(rotation_a, length_a) + rotated(rotation_b, length_a + length_b)[length_a:]
    errors, compared, rotation = compare(received, PERIOD)

    assert rotation == winner
    assert compared == length_a + length_b
    assert errors == brute_force_errors(received, winner)
    assert errors == min(brute_force_errors(received, candidate) for candidate in range(127))


def test_compare_random_errors():
    generator = np.random.default_rng(7)
    received = rotated(55, 1000)
    flipped = generator.choice(1000, size=30, replace=False)
    for index in flipped:
        received[index] ^= 1

    assert compare(received, PERIOD) == (30, 1000, 55)


def test_compare_accepts_numpy_and_bool():
    received = np.array(rotated(3, 50), dtype=np.int8)

    assert compare(received, np.array(PERIOD)) == (0, 50, 3)
    assert compare([bool(bit) for bit in rotated(3, 50)], PERIOD) == (0, 50, 3)


@pytest.mark.parametrize("received, sent", [
    ([], PERIOD),
    ([0, 1], []),
    ([0, 1, 2], PERIOD),
    ([0, -1], PERIOD),
    ([0, 0.5], PERIOD),
    ([0, "1"], PERIOD),
    ([0, None], PERIOD),
    ([0, 1], [0, 1, 3]),
])
def test_compare_rejects(received, sent):
    with pytest.raises(ValueError):
        compare(received, sent)


# DECISIONS

def test_decide_threshold():
    time = np.array([0.0, 1.0, 2.0])
    volts = np.array([0.0, 0.7, 0.0])

    assert decide(time, volts, [0.25, 0.4, 0.75, 1.25, 1.75], 0.35) == [0, 0, 1, 1, 0]


# COMMAND LINE

@pytest.fixture
def decisions(write_wrdata):
    # latch output at 2 points a UI, holding PRBS7 from t = 0 with one bit flipped
    def make(flipped=()):
        sent = prbs7(300)
        for index in flipped:
            sent[index] ^= 1
        time = np.arange(2 * len(sent)) * UI / 2
        volts = 0.7 * np.repeat(sent, 2)
        return write_wrdata("q.txt", {"time": time, "v(xlane.q)": volts})
    return make


def test_cli_counts(run_cli, figures, decisions):
    result = run_cli("model.bits", decisions(), "v(xlane.q)", "--ui", UI,
                     "--first", UI / 4, "--threshold", 0.35)

    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"bits_compared": 300, "bit_errors": 0, "prbs_rotation": 0}


def test_cli_counts_errors(run_cli, figures, decisions):
    result = run_cli("model.bits", decisions(flipped=(20, 200)), "v(xlane.q)", "--ui", UI,
                     "--first", 10 * UI + UI / 4, "--last", 250 * UI, "--threshold", 0.35)

    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"bits_compared": 240, "bit_errors": 2, "prbs_rotation": 10}


@pytest.mark.parametrize("case", ["missing", "truncated", "garbled"])
def test_cli_rejects(run_cli, decisions, tmp_path, case):
    path = decisions()
    if case == "missing":
        path = tmp_path / "absent.txt"
    if case == "garbled":
        lines = path.read_text().splitlines()
        lines[100] = lines[100].replace("e", "E+", 1)
        path.write_text("\n".join(lines) + "\n")
    stop = ["--stop-time", 400 * UI] if case == "truncated" else []
    result = run_cli("model.bits", path, "v(xlane.q)", "--ui", UI, "--first", UI / 4,
                     "--threshold", 0.35, *stop)

    assert result.returncode != 0
    assert "error" in result.stderr


# PRBS OF EVERY ORDER

def recurrence(order, count, seed):
    # x[n] = x[n-a] xor x[n-b], with the seed's bit t-1 as x[-t]
    first, second = {7: (7, 6), 9: (9, 5), 15: (15, 14)}[order]
    history = [(seed >> (t - 1)) & 1 for t in range(order, 0, -1)]
    for _ in range(count):
        history.append(history[-first] ^ history[-second])
    return history[order:]


@pytest.mark.parametrize("order, period", [(7, 127), (9, 511), (15, 32767)])
def test_prbs_period(order, period):
    sequence = prbs(order, 2 * period)

    assert sequence[:period] == sequence[period:]
    assert sum(sequence[:period]) == (period + 1) // 2
    for divisor in (3, 7, 21, 73):
        if period % divisor == 0:
            shorter = period // divisor
            assert sequence[:shorter] != sequence[shorter:2 * shorter]


@pytest.mark.parametrize("order, seed, first_bits", [
    (7, 0x7F, [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]),
    (9, 0x1FF, [0, 0, 0, 0, 0, 1, 1, 1, 1, 0, 1, 1, 1, 1]),
    (15, 0x7FFF, [0] * 14 + [1, 0]),
    (9, 0x001, [0, 0, 0, 0, 1, 0, 0, 0, 1, 1, 0, 0, 0, 0]),
])
def test_prbs_first_bits(order, seed, first_bits):
    assert prbs(order, len(first_bits), seed) == first_bits


@pytest.mark.parametrize("order, seed", [(7, 0x15), (9, 0x1A5), (15, 0x2B3D)])
def test_prbs_follows_its_recurrence(order, seed):
    assert prbs(order, 600, seed) == recurrence(order, 600, seed)


@pytest.mark.parametrize("order, seed", [(8, 1), (9, 0), (9, 0x200), (15, 0x8000)])
def test_prbs_rejects_bad_order_or_seed(order, seed):
    with pytest.raises(ValueError):
        prbs(order, 10, seed)
