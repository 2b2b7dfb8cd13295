import threading
import time

import pytest

from pll import slots


@pytest.fixture(autouse=True)
def quick(monkeypatch):
    monkeypatch.setattr(slots, "POLL", 0.01)


def test_third_run_waits_for_one_of_two_slots(tmp_path):
    order, release = [], threading.Event()

    def holder(name):
        with slots.slot(priority=1, folder=tmp_path, count=2):
            order.append(name)
            release.wait(5)

    first, second = threading.Thread(target=holder, args=("a",)), threading.Thread(target=holder, args=("b",))
    first.start()
    second.start()
    time.sleep(0.2)
    late = threading.Thread(target=holder, args=("c",))
    late.start()
    time.sleep(0.2)
    assert sorted(order) == ["a", "b"]
    release.set()
    for thread in (first, second, late):
        thread.join(5)
    assert sorted(order) == ["a", "b", "c"]


def test_lower_priority_number_is_served_first_whatever_the_arrival(tmp_path):
    order, release = [], threading.Event()

    def hold():
        with slots.slot(priority=5, folder=tmp_path, count=1):
            release.wait(5)

    def wait(name, priority):
        with slots.slot(priority=priority, folder=tmp_path, count=1):
            order.append(name)

    blocker = threading.Thread(target=hold)
    blocker.start()
    time.sleep(0.1)
    slow = threading.Thread(target=wait, args=("late class", 9))
    slow.start()
    time.sleep(0.1)
    fast = threading.Thread(target=wait, args=("early class", 2))
    fast.start()
    time.sleep(0.1)
    release.set()
    for thread in (blocker, slow, fast):
        thread.join(5)
    assert order == ["early class", "late class"]


def test_ticket_of_a_dead_waiter_is_passed_over(tmp_path):
    (tmp_path / f"wait-000-{0:020d}-1-1").write_text("")
    done = []

    def run():
        with slots.slot(priority=9, folder=tmp_path, count=1):
            done.append(True)

    thread = threading.Thread(target=run)
    thread.start()
    thread.join(5)
    assert done == [True]
    assert not list(tmp_path.glob("wait-*"))


def test_garbled_settings_fail(monkeypatch):
    monkeypatch.setenv("PLL_SLOTS", "eight")
    with pytest.raises(ValueError):
        slots.slot_count()
    monkeypatch.setenv("PLL_SLOTS", "0")
    with pytest.raises(ValueError):
        slots.slot_count()
    monkeypatch.setenv("PLL_PRIORITY", "high")
    with pytest.raises(ValueError):
        slots.priority_of_environment()
    monkeypatch.setenv("PLL_PRIORITY", "1000")
    with pytest.raises(ValueError):
        slots.priority_of_environment()
