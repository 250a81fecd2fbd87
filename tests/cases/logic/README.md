# Logic bench cases

Hand-written inputs for the readers in `tb/logic_results.py`. `results_*.xml` follow the cocotb
results file, `lock_*.json` the record that `tb/test_lock_time.py` writes, and `reset_output.txt`
the reset test's output with three outputs unknown.
