import pytest

from navap.views import write_views


def test_all_views_land(tmp_path):
    write_views({tmp_path / "a.txt": lambda p: p.write_text("a"), tmp_path / "sub" / "b.txt": lambda p: p.write_text("b")})
    assert (tmp_path / "a.txt").read_text() == "a"
    assert (tmp_path / "sub" / "b.txt").read_text() == "b"
    assert oct((tmp_path / "a.txt").stat().st_mode & 0o777) != oct(0o600)


@pytest.mark.parametrize("failing", [0, 1])
def test_failed_view_leaves_nothing(tmp_path, failing):
    def broken(path):
        path.write_text("half")
        raise RuntimeError("writer failed")

    writers = [lambda p: p.write_text("good"), lambda p: p.write_text("good")]
    writers[failing] = broken
    targets = [tmp_path / "new" / "a.txt", tmp_path / "new" / "deeper" / "b.txt"]
    with pytest.raises(RuntimeError):
        write_views(dict(zip(targets, writers)))
    assert list(tmp_path.rglob("*")) == []


def test_failed_view_keeps_old_file(tmp_path):
    target = tmp_path / "a.txt"
    target.write_text("old")

    def broken(path):
        raise RuntimeError("writer failed")

    with pytest.raises(RuntimeError):
        write_views({target: broken})
    assert target.read_text() == "old"
    assert [p.name for p in tmp_path.iterdir()] == ["a.txt"]
