import setup_sweep


def test_latest_update_is_the_shortest_clean_time():
    results = [("ss_cold", 3500, (0, 0)), ("ss_cold", 1500, (0, 0)), ("ss_cold", 1000, (2, 0)),
               ("ss_cold", 500, (0, 0)), ("ff_hot", 3500, (0, 0)), ("ff_hot", 1500, (0, 1))]
    assert setup_sweep.latest_update(results, "ss_cold") == 1500
    assert setup_sweep.latest_update(results, "ff_hot") == 3500


def test_latest_update_does_not_depend_on_order():
    results = [("ss_cold", 500, (0, 0)), ("ss_cold", 1000, (1, 0)), ("ss_cold", 3500, (0, 0)),
               ("ss_cold", 1500, (0, 0))]
    assert setup_sweep.latest_update(results, "ss_cold") == 1500
    assert setup_sweep.latest_update(list(reversed(results)), "ss_cold") == 1500


def test_a_failed_run_ends_the_clean_range():
    results = [("ff_hot", 3500, (0, 0)), ("ff_hot", 2500, None), ("ff_hot", 1500, (0, 0))]
    assert setup_sweep.latest_update(results, "ff_hot") == 3500


def test_no_clean_run_gives_none():
    results = [("ff_hot", 3500, (1, 0))]
    assert setup_sweep.latest_update(results, "ff_hot") is None
