import types

from shodac import dnl


def corner_with(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    return types.SimpleNamespace(header=header)


def test_corner_keeps_the_tight_tolerance(tmp_path):
    corner = corner_with(tmp_path, "* run at tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n")
    assert not dnl.mismatch_sample(corner)
    assert ".option reltol=1e-4" in dnl.tolerance(corner)


def test_mismatch_sample_runs_at_the_default_tolerance(tmp_path):
    corner = corner_with(tmp_path, "* run at tt\n.param MC_MM_SWITCH = 1\n.option seed=3\n")
    assert dnl.mismatch_sample(corner)
    assert "reltol" not in dnl.tolerance(corner)


def test_missing_header_fails(tmp_path):
    corner = types.SimpleNamespace(header=tmp_path / "missing.spice")
    try:
        dnl.tolerance(corner)
    except FileNotFoundError:
        return
    raise AssertionError("a missing header was read")
