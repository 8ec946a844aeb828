import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import make_sequences  # noqa: E402
from pattern_check import accesses  # noqa: E402
from waves import read_sequence  # noqa: E402


def test_committed_cases_match_the_generator(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "scripts" / "make_sequences.py"), "--out", str(tmp_path)],
                   check=True, capture_output=True)
    for name in make_sequences.SEQUENCES:
        assert (tmp_path / f"{name}.seq").read_text() == (ROOT / "tests" / "cases" / f"{name}.seq").read_text()


def test_every_read_row_was_written_first():
    # the sleep, wake and supply benches preset the cells
    for name in set(make_sequences.SEQUENCES) - {"sleep", "wake", "supply"}:
        written = set()
        for en, we, _, row, _ in read_sequence(ROOT / "tests" / "cases" / f"{name}.seq"):
            if en and we:
                written.add(row)
            elif en:
                assert row in written, f"{name}: row {row} read before any write"


def test_pattern_is_a_checkerboard_and_its_inverse():
    cycles = make_sequences.pattern()
    assert cycles[0] == make_sequences.WAKE
    first, second = cycles[1:33], cycles[33:65]
    for inverse, phase in ((0, first), (0xFFFF, second)):
        for row in range(16):
            en, we, _, address, data = phase[row]
            assert (en, we, address) == (1, 1, row)
            assert data == (0xAAAA if row % 2 == 0 else 0x5555) ^ inverse
        assert [cycle[3] for cycle in phase[16:]] == list(range(16))
        assert all(cycle[:2] == (1, 0) for cycle in phase[16:])


def test_hazard_pairs_come_on_consecutive_cycles():
    cycles = make_sequences.pattern()
    assert len(cycles) == 65
    pairs = list(zip(cycles, cycles[1:]))
    for first, second in make_sequences.HAZARD_PAIRS:
        changes = [(a, b) for a, b in pairs if a[0] and b[0] and (a[3], b[3]) == (first, second)]
        assert changes, (first, second)
        assert all(a[4] ^ b[4] == 0xFFFF for a, b in changes if a[1] and b[1]), (first, second)
    kinds = [(a[1], b[1]) for a, b in pairs if a[0] and b[0]]
    assert {(1, 1), (1, 0), (0, 1), (0, 0)} <= set(kinds)


def test_access_reads_toggle_every_bit():
    cycles = make_sequences.access()
    memory = {}
    previous = None
    for en, we, _, row, data in cycles:
        if not en:
            continue
        if we:
            memory[row] = data
        else:
            if previous is not None:
                assert memory[row] ^ previous == 0xFFFF
            previous = memory[row]


def test_every_requested_access_is_taken():
    for name, build in make_sequences.SEQUENCES.items():
        cycles = build()
        requested = [line for line, cycle in enumerate(cycles) if cycle[0]]
        assert requested and all(accesses(cycles)[line] for line in requested), name


def test_sleep_and_wake_start_asleep():
    for build in (make_sequences.sleep, make_sequences.wake):
        assert build()[0] == make_sequences.SLEEP


def test_wake_reads_at_the_first_edge_allowed():
    cycles = make_sequences.wake()
    # sleep_req falls just after edge 0, ready rises at edge 1, the read goes at edge 2
    assert cycles[:2] == [make_sequences.SLEEP, make_sequences.WAKE]
    assert cycles[2][:3] == (1, 0, 0)


def test_sleep_reads_every_row_after_one_wake():
    cycles = make_sequences.sleep()
    kinds = accesses(cycles)
    wake = make_sequences.SLEEP_CYCLES
    assert cycles[:wake] == [make_sequences.SLEEP] * wake and cycles[wake] == make_sequences.WAKE
    assert kinds[wake + 1:] == ["read"] * 16
    # rows in order, so every read flips every bit of Q
    assert [cycle[3] for cycle in cycles[wake + 1:]] == list(range(16))


def test_supply_alternates_reads_and_writes_that_flip_the_preset():
    cycles = make_sequences.supply()
    assert cycles[0] == make_sequences.WAKE
    accesses = cycles[1:]
    assert [cycle[1] for cycle in accesses] == [0, 1, 0, 1]
    for read, write in zip(accesses[::2], accesses[1::2]):
        assert read[3] == write[3]
        assert write[4] == make_sequences.checkerboard(write[3]) ^ 0xFFFF
    assert accesses[0][3] != accesses[2][3]
