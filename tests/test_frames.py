# ----------------------------------------------------------------------------
# test_frames.py  known answers for the record draws
# ----------------------------------------------------------------------------

import json
import math

import numpy as np
import pytest

from model import equations, frames
from model.equations import ModelError
from scripts import records
from tests.test_model import good_parameters


# ----------------------------------------------------------------------------
# Synthesised noise
# ----------------------------------------------------------------------------

def test_white_series_has_its_band_variance():
    # 1 nV/rtHz up to 1 / (2 x 10 ns): 1e-18 x 5e7 V^2
    series = frames.shaped_noise(np.random.default_rng(1), lambda f: np.full_like(f, 1e-9), 1e-8, 2 ** 20)
    assert series.var() == pytest.approx(5e-11, rel=0.01)


def test_cds_reads_of_a_one_pole_series():
    # White noise through one pole of tau: each sample holds v^2 / (4 tau), a CDS pair twice that
    tau = 2e-6
    density = lambda f: 1e-8 / np.sqrt(1 + (2 * np.pi * f * tau) ** 2)
    found = []
    for seed in range(4):
        series = frames.shaped_noise(np.random.default_rng(seed), density, 2e-8, 2 ** 22)
        found.append(frames.cds_reads(series, 2e-8, 20e-6, 40e-6).var())
    assert np.mean(found) == pytest.approx(2 * 1e-16 / (4 * tau), rel=0.03)


def test_cds_reads_take_the_pairs_apart():
    series = np.arange(10.0)
    assert list(frames.cds_reads(series, 1.0, 2.0, 4.0)) == [2.0, 2.0]
    with pytest.raises(ModelError):
        frames.cds_reads(series, 1.0, 5.0, 4.0)


# ----------------------------------------------------------------------------
# Mismatch draws
# ----------------------------------------------------------------------------

def sample(shift):
    parameters = good_parameters()
    parameters["sample_f"] += shift * 1e-13
    parameters["follower_offset_v"] = [value + shift * 1e-3 for value in parameters["follower_offset_v"]]
    return parameters


def test_draws_have_the_samples_spread():
    samples = [sample(shift) for shift in (-1.0, 0.0, 2.0, 3.0)]
    generator = np.random.default_rng(3)
    draws = [frames.draw(samples, generator) for _ in range(4000)]
    sample_f = np.array([channel["sample_f"] for channel in draws])
    expected = np.array([entry["sample_f"] for entry in samples])
    assert sample_f.mean() == pytest.approx(expected.mean(), rel=1e-3)
    assert sample_f.std() == pytest.approx(expected.std(ddof=1), rel=0.05)
    # The offsets of one draw move together, as they did in the samples
    offsets = np.array([channel["follower_offset_v"] for channel in draws])
    assert np.corrcoef(offsets[:, 0], offsets[:, -1])[0, 1] == pytest.approx(1.0)
    # Conditions stay as they were
    assert all(channel["temperature_c"] == 27.0 for channel in draws[:10])


def test_draws_refuse_samples_at_other_conditions():
    other = sample(1.0) | {"temperature_c": 85.0}
    with pytest.raises(ModelError, match="temperature_c"):
        frames.draw([sample(0.0), other], np.random.default_rng(1))
    with pytest.raises(ModelError, match="two mismatch samples"):
        frames.draw([sample(0.0)], np.random.default_rng(1))


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def test_sample_folders_that_failed_are_kept_as_failures(tmp_path, monkeypatch):
    folder = tmp_path / "spec" / records.BENCH
    for index, text in ((1, None), (2, None), (3, '{"corner": "typ')):
        run = folder / f"{records.CORNER}_sample_{index}"
        run.mkdir(parents=True)
        (run / "model_parameters.json").write_text(json.dumps(sample(index)) if text is None else text)
    (folder / f"{records.CORNER}_sample_3" / "command.log").write_text("model_bench: ngspice run noise failed\n")
    monkeypatch.setattr(records, "SAMPLES", 3)
    monkeypatch.setattr(records.subprocess, "run", lambda *arguments, **keywords: None)
    _, samples, failures = records.block_samples(tmp_path, 1)
    assert len(samples) == 2
    assert failures == [("3", "model_bench: ngspice run noise failed")]


def test_noise_record_agrees_with_the_model():
    samples = [sample(shift) for shift in (0.0, 1.0, 2.0)]
    reads, analytic, failures = records.noise_record(samples, np.random.default_rng(records.RECORD_SEED))
    assert failures == []
    assert reads.size == records.FRAMES
    # 2,000 frames know their rms to about 3 %
    assert math.sqrt(np.mean(reads ** 2)) == pytest.approx(math.sqrt(np.mean(analytic ** 2)), rel=0.08)
