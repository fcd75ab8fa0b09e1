# ==============================================================================
# test_demux_cmos.py: CMOS demultiplexer bench, stimulus and figures
# ==============================================================================
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import demux_cmos_post as post  # noqa: E402
import demux_cmos_stim as stim  # noqa: E402

UI = 800e-12
WORD = 4 * UI
FIRST = 250e-12
DATA_DELAY = 30e-12
STEP = 2e-12
STOP = 28e-9
CLOCK_START = 8e-9          # first rising edge of the 312.5 MHz clock
OUTPUT_DELAY = 100e-12       # outputs change this long after that clock rises
VDD = 1.2
VCC = 2.5

# ==============================================================================
# Synthetic runs
# ==============================================================================


def square(time, rises, high, width, low=0.0, edge=20e-12):
    """Trapezoid pulses that cross the mid level at each rise and rise + width."""
    wave = np.full_like(time, low)
    for rise in rises:
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((time - rise - width) / edge + 0.5, 0, 1)
        wave += (high - low) * (up - down)
    return wave


def levels(time, starts, bits, high, low, edge=20e-12):
    """A wave that takes bits[n] from starts[n] on, with linear edges."""
    wave = np.full_like(time, high if bits[0] else low)
    for start, previous, bit in zip(starts[1:], bits[:-1], bits[1:]):
        if bit != previous:
            step = np.clip((time - start) / edge + 0.5, 0, 1)
            wave += (high - low) * step * (1 if bit else -1)
    return wave


