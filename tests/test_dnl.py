import types

from shodac import dnl


def corner_with(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    return types.SimpleNamespace(header=header)


def test_corner_and_sample_both_run_at_the_tight_tolerance(tmp_path):
    corner = corner_with(tmp_path, "* run at tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n")
    sample = corner_with(tmp_path, "* run at tt\n.param MC_MM_SWITCH = 1\n.option seed=3\n")
    for run in (corner, sample):
        assert ".option reltol=1e-4" in dnl.tolerance(run)
