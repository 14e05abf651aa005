import numpy as np

import stimulus


def test_committed_stimuli_match_their_generator(tmp_path):
    for name, (differential, cm_seed, release_ns) in stimulus.records().items():
        stimulus.write(name, differential, cm_seed, release_ns, folder=tmp_path)
        for suffix in ("inc", "csv"):
            committed = (stimulus.STIMULI / f"{name}.{suffix}").read_text()
            assert (tmp_path / f"{name}.{suffix}").read_text() == committed, f"{name}.{suffix} is stale"


def test_held_sample_changes_before_its_edge():
    values, common = stimulus.held_levels(np.array([0.1, -0.1]), 1)
    assert len(values) == len(common) == 2 + stimulus.LEAD_SAMPLES
    assert np.all(np.abs(common - stimulus.CM_NOMINAL_V) <= stimulus.CM_STEP_V)
    assert stimulus.edge_time(0) - stimulus.edge_time(-1) == stimulus.PERIOD_NS


def test_lead_in_holds_the_nominal_common_mode():
    _, common = stimulus.held_levels(np.zeros(8), 3)
    assert np.all(common[:stimulus.LEAD_SAMPLES] == stimulus.CM_NOMINAL_V)
    assert np.all(common[stimulus.LEAD_SAMPLES:] != stimulus.CM_NOMINAL_V)


def test_record_is_a_coherent_sine():
    differential = stimulus.records()["record"][0]
    spectrum = np.abs(np.fft.rfft(differential))
    assert np.argmax(spectrum) == 31
    assert np.max(np.abs(differential)) <= 0.95 * stimulus.FULL_SCALE_V / 2 + 1e-12
