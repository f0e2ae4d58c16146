import pytest

from alpine import kit, spice

GOOD = """* divider
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.control
op
print v(b)
.endc
.end
"""

BROKEN = """* divider with an unknown model
v1 a 0 1
r1 a b 1k
m1 b a 0 0 nokit_nmos l=1u w=1u
.control
op
print v(b)
.endc
.end
"""


def test_batch_runs_each_deck_in_its_folder(tmp_path):
    runs = [(f"div{index}", tmp_path / f"div{index}", GOOD) for index in range(3)]
    seen = []
    logs = spice.batch(runs, 2, report=lambda name, count, total: seen.append((count, total)))
    assert sorted(logs) == ["div0", "div1", "div2"]
    for name, folder, _ in runs:
        assert "v(b) = 7.500000e-01" in logs[name]
        assert "num_threads=1" in (folder / ".spiceinit").read_text()
    assert sorted(seen) == [(1, 3), (2, 3), (3, 3)]


def test_batch_names_the_failed_run(tmp_path):
    runs = [("good", tmp_path / "good", GOOD), ("broken", tmp_path / "broken", BROKEN)]
    with pytest.raises(spice.SpiceError) as error:
        spice.batch(runs, 2)
    assert "broken" in str(error.value)
    assert "good" not in str(error.value)


def test_batch_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("NGSPICE", str(tmp_path / "ngspice"))
    with pytest.raises(spice.SpiceError):
        spice.batch([("good", tmp_path / "good", GOOD)], 1)


def test_version_names_ngspice():
    assert spice.version().startswith("ngspice-")


def test_model_hash_follows_the_section():
    files = kit.model_files("tt")
    assert files[0] == kit.model_lib()
    assert any(path.name == "models_fet.spice" for path in files)
    assert any(path.name == "parameters_fet_tt.spice" for path in files)
    assert kit.model_hash("tt") != kit.model_hash("ss")
    with pytest.raises(kit.KitError, match="no section"):
        kit.model_files("nokit_corner")


# RAW FILE HEADERS
@pytest.mark.parametrize("padding", [100, (1 << 20) - 5, 3 << 20])
def test_raw_kind_past_a_long_header(tmp_path, padding):
    # the second case puts the marker across the reader's first chunk boundary
    path = tmp_path / "long.raw"
    path.write_bytes(b"Title: x\n" + b"v" * padding + b"\nBinary:\n\x00\x01Values:")
    assert spice._raw_kind(path) == b"Binary:"


def test_raw_kind_of_ascii_and_of_nothing(tmp_path):
    ascii_raw = tmp_path / "ascii.raw"
    ascii_raw.write_bytes(b"Title: x\nValues:\n 0\t1.0\nBinary:\n")
    assert spice._raw_kind(ascii_raw) == b"Values:"
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    assert spice._raw_kind(empty) == b""
    with pytest.raises(spice.SpiceError, match="not a binary raw file"):
        spice.raw_plots(ascii_raw)


def test_a_missing_vector_fails_the_run(tmp_path):
    deck = GOOD.replace("print v(b)", "print v(b) v(nowhere)")
    with pytest.raises(spice.SpiceError, match="vector nowhere is not available"):
        spice.run(deck, tmp_path, "missing")


# CACHED RUNS AT EACH POINT
def test_cached_points_run_once_and_refuse_a_stale_or_invalid_cache(tmp_path, monkeypatch):
    runs = []

    def batch(decks, jobs):
        runs.extend(name for name, _, _ in decks)
        return {name: "figure = 2.5\n" for name, _, _ in decks}

    monkeypatch.setattr(spice, "batch", batch)
    monkeypatch.setattr(spice, "version", lambda: "ngspice-45")
    monkeypatch.setattr(kit, "model_hash", lambda process: f"hash of {process}")
    points = [("tt", 27), ("ss", 85)]
    cache = tmp_path / "cache.json"

    def run(key=None, valid=lambda value: True):
        return spice.cached_points(cache, key or {"width": 2}, points, lambda process, temp: "deck",
                                   lambda log, where: float(log.split("=")[1]), 1, valid)

    assert run() == {("tt", "27"): 2.5, ("ss", "85"): 2.5}
    assert run() == {("tt", "27"): 2.5, ("ss", "85"): 2.5} and len(runs) == 2
    run({"width": 3})
    assert len(runs) == 4
    run({"width": 3}, valid=lambda value: value < 2)
    assert len(runs) == 6
    cache.write_text(cache.read_text()[:20])
    run({"width": 3})
    assert len(runs) == 8
