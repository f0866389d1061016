"""The output folders of gmid and size qbpf: checked before the runs, made before the writes."""
import pytest

from dowlq import atomic


def test_a_folder_that_exists_or_can_be_made_passes(tmp_path):
    atomic.check_folder(tmp_path)
    atomic.check_folder(tmp_path / "new" / "deeper")
    assert not (tmp_path / "new").exists()
    atomic.make_folder(tmp_path / "new" / "deeper")
    atomic.make_folder(tmp_path / "new" / "deeper")
    assert (tmp_path / "new" / "deeper").is_dir()


@pytest.mark.parametrize("under", [(), ("x",), ("x", "y")])
def test_a_folder_on_a_file_is_refused(tmp_path, under):
    path = tmp_path / "file"
    path.write_text("")
    folder = path.joinpath(*under)
    with pytest.raises(atomic.WriteError, match=f"{path} is not a directory"):
        atomic.check_folder(folder)
    with pytest.raises(atomic.WriteError):
        atomic.make_folder(folder)
    assert path.read_text() == ""
