# 127 logic bench: test module not found by the simulator

**Failure.** The first full run of `python3 bench/logic.py` stopped with "test_datapath.py: the run left no
results"; run.log showed `ModuleNotFoundError: No module named 'test_datapath'`.

**Cause.** cocotb_tools.runner sets the simulator's PYTHONPATH from the calling process's sys.path and drops a
PYTHONPATH given in extra_env. An ad hoc script that imported the test module had bench/logic on its sys.path, so
the same call worked there.

**Fix.** bench/logic.py puts bench/logic and the project root on its own sys.path before each run.
