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


def test_crossed_adds_no_bench_of_its_include():
    # signoff refuses a bench named twice, which stopped every crossed run
    import tomllib
    crossed = tomllib.loads((corners.ROOT / "benches/crossed.toml").read_text())
    included = tomllib.loads((corners.ROOT / crossed["include"]).read_text())
    own = {b["name"] for b in crossed.get("bench", [])}
    assert not own & {b["name"] for b in included.get("bench", [])}