def synthetic(first_cycle=6, data_delay=DATA_DELAY, output_delay=OUTPUT_DELAY,
              late_words=0, flips=(), swap=None, ivdd=1e-3, ivcc=2e-3, delays=None):
    """Columns of a run whose word j carries cycles first_cycle + 4 j + 0..3.

    late_words delays every output by whole words, flips lists
    (word, slot, lane) to invert, swap exchanges two output names and
    delays gives some outputs a clock-to-output delay of their own.
    """
    time = np.arange(0, STOP + STEP / 2, STEP)
    cycles = int((STOP - FIRST) // UI) + 1
    rises = FIRST + UI * np.arange(cycles)
    sent = stim.lane_bits(cycles).T
    run = {"time": time, "cin": square(time, rises, 0.25, UI / 2, low=-0.25)}
    for lane in range(post.LANES):
        run[f"din{lane}"] = levels(time, rises + data_delay, sent[:, lane], 0.25, -0.25)

    clock_rises = CLOCK_START + WORD * np.arange(int((STOP - CLOCK_START) // WORD) + 1)
    run["ck"] = square(time, clock_rises, VDD, WORD / 2)
    delays = delays or {}
    for lane in range(post.LANES):
        for slot in range(post.SLOTS):
            bits = []
            for word in range(len(clock_rises)):
                cycle = first_cycle + post.SLOTS * (word - late_words) + slot
                bit = int(sent[cycle % cycles, lane]) if cycle >= 0 else 0
                if (word - late_words, slot, lane) in flips:
                    bit ^= 1
                bits.append(bit)
            name = f"v(r{lane}_{slot})"
            changes = clock_rises + delays.get(name, output_delay)
            run[name] = levels(time, changes, bits, VDD, 0.0)
    if swap:
        first, second = swap
        run[first], run[second] = run[second], run[first]
    run["ivdd"] = np.full_like(time, ivdd)
    run["ivcc"] = np.full_like(time, ivcc)
    run["supply"] = np.full_like(time, VDD)
    run["vccsupply"] = np.full_like(time, VCC)
    return run


def write(path, run):
    names = post.COLUMNS
    table = np.column_stack([run[name] for name in names])
    np.savetxt(path, table, header=" ".join(names), comments="", fmt="%.9e")
    return path


def expected_latency(first_cycle, data_delay=DATA_DELAY):
    """Slot 0 of the first word checked waits longest."""
    reads = CLOCK_START + WORD * np.arange(1, 8) + WORD / 2
    starts = FIRST + UI * (first_cycle + 4 * np.arange(1, 8)) + data_delay
    return float(np.max(reads - starts))

# ==============================================================================
# Stimulus
# ==============================================================================


def test_lanes_carry_the_serial_pattern_in_order():
    bits = stim.lane_bits(20)
    serial = stim.prbs7(160, seed=stim.DATA_SEED)
    assert bits.shape == (9, 20)
    assert bits[:8].T.reshape(-1).tolist() == serial.tolist()
    assert bits[8].tolist() == stim.prbs7(20, seed=stim.ERROR_SEED).tolist()


def test_pwl_crossings_fall_at_the_bit_boundaries():
    points = stim.pwl_points(np.array([0, 1, 1, 0]), ui=UI, first=1e-9, edge=30e-12)
    ramp = 30e-12 / 0.6
    assert points[0] == (0.0, -1.0)
    assert points[1] == pytest.approx((1e-9 + UI - ramp / 2, -1.0))
    assert points[2] == pytest.approx((1e-9 + UI + ramp / 2, 1.0))
    assert points[3] == pytest.approx((1e-9 + 3 * UI - ramp / 2, 1.0))
    assert len(points) == 5


def test_deck_holds_the_generated_block():
    deck = (ROOT / "benches" / "demux_cmos.sp").read_text()
    assert stim.block() in deck


def test_replace_block_needs_markers():
    with pytest.raises(ValueError):
        stim.replace_block("* no markers\n", stim.block())

# ==============================================================================
# Waveforms
# ==============================================================================


def test_crossings_of_a_known_sine():
    time = np.linspace(0, 2e-9, 40001)
    wave = np.sin(2 * np.pi * 1e9 * time - 0.5)
    rising = post.crossings(time, wave, 0.0, True)
    falling = post.crossings(time, wave, 0.0, False)
    assert rising[0] == pytest.approx(0.5 / (2 * np.pi * 1e9), abs=0.05e-12)
    assert falling[0] == pytest.approx(rising[0] + 0.5e-9, abs=0.05e-12)
    assert np.allclose(post.crossings(time, -wave, 0.0, True), falling)


def test_sent_cycles_read_the_inputs():
    run = synthetic()
    sent, starts, delay = post.sent_cycles(run)
    cycles = len(sent)
    assert sent.tolist() == stim.lane_bits(cycles).T.tolist()
    assert delay == pytest.approx(DATA_DELAY, abs=0.5e-12)
    assert starts[3] == pytest.approx(FIRST + 3 * UI + DATA_DELAY, abs=0.5e-12)


def test_sent_cycles_follow_a_negative_data_delay():
    _, _, delay = post.sent_cycles(synthetic(data_delay=-40e-12))
    assert delay == pytest.approx(-40e-12, abs=0.5e-12)


def test_received_words_skip_the_first():
    words, reads = post.received_words(synthetic())
    assert reads[0] == pytest.approx(CLOCK_START + WORD + WORD / 2, abs=0.5e-12)
    assert words.shape[1:] == (4, 9)

# ==============================================================================
# Figures of one run
# ==============================================================================


def test_clean_run():
    result = post.check_run(synthetic(first_cycle=6))
    assert result["errors"] == 0
    assert result["first"] == 6 + 4
    assert result["bits"] % 36 == 0 and result["bits"] >= 36 * 5
    assert result["latency"] == pytest.approx(expected_latency(6), abs=1e-12)


@pytest.mark.parametrize("first_cycle", [5, 6, 7, 8])
def test_every_word_boundary_is_found(first_cycle):
    result = post.check_run(synthetic(first_cycle=first_cycle))
    assert result["errors"] == 0
    assert result["first"] % 4 == first_cycle % 4


def test_flipped_bits_are_counted():
    flips = ((2, 0, 3), (3, 3, 8), (4, 1, 0))
    result = post.check_run(synthetic(first_cycle=6, flips=flips))
    assert result["errors"] == 3


def test_swapped_slots_fail():
    result = post.check_run(synthetic(swap=("v(r0_1)", "v(r0_2)")))
    assert result["errors"] > 0


def test_swapped_error_lane_fails():
    result = post.check_run(synthetic(swap=("v(r8_0)", "v(r7_0)")))
    assert result["errors"] > 0


def test_a_word_late_adds_a_word_of_latency():
    early = post.check_run(synthetic(first_cycle=6))
    late = post.check_run(synthetic(first_cycle=6, late_words=1))
    assert late["errors"] == 0
    assert late["latency"] - early["latency"] == pytest.approx(WORD, abs=1e-12)


def test_later_data_shortens_latency():
    base = post.check_run(synthetic(first_cycle=6))
    later = post.check_run(synthetic(first_cycle=6, data_delay=DATA_DELAY + 50e-12))
    assert base["latency"] - later["latency"] == pytest.approx(50e-12, abs=1e-12)


def test_power_of_known_currents():
    result = post.check_run(synthetic(ivdd=2e-3, ivcc=0.5e-3))
    assert result["power_vdd"] == pytest.approx(2.4e-3, rel=1e-9)
    assert result["power_vcc"] == pytest.approx(1.25e-3, rel=1e-9)


def test_mean_power_of_a_ramp():
    run = synthetic()
    run["ivdd"] = run["time"] * 1e6
    vdd, _ = post.mean_power(run, 4e-9, 8e-9)
    assert vdd == pytest.approx(VDD * 6e-3, rel=1e-6)


def test_power_window_outside_the_record_fails():
    with pytest.raises(ValueError):
        post.mean_power(synthetic(), 1e-9, STOP + 1e-9)

# ==============================================================================
# Clock to output
# ==============================================================================


def test_known_clock_to_output_delay():
    result = post.check_run(synthetic())
    assert result["tco_min"] == pytest.approx(OUTPUT_DELAY, abs=0.5e-12)
    assert result["tco_max"] == pytest.approx(OUTPUT_DELAY, abs=0.5e-12)
    assert result["tco_margin"] == pytest.approx(WORD / 2 - OUTPUT_DELAY, abs=0.5e-12)


@pytest.mark.parametrize("name", ["v(r0_0)", "v(r8_3)"])
def test_one_late_output_sets_the_longest_delay(name):
    result = post.check_run(synthetic(delays={name: 400e-12}))
    assert result["tco_min"] == pytest.approx(OUTPUT_DELAY, abs=0.5e-12)
    assert result["tco_max"] == pytest.approx(400e-12, abs=0.5e-12)
    assert result["tco_margin"] == pytest.approx(WORD / 2 - 400e-12, abs=0.5e-12)


@pytest.mark.parametrize("name", ["v(r0_0)", "v(r8_3)"])
def test_one_early_output_sets_the_shortest_delay(name):
    result = post.check_run(synthetic(delays={name: 40e-12}))
    assert result["tco_min"] == pytest.approx(40e-12, abs=0.5e-12)
    assert result["tco_max"] == pytest.approx(OUTPUT_DELAY, abs=0.5e-12)


def test_output_that_never_changes_is_left_out():
    run = synthetic(delays={"v(r3_2)": 700e-12})
    run["v(r3_2)"] = np.full_like(run["time"], VDD)
    result = post.check_run(run)
    assert result["tco_max"] == pytest.approx(OUTPUT_DELAY, abs=0.5e-12)


def test_output_edge_at_the_falling_edge_has_no_margin():
    result = post.check_run(synthetic(delays={"v(r3_1)": WORD / 2}))
    assert result["tco_max"] == pytest.approx(WORD / 2, abs=0.5e-12)
    assert result["tco_margin"] == pytest.approx(0.0, abs=0.5e-12)


def test_output_edge_beyond_the_falling_edge_counts_in_its_cycle():
    result = post.check_run(synthetic(delays={"v(r3_1)": WORD / 2 + 300e-12}))
    assert result["tco_max"] == pytest.approx(WORD / 2 + 300e-12, abs=0.5e-12)
    assert result["tco_margin"] == pytest.approx(-300e-12, abs=0.5e-12)


def test_edges_before_the_first_clock_rise_are_left_out():
    run = synthetic()
    run["v(r2_2)"] = np.where(run["time"] < CLOCK_START - 1e-9, 0.0, run["v(r2_2)"])
    run["v(r2_2)"][run["time"] < CLOCK_START - 2e-9] = VDD
    result = post.check_run(run)
    assert result["tco_min"] == pytest.approx(OUTPUT_DELAY, abs=0.5e-12)
    assert result["tco_margin"] == pytest.approx(WORD / 2 - OUTPUT_DELAY, abs=0.5e-12)


def test_no_output_change_gives_no_delay():
    run = synthetic()
    for name in post.OUTPUTS:
        run[name] = np.zeros_like(run["time"])
    result = post.check_run(run)
    assert result["tco_min"] is None and result["tco_margin"] is None


# ==============================================================================
# Figures over runs
# ==============================================================================


def result(errors=0, bits=180, first=8, latency=5e-9, vdd=1e-3, vcc=2e-3,
           tco_min=0.3e-9, tco_max=0.5e-9, margin=1.1e-9):
    return {"errors": errors, "bits": bits, "first": first, "latency": latency,
            "power_vdd": vdd, "power_vcc": vcc,
            "tco_min": tco_min, "tco_max": tco_max, "tco_margin": margin}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_worst_in_both_orders(order):
    runs = [result(errors=0, latency=5.0e-9, vdd=1e-3, vcc=2e-3, first=8),
            result(errors=2, latency=5.4e-9, vdd=1.5e-3, vcc=2e-3, first=9)][::order]
    figures = post.summary(runs)
    assert figures["errors"] == 2
    assert figures["bits_checked"] == 360
    assert figures["latency_ns"] == pytest.approx(5.4)
    assert figures["power_mw"] == pytest.approx(3.5)
    assert figures["power_vdd_mw"] == pytest.approx(1.5)
    assert figures["divider_states"] == 2


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_clock_to_output_range_in_both_orders(order):
    runs = [result(tco_min=0.31e-9, tco_max=0.52e-9, margin=1.08e-9),
            result(tco_min=0.27e-9, tco_max=0.49e-9, margin=1.11e-9),
            result(tco_min=0.35e-9, tco_max=0.61e-9, margin=0.99e-9)][::order]
    figures = post.summary(runs)
    assert figures["tco_min_ns"] == pytest.approx(0.27)
    assert figures["tco_max_ns"] == pytest.approx(0.61)
    assert figures["tco_margin_ns"] == pytest.approx(0.99)


def test_summary_fails_on_a_run_without_output_changes():
    with pytest.raises(ValueError):
        post.summary([result(), result(tco_min=None, tco_max=None, margin=None)])


def test_summary_counts_divider_states():
    runs = [result(first=first) for first in (8, 12, 13, 14)]
    assert post.summary(runs)["divider_states"] == 3


def test_summary_of_no_runs_fails():
    with pytest.raises(ValueError):
        post.summary([])

# ==============================================================================
# Bad input
# ==============================================================================


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        post.read_run(tmp_path / "demux_cmos_0.txt")


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "run.txt", synthetic())
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(r3_2)", "v(r3_9)")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        post.read_run(path)


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path / "run.txt", synthetic())
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        post.read_run(path)


def test_short_row_fails(tmp_path):
    path = write(tmp_path / "run.txt", synthetic())
    lines = path.read_text().splitlines()
    lines[50] = " ".join(lines[50].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        post.read_run(path)


def test_round_trip_through_a_file(tmp_path):
    run = post.read_run(write(tmp_path / "run.txt", synthetic(first_cycle=7)))
    assert post.check_run(run)["errors"] == 0


def test_stopped_clock_fails():
    run = synthetic()
    run["ck"] = np.zeros_like(run["time"])
    with pytest.raises(ValueError):
        post.check_run(run)


def test_constant_input_lane_fails():
    run = synthetic()
    run["din4"] = np.full_like(run["time"], 0.25)
    with pytest.raises(ValueError):
        post.check_run(run)


def test_outputs_stuck_low_fail():
    run = synthetic()
    for name in post.OUTPUTS:
        run[name] = np.zeros_like(run["time"])
    result = post.check_run(run)
    assert result["errors"] > result["bits"] / 4


def test_main_reads_four_runs(tmp_path):
    for index, first in enumerate((5, 6, 7, 8)):
        write(tmp_path / f"demux_cmos_{index}.txt", synthetic(first_cycle=first))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "demux_cmos_post.py"),
                           str(tmp_path)], capture_output=True, text=True, check=True)
    lines = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert lines["errors"] == "0"
    assert lines["divider_states"] == "4"
    assert int(lines["bits_checked"]) >= 4 * 36 * 5
    assert float(lines["tco_min_ns"]) == pytest.approx(0.1, abs=0.001)
    assert float(lines["tco_max_ns"]) == pytest.approx(0.1, abs=0.001)
    assert float(lines["tco_margin_ns"]) == pytest.approx(1.5, abs=0.001)


