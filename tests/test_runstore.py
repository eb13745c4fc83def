import pytest

from sst_tx import parallel, runstore, spice

CELLS = """* divider cells
.subckt div a b
r1 a b 1k
r2 b 0 {rb}
.ends
.subckt spare a
r1 a 0 5k
.ends
"""

DECK = """* {title}
.include {cells}
v1 a 0 1
x1 a b div
.control
op
let vb = v(b)
print vb
wrdata out.txt v(b)
.endc
.end
"""


@pytest.fixture
def store(tmp_path, monkeypatch):
    monkeypatch.delenv("SST_TX_RUN_STORE", raising=False)
    kept = runstore.Store(tmp_path / "store")
    monkeypatch.setattr(spice, "STORE", kept)
    return kept


def cells(tmp_path, rb="1k", spare="5k", name="cells.spice", comment="* divider cells"):
    path = tmp_path / name
    path.write_text(CELLS.format(rb=rb).replace("5k", spare).replace("* divider cells", comment))
    return path


def key_of(deck, folder, init):
    return runstore.key(deck, "deck", folder, init, "/nonexistent-kit", "/bin/sh")


@pytest.fixture
def init(tmp_path):
    folder = tmp_path / "init"
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return folder


def test_key_ignores_comments_the_title_and_an_unused_cell(tmp_path, init):
    first = DECK.format(title="first", cells=cells(tmp_path))
    second = DECK.format(title="second", cells=cells(tmp_path, spare="7k", name="other.spice",
                                                       comment="* the cells of another bench"))
    assert key_of(first, tmp_path, init) == key_of(second, tmp_path, init)


def test_key_follows_a_used_cell_a_named_file_and_the_init(tmp_path, init):
    base = key_of(DECK.format(title="t", cells=cells(tmp_path)), tmp_path, init)
    changed = key_of(DECK.format(title="t", cells=cells(tmp_path, rb="2k", name="c2.spice")), tmp_path, init)
    assert changed != base
    data = tmp_path / "pulse.txt"
    data.write_text("0 0\n1n 1\n")
    named = DECK.format(title="t", cells=cells(tmp_path)).replace("v1 a 0 1", f"v1 a 0 pwl file={data}")
    with_data = key_of(named, tmp_path, init)
    data.write_text("0 0\n1n 2\n")
    assert key_of(named, tmp_path, init) != with_data
    (init / ".spiceinit").write_text("set num_threads=2\n")
    assert key_of(DECK.format(title="t", cells=cells(tmp_path)), tmp_path, init) != base


def test_key_takes_the_files_of_the_sourcepath_not_its_folder(tmp_path, init):
    roots = []
    for name in ("project", "copy"):
        root = tmp_path / name
        (root / "spice").mkdir(parents=True)
        (root / "spice" / "cells.spice").write_text(CELLS.format(rb="1k"))
        roots.append(root)
    folder = tmp_path / "run"
    folder.mkdir()
    deck = DECK.format(title="t", cells="spice/cells.spice")

    def with_root(root):
        (init / ".spiceinit").write_text(f"set num_threads=1\nsetcs sourcepath = ( $sourcepath '{root}' )\n")
        return key_of(deck, folder, init)
    assert with_root(roots[0]) == with_root(roots[1])
    # the copy's file is patched: the include found through the sourcepath parts the keys
    (roots[1] / "spice" / "cells.spice").write_text(CELLS.format(rb="2k"))
    assert with_root(roots[0]) != with_root(roots[1])
    with pytest.raises(runstore.Unkeyed):
        with_root(tmp_path / "nowhere")


def test_key_of_a_deck_with_a_missing_include_is_refused(tmp_path, init):
    with pytest.raises(runstore.Unkeyed):
        key_of(DECK.format(title="t", cells=tmp_path / "absent.spice"), tmp_path, init)
    with pytest.raises(runstore.Unkeyed):
        (tmp_path / "open.spice").write_text(".subckt div a b\nr1 a b 1k\n")
        key_of(DECK.format(title="t", cells=tmp_path / "open.spice"), tmp_path, init)


