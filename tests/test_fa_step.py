# ==============================================================================
# test_fa_step.py   tests of the step-response analysis
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

TOOLS = Path(__file__).resolve().parent.parent / "tools"
sys.path.insert(0, str(TOOLS))

import fa_step  # noqa: E402

OFFSET = 0.004


def held(integral):
    """Samples of the step bench for a window whose g integrates to integral(delay)."""
    samples = np.full(fa_step.windows(), OFFSET)
    samples[fa_step.FULL_WINDOW] += fa_step.STEP * integral(0.0)
    for number, delay in fa_step.schedule():
        samples[number] += fa_step.STEP * integral(delay)
    return samples


def ramp(delay):
    # g flat over the 175 ns of slots 1 to 14, with a kick of 1 % at edge 7
    start, stop = 12.5e-9 + 6.25e-9, 187.5e-9 + 6.25e-9
    value = max(0.0, min(1.0, (stop - delay) / (stop - start)))
    return value + (0.01 if delay < 7 * 12.5e-9 + 6.25e-9 else 0.0)


def test_known_answer_with_an_edge_kick():
    full, rows = fa_step.analyse(held(ramp))
    assert full == pytest.approx(ramp(0.0))
    assert len(rows) == 15 * 7
    by_place = {(edge, round(offset, 2)): value for edge, offset, value in rows}
    assert by_place[(7, -0.25)] - by_place[(7, 0.25)] == pytest.approx(0.01 + 0.5e-9 / 175e-9, rel=1e-6)
    assert by_place[(3, -0.25)] - by_place[(3, 0.25)] == pytest.approx(0.5e-9 / 175e-9, rel=1e-6)
    assert sorted({edge for edge, _, _ in rows}) == list(range(1, 16))


def test_offset_is_taken_out_with_either_sign():
    for offset in (-0.03, 0.03):
        samples = held(ramp) - OFFSET + offset
        full, _ = fa_step.analyse(samples)
        assert full == pytest.approx(ramp(0.0))


def test_wrong_sample_count_fails():
    with pytest.raises(fa_step.StepError):
        fa_step.analyse(held(ramp)[:-1])


def test_no_output_fails():
    with pytest.raises(fa_step.StepError):
        fa_step.analyse(np.full(fa_step.windows(), OFFSET))


def test_stimulus_steps_once_a_window_and_returns_in_reset():
    text = fa_step.render()
    pairs = text.split("pwl(")[1].split(")")[0].split()
    times = [float(word.rstrip("n")) * 1e-9 for word in pairs[0::2]]
    values = [float(word) for word in pairs[1::2]]
    assert times == sorted(times)
    rises = [time for time, value, before in zip(times[1:], values[1:], values[:-1]) if value > before]
    assert len(rises) == 1 + len(fa_step.schedule())
    for number, delay in fa_step.schedule():
        assert any(abs(rise - fa_step.window_start(number) - delay - fa_step.RISE) < 2e-12 for rise in rises)
    assert text.count(".meas tran") == fa_step.windows()


def test_log_without_a_sample_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("".join(f"w{number:03d} = {OFFSET}\n" for number in range(fa_step.windows() - 1)))
    completed = subprocess.run([sys.executable, str(TOOLS / "fa_step.py"), "analyse", str(log)],
                               capture_output=True, text=True)
    assert completed.returncode != 0
    assert "no measure" in completed.stderr


def test_committed_stimulus_is_the_scripts():
    assert fa_step.STIMULUS_PATH.read_text() == fa_step.render()
