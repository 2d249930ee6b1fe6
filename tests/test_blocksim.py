"""Block simulation waveform tests"""

from fileadder import blocksim, reference

CASES = reference.ROOT / "tests" / "cases"


def steps():
    return reference.read_operations(CASES / "rf4x4_cla4_operations.txt")[:6]


def test_dynamic_clock_precharges_through_writes_and_evaluates_reads():
    chosen = steps()
    points = blocksim.clock_points(chosen, "dynamic")
    high = [time for time, level in points if level > 0]
    print("CLK high edges at", high)
    for index, step in enumerate(chosen):
        inside = [time for time in high if index * blocksim.STEP <= time < (index + 1) * blocksim.STEP]
        assert bool(inside) == (not step.write)
        assert all(time >= index * blocksim.STEP + blocksim.STEP / 2 for time in inside)


def test_static_clock_is_held_high():
    assert blocksim.clock_points(steps(), "static") == [(0.0, blocksim.VDD)]


def test_write_wordline_opens_after_the_data_and_closes_before_the_next_step():
    chosen = steps()
    for word in range(reference.WORDS):
        points = blocksim.write_pulses(chosen, word)
        rising = [time for (time, level), (_, before) in zip(points[1:], points) if level > before]
        falling = [time for (time, level), (_, before) in zip(points[1:], points) if level < before]
        print(f"WWL[{word}] rises at {rising} and falls at {falling}")
        assert len(rising) == len(falling) == sum(step.WWL >> word & 1 for step in chosen)
        for up, down in zip(rising, falling):
            step = int(up // blocksim.STEP)
            assert up > step * blocksim.STEP + blocksim.EDGE
            assert down < (step + 1) * blocksim.STEP


def test_wordline_complements_mirror_their_wires():
    ports = blocksim.waveforms(steps())
    for word in range(reference.WORDS):
        for wire, complement in (("RWLA", "RWLAB"), ("RWLB", "RWLBB")):
            pairs = zip(ports[f"{wire}[{word}]"], ports[f"{complement}[{word}]"])
            assert all(abs(level + other - blocksim.VDD) < 1e-12 for level, other in pairs)