def test_main_fails_on_a_run_with_stuck_outputs(tmp_path):
    for index, first in enumerate((5, 6, 7, 8)):
        run = synthetic(first_cycle=first)
        if index == 2:
            for name in post.OUTPUTS:
                run[name] = np.zeros_like(run["time"])
        write(tmp_path / f"demux_cmos_{index}.txt", run)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "demux_cmos_post.py"),
                           str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "tco_min_ns" not in done.stdout


def test_main_fails_on_a_garbled_clock_column(tmp_path):
    for index, first in enumerate((5, 6, 7, 8)):
        write(tmp_path / f"demux_cmos_{index}.txt", synthetic(first_cycle=first))
    path = tmp_path / "demux_cmos_1.txt"
    lines = path.read_text().splitlines()
    column = lines[0].split().index("ck")
    for number in range(1, len(lines), 2):
        fields = lines[number].split()
        fields[column] = "nan"
        lines[number] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "demux_cmos_post.py"),
                           str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0


def test_main_fails_when_two_runs_start_alike(tmp_path):
    for index, first in enumerate((5, 6, 7, 9)):
        write(tmp_path / f"demux_cmos_{index}.txt", synthetic(first_cycle=first))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "demux_cmos_post.py"),
                           str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "divider_states = 3" in done.stdout
    assert "3 states" in done.stderr


def test_main_fails_on_a_missing_run(tmp_path):
    for index in range(3):
        write(tmp_path / f"demux_cmos_{index}.txt", synthetic())
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "demux_cmos_post.py"),
                           str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
