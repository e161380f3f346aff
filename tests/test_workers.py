from pathlib import Path

import pytest

from tests.workers import FOLDERS, fixture_groups, folder_name, fresh_folder, jobs


# PROCESSES OF ONE TEST

def test_jobs_alone_take_the_whole_count():
    assert jobs({}) == 3
    assert jobs({"JOBS": "2"}) == 2


@pytest.mark.parametrize("count, workers, expected", [("3", "3", 1), ("8", "3", 2), ("6", "3", 2), ("2", "3", 1)])
def test_jobs_are_shared_among_the_workers_and_never_zero(count, workers, expected):
    assert jobs({"JOBS": count, "PYTEST_XDIST_WORKER_COUNT": workers}) == expected


@pytest.mark.parametrize("text", ["", "0", "-1", "two", "2.5", " 3"])
def test_garbled_jobs_fail(text):
    with pytest.raises(ValueError, match="JOBS"):
        jobs({"JOBS": text})


@pytest.mark.parametrize("text", ["", "0", "three"])
def test_garbled_worker_count_fails(text):
    with pytest.raises(ValueError, match="PYTEST_XDIST_WORKER_COUNT"):
        jobs({"JOBS": "3", "PYTEST_XDIST_WORKER_COUNT": text})


# FOLDER OF ONE TEST

def test_plain_names_keep_their_words():
    assert folder_name("test_ratio") == Path("test_ratio")
    assert folder_name("test_ratio[tt]") == Path("test_ratio", "tt")
    assert folder_name("test_shift[2m--2.0]") == Path("test_shift", "2m--2.0")
    assert folder_name("test_shift[-3m-3.0]") == Path("test_shift", "-3m-3.0")


@pytest.mark.parametrize("first, second", [("a/b", "a_b"), ("a b", "a_b"), ("..", "%2E%2E"), ("x]", "x%5D")])
def test_different_parameters_never_share_a_folder(first, second):
    one, other = folder_name(f"test_x[{first}]"), folder_name(f"test_x[{second}]")
    assert one != other
    assert len(one.parts) == len(other.parts) == 2
    assert ".." not in one.parts and ".." not in other.parts


def test_own_folder_is_empty_and_belongs_to_the_test(own_folder, request):
    assert own_folder == FOLDERS / "test_workers" / request.node.name
    assert own_folder.is_dir() and not any(own_folder.iterdir())
    (own_folder / "left.txt").write_text("from an earlier run\n")
    assert fresh_folder(request) == own_folder
    assert not any(own_folder.iterdir())


# GROUPS OF TESTS THAT SHARE A MODULE FIXTURE

def test_tests_that_share_a_fixture_share_a_group():
    groups = fixture_groups({"a": ("m", {"run"}), "b": ("m", {"run"}), "c": ("m", set())})
    assert groups == {"a": "m::run", "b": "m::run", "c": None}


def test_a_chain_of_fixtures_makes_one_group():
    groups = fixture_groups({"a": ("m", {"first"}), "b": ("m", {"first", "second"}), "c": ("m", {"second", "third"}),
                             "d": ("m", {"fourth"})})
    assert groups == {"a": "m::first", "b": "m::first", "c": "m::first", "d": "m::fourth"}


@pytest.mark.parametrize("order", [["zeta", "alpha"], ["alpha", "zeta"]])
def test_a_group_is_named_after_its_least_fixture_in_either_order(order):
    tests = {name: ("m", {name}) for name in order} | {"both": ("m", set(order))}
    assert set(fixture_groups(tests).values()) == {"m::alpha"}


def test_fixtures_of_one_name_in_two_modules_are_two_groups():
    groups = fixture_groups({"a": ("m", {"run"}), "b": ("n", {"run"})})
    assert groups == {"a": "m::run", "b": "n::run"}


@pytest.fixture(scope="module")
def shared():
    return object()


@pytest.mark.parametrize("case", [1, 2])
def test_collection_marks_the_users_of_a_module_fixture(shared, request, case):
    assert request.node.get_closest_marker("xdist_group").args == ("test_workers::shared",)


def test_collection_leaves_a_test_without_one_unmarked(request):
    assert request.node.get_closest_marker("xdist_group") is None
