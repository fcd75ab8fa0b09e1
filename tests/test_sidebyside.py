# ==============================================================================
# test_sidebyside.py: a bench's jobs side by side on idle cores
# ==============================================================================
import threading

import pytest

from viotap import sidebyside


def test_runnable_tasks_are_read_from_the_fourth_field(tmp_path):
    path = tmp_path / "loadavg"
    path.write_text("3.10 2.50 1.00 9/512 4242\n")
    assert sidebyside.runnable(path) == 9
    path.write_text("3.10 2.50 1.00\n")
    with pytest.raises(ValueError):
        sidebyside.runnable(path)


@pytest.mark.parametrize("tasks, idle", [(8, True), (9, False), (1, True), (20, False)])
def test_a_core_is_idle_while_the_other_tasks_are_fewer_than_the_cores(tasks, idle):
    assert sidebyside.idle_core(8, lambda: tasks) is idle


class Jobs:
    """Jobs that record how many of them ran at once."""

    def __init__(self):
        self.lock = threading.Lock()
        self.now = 0
        self.most = 0
        self.order = []

    def job(self, name, fail=False):
        def body():
            with self.lock:
                self.now += 1
                self.most = max(self.most, self.now)
                self.order.append(name)
            threading.Event().wait(0.05)
            with self.lock:
                self.now -= 1
            if fail:
                raise RuntimeError(f"job {name} failed")
            return name * 2
        return body


def test_on_a_busy_machine_the_jobs_run_one_after_another_in_order():
    jobs = Jobs()
    results = sidebyside.run([jobs.job(n) for n in (3, 1, 2)], idle=lambda: False,
                             poll=0.001)
    assert results == [6, 2, 4]
    assert jobs.most == 1
    assert jobs.order == [3, 1, 2]


def test_with_idle_cores_the_jobs_run_side_by_side():
    jobs = Jobs()
    results = sidebyside.run([jobs.job(n) for n in (1, 2, 3, 4)], idle=lambda: True)
    assert results == [2, 4, 6, 8]
    assert jobs.most == 4


def test_a_failed_job_raises_and_no_later_job_starts():
    jobs = Jobs()
    with pytest.raises(RuntimeError, match="job 1 failed"):
        sidebyside.run([jobs.job(1, fail=True), jobs.job(2), jobs.job(3)],
                       idle=lambda: False, poll=0.001)
    assert jobs.order == [1]


def test_no_jobs_give_no_results():
    assert sidebyside.run([]) == []
