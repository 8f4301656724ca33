import shutil

import pytest

from rxlane import sources


def copy_tree(folder):
    """The sources the digest covers, copied under folder."""
    for name in sources.files(sources.ROOT):
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(sources.ROOT / name, target)
    return folder


@pytest.fixture
def tree(tmp_path):
    return copy_tree(tmp_path / "tree")


def test_files_cover_every_kind_of_source():
    names = sources.files()
    for name in ("xschem/ring.sch", "xschem/ring_stage.sym", "spice/lane.sp", "layout/ring.tcl",
                 "channel/channel.sp", "channel/rlgc.csv", "channel/gen_channel.py",
                 "rxlane/model/blocks.py", "rxlane/model/typical.py", "rxlane/ringsweep.py",
                 "rxlane/spice.py", "rxlane/wave.py", "rxlane/latency.py"):
        assert name in names
    assert names == sorted(names)
    assert not any(name.startswith("build/") for name in names)


def test_imports_inside_functions_are_not_followed():
    names = sources.files()
    assert "rxlane/training.py" not in names
    assert "rxlane/logicsim.py" not in names


def test_a_new_module_level_import_is_followed(tree):
    shutil.copyfile(sources.ROOT / "rxlane" / "drivers.py", tree / "rxlane" / "drivers.py")
    before = sources.digest(tree)
    assert "rxlane/drivers.py" not in sources.files(tree)
    with open(tree / "rxlane" / "model" / "blocks.py", "a") as handle:
        handle.write("\nfrom rxlane import drivers  # noqa: E402,F401\n")
    assert "rxlane/drivers.py" in sources.files(tree)
    assert sources.digest(tree) != before


def test_digest_does_not_depend_on_the_folder(tmp_path):
    first = copy_tree(tmp_path / "first")
    second = copy_tree(tmp_path / "elsewhere" / "second")
    assert sources.digest(first) == sources.digest(second)
    assert sources.record(first)["files"] == sources.record(second)["files"]


def test_generated_netlists_are_left_out(tree):
    before = sources.digest(tree)
    (tree / "build" / "netlist").mkdir(parents=True)
    (tree / "build" / "netlist" / "ring.spice").write_text(f".include {tree}/xschem\n")
    assert sources.digest(tree) == before


def test_unchanged_tree_passes(tree):
    sources.check({"sources": sources.record(tree)}, tree)


@pytest.mark.parametrize("name", ["xschem/ring.sch", "spice/lane.sp", "layout/ring.tcl",
                                  "channel/rlgc.csv", "rxlane/ringsweep.py"])
def test_one_changed_source_fails(tree, name):
    params = {"sources": sources.record(tree)}
    path = tree / name
    path.write_bytes(path.read_bytes().replace(b"1", b"2", 1) + b"\n")
    with pytest.raises(sources.StaleSources, match=f"{name} differ"):
        sources.check(params, tree)


def test_added_or_removed_cell_fails(tree):
    params = {"sources": sources.record(tree)}
    shutil.copyfile(tree / "xschem" / "latch.sch", tree / "xschem" / "latch2.sch")
    with pytest.raises(sources.StaleSources, match="xschem/latch2.sch differ"):
        sources.check(params, tree)
    (tree / "xschem" / "latch2.sch").unlink()
    sources.check(params, tree)
    (tree / "xschem" / "latch.sym").unlink()
    with pytest.raises(sources.StaleSources, match="xschem/latch.sym differ"):
        sources.check(params, tree)


def test_a_moved_file_changes_the_digest(tree):
    before = sources.digest(tree)
    (tree / "xschem" / "latch.sch").rename(tree / "xschem" / "latch_moved.sch")
    assert sources.digest(tree) != before


@pytest.mark.parametrize("params", [{}, {"sources": {}}, {"sources": None},
                                    {"sources": {"files": {}}}, [], None])
def test_a_set_without_digest_fails(tree, params):
    with pytest.raises(sources.StaleSources, match="records no source digest"):
        sources.check(params, tree)


def test_a_garbled_digest_fails(tree):
    record = sources.record(tree)
    for value in ("", "zz", record["digest"][:-1], record["digest"].upper(), 42, None):
        with pytest.raises(sources.StaleSources, match="garbled source digest"):
            sources.check({"sources": {**record, "digest": value}}, tree)
    flipped = record["digest"][:-1] + ("0" if record["digest"][-1] != "0" else "1")
    with pytest.raises(sources.StaleSources, match="other sources than the tree's"):
        sources.check({"sources": {**record, "digest": flipped}}, tree)


def test_the_digest_is_checked_not_the_file_list(tree):
    record = sources.record(tree)
    edited = {**record, "files": {**record["files"], "xschem/ring.sch": "0" * 64}}
    sources.check({"sources": edited}, tree)