def test_key_of_a_deck_that_writes_outside_its_folder_is_refused(tmp_path, init):
    folder = tmp_path / "run"
    folder.mkdir()
    deck = DECK.format(title="t", cells=cells(tmp_path))
    assert key_of(deck.replace("out.txt", str(folder / "out.txt")), folder, init)
    for line in (f"wrdata {tmp_path}/out.txt v(b)", "wrdata ../out.txt v(b)", "echo row > ../rows.txt",
                 f"print vb >> {tmp_path}/rows.txt"):
        with pytest.raises(runstore.Unkeyed):
            key_of(deck.replace("wrdata out.txt v(b)", line), folder, init)


def test_second_run_reads_the_first_runs_files(tmp_path, store):
    deck = DECK.format(title="t", cells=cells(tmp_path, rb="3k"))
    made, reused, saved = spice.run_count(), spice.reused_count(), spice.reused_cpu()
    first = spice.run(deck, tmp_path / "one")
    second = spice.run(deck.replace("* t", "* another title"), tmp_path / "two")
    assert first == second == {"vb": pytest.approx(0.75)}
    assert (spice.run_count() - made, spice.reused_count() - reused) == (1, 1)
    assert (tmp_path / "two" / "out.txt").read_text() == (tmp_path / "one" / "out.txt").read_text()
    assert str(tmp_path / "one") in (tmp_path / "two" / "deck.reused").read_text()
    assert 0 < spice.reused_cpu() - saved < 5
    # another divider is simulated again
    third = spice.run(DECK.format(title="t", cells=cells(tmp_path, rb="1k", name="c3.spice")), tmp_path / "three")
    assert third == {"vb": pytest.approx(0.5)}
    assert spice.run_count() - made == 2


def test_failed_run_is_not_kept(tmp_path, store):
    deck = DECK.format(title="t", cells=cells(tmp_path)).replace("x1 a b div", "x1 a b nosuchcell")
    made = spice.run_count()
    for folder in ("one", "two"):
        with pytest.raises(spice.SimulationError):
            spice.run(deck, tmp_path / folder)
    assert spice.run_count() - made == 2


def test_store_turned_off_and_a_garbled_switch(tmp_path, store, monkeypatch):
    deck = DECK.format(title="t", cells=cells(tmp_path))
    monkeypatch.setenv("SST_TX_RUN_STORE", "0")
    made = spice.run_count()
    spice.run(deck, tmp_path / "one")
    spice.run(deck, tmp_path / "two")
    assert spice.run_count() - made == 2
    monkeypatch.setenv("SST_TX_RUN_STORE", "yes")
    with pytest.raises(ValueError):
        spice.run(deck, tmp_path / "three")


def run_in(folder, deck):
    return spice.run(deck, folder)


def test_two_workers_asking_at_once_make_one_run(tmp_path, store, monkeypatch):
    monkeypatch.setenv("SST_TX_WORKERS", "2")
    deck = DECK.format(title="t", cells=cells(tmp_path, rb="9k"))
    made, reused = spice.run_count(), spice.reused_count()
    results = parallel.run({name: (run_in, (tmp_path / name, deck), {}) for name in ("a", "b")})
    assert results["a"][0] == results["b"][0] == {"vb": pytest.approx(0.9)}
    assert (spice.run_count() - made, spice.reused_count() - reused) == (1, 1)


def test_entry_in_another_format_is_made_again(tmp_path, store):
    deck = DECK.format(title="t", cells=cells(tmp_path, rb="4k"))
    spice.run(deck, tmp_path / "one")
    for source in store.root.glob("*/.source"):
        source.write_text("a folder, no CPU\n")
    made = spice.run_count()
    assert spice.run(deck, tmp_path / "two") == {"vb": pytest.approx(0.8)}
    assert spice.run_count() - made == 1


def test_a_run_made_after_a_reused_one_drops_its_marker(tmp_path, store):
    deck = DECK.format(title="t", cells=cells(tmp_path, rb="6k"))
    spice.run(deck, tmp_path / "one")
    spice.run(deck, tmp_path / "two")
    assert (tmp_path / "two" / "deck.reused").exists()
    other = DECK.format(title="t", cells=cells(tmp_path, rb="7k", name="c7.spice"))
    assert spice.run(other, tmp_path / "two") == {"vb": pytest.approx(0.875)}
    assert not (tmp_path / "two" / "deck.reused").exists()
