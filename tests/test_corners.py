import pytest

from korspec import corners


def test_locked_and_crossed():
    found = corners.names()
    assert found[:4] == ("typ", "slow", "fast", "cold")
    assert "fast_hot_high" in found


def test_missing_or_empty_file(tmp_path):
    with pytest.raises(corners.CornerError):
        corners.names(files=("none.toml",), root=tmp_path)
    (tmp_path / "empty.toml").write_text('kind = "models"\n')
    with pytest.raises(corners.CornerError):
        corners.names(files=("empty.toml",), root=tmp_path)
